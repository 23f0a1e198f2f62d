# Dewsar

Dewsar is one channel of a 10-bit, 1 MS/s differential SAR ADC on SKY130 (sky130A), made for the I/Q baseband of a duty-cycled low-power receiver. The input is sampled on the top plates of two split sub-binary MIM arrays (radix 1.8, 12 steps) through bootstrapped switches. A StrongArm latch with an SR output latch makes one decision a clock, and the SystemVerilog controller `sar_ctrl` runs the search with direct and reverse switching. The channel presents the twelve raw decisions; the weighted sum and the LMS update of the bit weights belong to the receiver's baseband.

## 1. Block diagram

```
           +-----------+ TOPP  +----------------------+
 VINP ---->| bootstrap |--+--->| cdac P  MSB|CB|LSB   |<== DACP[11:0], TERMP
           +-----------+  |    +----------------------+
                          |          LSBP      +--------------+
                  +----------+        |   TOPP | comparator   |-- OUTP/OUTN --+
                  | tp_reset |--------+------->| StrongArm+SR |               |
                  |   VCM    |--------+------->|              |               v
                  +----------+        |   TOPN +--------------+        +-----------+
           +-----------+  |          LSBN            ^ CMPCLK           | sar_ctrl  |-> DOUT[11:0]
 VINN ---->| bootstrap |--+--->| cdac N               |<== DACN[11:0],   | (d_cosim) |-> DIR, VALID
           +-----------+ TOPN  +----------------------+    TERMN         +-----------+
                ^ SAMPLE                                          CLK, EN, MODE ->
```

Every controller output reaches its analog block through a transistor-level sky130_fd_sc_hd buffer. A logic 1 on a DAC bit drives that capacitor's bottom plate to VREFN, so the weighted sum of DOUT rises with VINP - VINN.

## 2. Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, the frames, the array drivers and the top-node swing, the calibration interface, the range and gain, the sampling distortion, power and wake-up, and every row with its source and run.

The bootstrap, the comparator and the reset switches are drawn by `layout/core.py`, and every transistor row simulates their netlists as Magic extracts them (capacitance only). The arrays with their predrivers and drivers, the kit buffers and the channel level stay schematic with estimated wire loads. The controller acts in d_cosim wherever the whole channel runs. The transistor benches decode with the weights that the numpy model's LMS learned at the bench's own corner, from block simulations at that corner. The row figures below come from `.ci/run` in a fresh clone of commit de33f9a with an empty HOME. The LSB is 3.125 mV (1.6 V differential full scale, 10 bits), and codes are the unrounded weighted sum with four fractional bits.

The table below holds the specification's rows at the four locked corners.

| Row | Limit | typical | slow_cold | fast_hot | fast_hot_low | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| conversion_typical: SNDR, 484 kHz, -1 dBFS, 64 points | >= 58 dB | 59.60 dB | | | | core extracted | sine |
| supply_current: VDDA at 1 MS/s, normal mode | <= 150 uA | 2.48 uA | | | | core extracted | sine |
| conversion_corners: direct minus reverse, calibration mode with the dither, 5 held levels to +/-1.45 V | <= 2 LSB | 0.875 LSB | 0.375 LSB | 0.812 LSB | 0.375 LSB | core extracted | calpair |
| dc_linearity: 8 levels to +/-1.45 V, distance from the best-fit line | <= 3 LSB | 0.614 LSB | 0.408 LSB | 0.498 LSB | 0.531 LSB | core extracted | dc |
| model_agreement: model against transistors, 8 levels | <= 2 LSB | 0.625 LSB | 0.625 LSB | 0.938 LSB | 1.250 LSB | model, core extracted | dc |
| wake_up: code held 2 us after EN against the settled code | <= 2 LSB | 0 LSB | 0 LSB | 0.188 LSB | 0 LSB | core extracted | wakeup |
| comparator_speed: 0.4 mV about the trip point, strobe to decision | <= 5 ns | | 2.87 ns | | | comparator extracted | comparator |
| comparator_noise: input-referred, estimate from .noise | <= 0.6 mV | 0.258 mV | 0.206 mV | 0.313 mV | 0.305 mV | comparator extracted | cmpnoise |
| power_down_current: VDDA plus VREFP, EN low | <= 2 uA | | | 0.287 uA | | core extracted | powerdown |
| sndr: calibrated, 490 kHz, -1 dBFS, 4096 points, worst of 4 calibration inputs and 8 samples | >= 58 dB | 63.71 dB | 63.39 dB | 63.63 dB | | model | model |
| offset after calibration, 8 samples (reported) | | -3.94 to 3.60 LSB | -3.85 to 3.65 LSB | -4.02 to 3.53 LSB | | model | model |
| sfdr: calibrated, worst of 4 calibration inputs and 8 samples (stretch) | >= 72 dB | 85.15 dB | 84.03 dB | 84.03 dB | | model | model |
| logic_bench, logic_reset: failures, unknown outputs | 0, 0 | 0, 0 | | | | RTL | logic |
| flow_setup_slack, flow_hold_slack: worst of slow and fast, 5 % derate | >= 0 ns | 0.060 ns, 0.144 ns | | | | routed netlist | flow |
| flow_violations: routing DRC, antenna, unrouted nets | 0 | 0 | | | | routed layout | flow |
| logic_power: 16 MHz, normal mode (reported) | | 40.98 uW | | | | routed netlist | flow |

