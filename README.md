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

Every figure below comes from the schematic (no block is drawn yet), with the controller acting in d_cosim wherever the whole channel runs. The row figures were made by `signoff run signoff/dewsar.toml` on commit d7c6b1d and again, identical, by `.ci/run` in a fresh clone of commit 6836d98; the others name their own run. No circuit changed after 6836d98. The LSB is 3.125 mV (1.6 V differential full scale, 10 bits), and codes are the unrounded weighted sum with two fractional bits.

The table below holds the specification's rows.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| conversion_typical: SNDR, 484 kHz, -1 dBFS, 64 points | >= 58 dB | 63.8 dB | | | sine |
| supply_current: VDDA at 1 MS/s, normal mode | <= 150 uA | 2.00 uA | | | sine |
| conversion_corners: direct minus reverse, 5 held levels | <= 2 LSB | 0.50 LSB | 0.50 LSB | 0.75 LSB | calpair |
| dc_linearity: 8 levels, distance from the best-fit line | <= 3 LSB | 0.375 LSB | 0.396 LSB | 0.50 LSB | dc |
| wake_up: code held 2 us after EN against the settled code | <= 2 LSB | 0 LSB | 0.375 LSB | 0 LSB | wakeup |
| comparator_speed: 0.4 mV, strobe to decision | <= 5 ns | | 2.03 ns | | comparator |
| comparator_noise: input-referred, estimate from .noise | <= 0.6 mV | 0.271 mV | 0.220 mV | 0.327 mV | cmpnoise |
| power_down_current: VDDA plus VREFP, EN low | <= 2 uA | | | 0.211 uA | powerdown |
| model_agreement, sndr, offset, sfdr | | not built | | | model |
| logic_bench, logic_reset, flow rows, logic_power | | not built | | | logic, flow |

comparator_speed is specified on the extracted core. It is met here on the schematic only, and the layout is open. The rows of the model and of the logic flow are listed as open in `signoff/pending`.

The same run gave these further figures.

| Figure | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| SFDR of the sine record | 72.9 dB | | | sine |
| VREFP current at 1 MS/s | 9.76 uA | | | sine |
| Gain from the 8 DC levels | 319.8 LSB/V | 319.9 LSB/V | 319.9 LSB/V | dc |
| Offset from the 8 DC levels, against the sampling code (6836d98) | -0.27 LSB | -0.36 LSB | -0.23 LSB | dc |
| First word after EN rises | 1.083 us | 1.083 us | 1.083 us | wakeup |
| VCM at the end of the first sampling, from 0 V | 0.788 V | 0.773 V | 0.797 V | wakeup |
| Lowest LSB-node voltage after EN | -3 mV | -2 mV | -4 mV | wakeup |
| CPU of the channel transient per simulated clock (6836d98, in CI) | 649 ms | | | sine |

The converted range is plus or minus eta times 1.6 V, with eta from the array simulation (`make review`): 0.983 at typical, 0.985 at slow_cold and 0.981 at fast_hot, so at least plus or minus 1.57 V, a gain error of -1.9 % at most. LSB and dBFS refer to the specification's plus or minus 1.6 V.

![Spectrum of the sine record at typical](doc/plots/spectrum_typical.png)

The spectrum is that of the sine record in the same signoff run (typical, schematic): 63.8 dB SNDR, and no spur above -72.9 dBc. `make sim` draws it again from a fresh run.

## 3. Using it

Two commands serve a fresh machine with the tools listed below.

| Command | What it does |
|---|---|
| `make sim` | Installs the Python packages, builds the controller for d_cosim, runs the whole channel at typical on the sine bench, prints SNDR and the supply current, and writes `doc/plots/spectrum_typical.png`. |
| `make check` | Installs the Python packages, builds everything from source, runs the project's tests and `signoff run` on every configuration in `signoff/`. CI runs this through `.ci/run`. |
| `make review` | The design-review runs that are not rows: array weights, eta and settling, the bootstrap's Ron, droop and device voltages, the VCM start-up and the comparator's held decision for inputs of 0 and 1 uV. |
| `make layout` | Draws the core (bootstrap, comparator, reset switches) into `build/layout/` with `layout/core.py`. |
| `make plots` | Draws the layout plots in `doc/plots/` from those GDS files, with KLayout's Python module from `$PYTHON_EXE`. |
| `make crossed` | Runs each block's shortest bench at the crossed corners of `sweeps/crossed.toml` (results in `doc/crossed_corners.md`). |
| `make mismatch` | Runs the comparator offset search at 30 fixed seeds and the array simulation at 8 fixed seeds, at every corner (results in `doc/mismatch.md`). |
| `make sizing` | Rewrites the gm/ID and inverter-delay tables in `doc/sizing/` from ngspice sweeps. |

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs the benches at every corner of each row, holds each figure to the specification and prints a verdict. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE and `vlnggen` | All circuit simulation; d_cosim runs the controller. |
| Verilator | Builds `sar_ctrl` for d_cosim through `ngspice vlnggen`. |
| Python 3 with numpy, pytest, matplotlib and gdstk | Measurements, the array block simulation, tests, plots and the layout script. `make deps` installs the packages. |
| Magic, netgen and KLayout | DRC, LVS and extraction of the drawn core, run by `signoff`; KLayout's Python module draws the layout plots. |
| sky130A in `$PDK_ROOT` | Device models, design rules and the sky130_fd_sc_hd transistor netlists. |

## 4. Repository

| Folder | Contents |
|---|---|
| `analog/` | One SPICE subcircuit a block (`bootstrap`, `cdac`, `comparator`, `tp_reset`) and the channel netlist with its kit buffers. |
| `rtl/` | `sar_ctrl.sv` and its d_cosim wrapper. |
| `benches/` | Plain ngspice decks, the co-simulation harness and the command benches of the whole channel. |
| `dewsar/` | Measurements (spectrum, fit, decoding, VCD words), the channel runner, the array block simulation and the ideal search. |
| `layout/` | `core.py`, the gdstk script that draws the bootstrap, the comparator and the reset switches. |
| `tools/` | The sizing-table generator, the spectrum plot and the layout plot. |
| `signoff/` | The sign-off configuration of the channel, one configuration for each drawn block, the locked limits and the list of open rows. |
| `sweeps/` | The crossed corners, run outside CI by `make crossed`. |
| `doc/` | The design review, the crossed-corner and mismatch records, design notes of each failure met, sizing tables and plots. |
| `tests/` | Tests of the project's own measurements; `tests/cases/` holds the inputs written here and `tests/faults/` the planted faults. |

## 5. Open items

`signoff/pending` lists every row not yet met and every part not yet built, and CI prints it on each run. The verdict of `signoff run` is therefore SIGNOFF OPEN, not a sign-off: the model, the logic bench and flow, the drawn core, the planted faults and the mismatch runs are still to come, and the bootstrap's device voltages at fast_hot and the VCM start-up charge miss their plan targets.