`signoff` words each transistor row of the channel's configuration as met on the schematic even where it simulates the extracted blocks. The column Netlist above says which was simulated, and `signoff/pending` carries the wording as a tool item. Every row is met at every corner it runs at, and `signoff run` on the channel gave SIGNOFF PASS. The five planted faults were caught: a driver PMOS bulk on VREFN by power_down_current, a bit-9 capacitor drawn at bit 10's size by sndr, a word taken before its last decision by logic_bench, a restore that ends on the fixed sampling code instead of the frame's dither code by logic_bench, and both reset gates on one track in the layout by LVS.

Each drawn block also has a configuration of its own, which the same CI run signed off (SIGNOFF PASS): zero DRC errors in KLayout and Magic, an LVS match in netgen, and one row on the extracted block.

| Block | Row | Limit | Figure | Corners | Area |
|---|---|---|---|---|---|
| bootstrap | Ron over VIN = 0 to 1.6 V | <= 350 ohm | 292.0 ohm, 304.3 ohm | slow_cold, fast_hot_low | 964 um² |
| comparator | resolve time, 0.4 mV about the trip point | <= 5 ns | 2.88 ns | slow_cold | 360 um² |
| tp_reset | VCM at the end of the first sampling from 0 V | 0.75 to 0.85 V | 0.770 to 0.796 V | all four | 1773.5 um² |

The same CI run gave these further figures.

| Figure | typical | slow_cold | fast_hot | fast_hot_low | Bench |
|---|---|---|---|---|---|
| SFDR of the transistor sine record | 68.8 dB | | | | sine |
| VREFP current at 1 MS/s, predrivers included | 11.02 uA | | | | sine |
| VDDD current of the kit buffers at 1 MS/s | 1.02 uA | | | | sine |
| eta of the P array | 0.9797 | 0.9820 | 0.9770 | | model |
| Sampling network HD2 and HD3, worst of 8 samples | -102.2, -94.5 dBc | -98.1, -95.2 dBc | -98.2, -88.4 dBc | | model |
| LMS frames to come within 0.5 dB of the true weights' SNDR, worst of 4 calibration inputs, 8 samples, model without the hold feedthrough | 64 to 128 | 1664 to 3008 | 1792 to 2560 | | model |
| True weights' SNDR, 8 samples | 63.69 to 63.90 dB | 63.41 to 63.81 dB | 63.56 to 63.95 dB | | model |
| Controller power in calibration mode, routed (reported) | 61.08 uW | | | | flow |
| First word after EN rises | 1.083 us | 1.083 us | 1.083 us | 1.083 us | wakeup |
| VCM at the end of the first sampling, from 0 V | 0.786 V | 0.771 V | 0.797 V | 0.798 V | wakeup |
| CPU of the four sine transients in all, and of the longest | 568 s, 144 s | | | | sine |
| CPU of one model bench run (four block simulations, side by side) | 59 to 89 s | 90 to 101 s | 80 to 86 s | | model |

The whole `.ci/run` took 17 min 40 s on 8 cores in that run, where the sine record's four transients took 568 s of CPU in all. The clean-clone runs before it, on the same design less the dither and the gated controller, took 29 min 44 s to 33 min 25 s, and their sine transients 1218 s of CPU, so the machine itself ran faster this time ([the note](doc/notes/ci-time-fourth-corner.md)). The sine record is simulated as four transients of 16 points side by side, and the channel decks solve with KLU.

Calibration mode dithers its sampling code, so the LMS learns from any input a receiver gives between packets, 0 V included. The controller strobes the comparator once while the tops still track, draws the code from a 16-bit LFSR and moves the held level towards the centre by 49 to 365 units (0.11 to 0.79 V differential), so an input at the end of the range is never carried further out. The LSB nodes are frozen under the fixed sampling code before the code changes, and every restore moves in two steps. The datasheet (section 3.5) gives the frame clock by clock, and [the note](doc/notes/calibration-dither-swing.md) the four cuts that led there.

The held input at the ends of the range is judged by the arrays bench, outside CI (`make review` and `make crossed`). At the four locked corners, held inputs of up to +/-1.6 V under the fixed code and under the worst dither codes drift by at most 0.038 LSB over a calibration frame, against 0.1 LSB. The top nodes stay within -0.3 V and the lower of VDDA + 0.3 V and 1.98 V, with 36 mV of room at slow_cold (`make review` on commit 92ae907, core extracted, arrays on their schematic, [the design review](doc/design_review.rst)). The dither codes alone reach -0.236 to 1.866 V. The seven crossed corners hold the window and the drift with the dither too, with 31 mV of room at the tightest crossing and at most 0.037 LSB of drift ([doc/crossed_corners.md](doc/crossed_corners.md), commit 476eaab). The whole channel in calibration mode at typical, with levels from -1.6 to +1.6 V, keeps its top nodes within -0.140 and 1.805 V, and every frame's dither pointed inwards (calibration bench, core extracted, arrays on their schematic, commit 28ba53c).

The model's SNDR is about 4 dB above the transistor sine record. Part of the gap is the hold feedthrough of the sampling switches, which the transistor record carries and the model leaves out. A 64-point record resolves SNDR to about 0.8 dB (1 sigma) and spurs only to about -70 dBc, so the model's SFDR, which carries the sampling network's fitted distortion, is the figure for distortion. The sine record lost about 4 dB when the comparator was drawn: 63.96 dB with every block on its schematic (sine bench with `--schematic` on commit 502873d, weights from the array simulation) and 60.2 dB with the core extracted before the drivers changed. Most of the loss is numerical: the bench's trapezoidal steps with `xtrtol=7` flip decisions of the slower extracted comparator on residues below about 1.5 mV, and the same record at tighter settings (gear, reltol 1e-4, trtol 1, a hand-run deck of 53 minutes of CPU) gave 62.48 dB. The bench keeps its settings to stay within its CPU budget, so conversion_typical understates the channel, and `signoff/pending` lists the item ([the note](doc/notes/channel-decision-timestep.md)).

The block mismatch (`make mismatch`) is recorded in [doc/mismatch.md](doc/mismatch.md), run on the schematic before the drivers moved to the reference rails. On the schematic, the comparator's offset sigma is 6.4 mV at every corner over 30 samples, and every redundancy margin stays positive over 8 samples. In the CI run the model's smallest redundancy margin over the 8 samples of each corner, with the new drivers, stays positive too.

![Learning curve of the LMS at fast_hot](doc/plots/model_learning.png)

![Spectrum of the transistor sine record at typical](doc/plots/spectrum_typical.png)

## 3. Using it

Two commands serve a fresh machine with the tools listed below.

| Command | What it does |
|---|---|
| `make sim` | Installs the Python packages, builds the controller for d_cosim, runs the whole channel at typical on the sine bench, prints SNDR and the supply current, and writes `doc/plots/spectrum_typical.png`. |
| `make check` | Installs the Python packages, builds everything from source, runs the project's tests and `signoff run` on every configuration in `signoff/`. CI runs this through `.ci/run`. |
| `make model` | Runs the model bench at one corner with no mismatch (`CORNER=typical` unless given) and draws the datasheet's model plots in `doc/plots/`. |
| `make flow` | Runs the OpenROAD flow of `sar_ctrl` on sky130hd into `build/flow/` and prints its slack, violations and power. |
| `make review` | The design-review runs that are not rows, at the four locked corners: array weights, eta and settling with the top-node extremes and the drift of held inputs to +/-1.6 V under the fixed and the dither codes, the sampling network's gain and harmonics, C11's fall-to-rise, the bootstrap's Ron, droop and device voltages, the VCM start-up, the comparator's held decision for inputs of 0 and 1 uV at slow_cold, and the whole channel's top-node swing in calibration mode at typical. |
| `make layout` | Draws the core (bootstrap, comparator, reset switches) into `build/layout/` with `layout/core.py`. |
| `make plots` | Draws the layout plots in `doc/plots/` from those GDS files, with KLayout's Python module from `$PYTHON_EXE`. |
| `make crossed` | Runs each block's shortest bench, the arrays and sampling benches among them, at the crossed corners of `sweeps/crossed.toml` (results in `doc/crossed_corners.md`). |
| `make mismatch` | Runs the comparator offset search at 30 fixed seeds and the array simulation at 8 fixed seeds, at every corner (results in `doc/mismatch.md`). |
| `make sizing` | Rewrites the gm/ID and inverter-delay tables in `doc/sizing/` from ngspice sweeps. |

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs the benches at every corner of each row, holds each figure to the specification and prints a verdict. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE and `vlnggen` | All circuit simulation; d_cosim runs the controller. |
| Verilator | Builds `sar_ctrl` for d_cosim through `ngspice vlnggen`, and runs the logic testbench. |
| Icarus Verilog (`iverilog`, `vvp`) | The logic testbench, the reset test and the routed netlist's switching activity. |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with OpenROAD and Yosys (read_slang built in) | The flow of `sar_ctrl` on sky130hd. |
| Python 3 with numpy, pytest, matplotlib and gdstk | The model, measurements, the block simulations, tests, plots and the layout script. `make deps` installs the packages. |
| Magic, netgen and KLayout | DRC, LVS and extraction of the drawn core, run by `signoff`; KLayout's Python module draws the layout plots. |
| sky130A in `$PDK_ROOT` | Device models, design rules and the sky130_fd_sc_hd transistor netlists. |

## 4. Repository

| Folder | Contents |
|---|---|
| `analog/` | One SPICE subcircuit a block (`bootstrap`, `cdac`, `comparator`, `tp_reset`) and the channel netlist with its kit buffers. |
| `rtl/` | `sar_ctrl.sv` and its d_cosim wrapper. |
| `tb/` | The self-checking testbench of `sar_ctrl` and its reset test. |
| `flow/` | The OpenROAD flow script of `sar_ctrl`, its settings and constraints. |
| `benches/` | Plain ngspice decks, the co-simulation harness and the command benches of the whole channel. |
| `dewsar/` | The channel model with its LMS update, the block simulations that feed it, measurements (spectrum, fit, decoding, VCD words), the channel runner and the ideal search. |
| `layout/` | `core.py`, the gdstk script that draws the bootstrap, the comparator and the reset switches. |
| `tools/` | The sizing-table generator, the spectrum, model and layout plots. |
| `signoff/` | The sign-off configuration of the channel, one configuration for each drawn block, the locked limits and the list of open rows. |
| `sweeps/` | The crossed corners, run outside CI by `make crossed`. |
| `doc/` | The datasheet, the design review, the crossed-corner, mismatch and metastability records, design notes of each failure met, sizing tables and plots. |
| `tests/` | Tests of the project's own measurements; `tests/cases/` holds the inputs written here and `tests/faults/` the planted faults. |

## 5. Open items

`signoff/pending` lists every item not yet met, and CI prints it on each run. Every row of the specification is met at every corner it runs at. The items still open are the project's own:

- the bootstrap's device voltage during edges stays above the kit buffer's own;
- the sine bench's transient settings understate the extracted channel, by about 2.3 dB when last measured at tighter settings;
- with EN low at fast_hot_low the channel draws 0.773 uA, above the plan's 0.5 uA, because the predrivers' PMOS are barely off there;
- the routed controller draws 40.98 uW in normal mode, above the plan's 25 uW;
- the drawn bootstrap holds 1.2e-3 to 1.5e-3 of a change of VIN on its top node (core extracted, hand-run decks on commit a40680a, [the note](doc/notes/bootstrap-hold-feedthrough.md)), against the plan's 1.5e-4, and with that term in the model a -1 dBFS sine does not calibrate the LMS within 0.5 dB in 4096 frames;
- the calibration dither holds bit 5 and forces bit 8 where bit 9 is low, where the plan draws every bit from 9 down at random;
- on an exact array the LMS settles w0 about 0.12 to 0.17 unit low.

Two more are signoff's wording and naming, marked 'tool:'.
