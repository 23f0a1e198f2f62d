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

RESULTS

## 3. Using it

Two commands serve a fresh machine with the tools listed below.

| Command | What it does |
|---|---|
| `make sim` | Installs the Python packages, builds the controller for d_cosim, runs the whole channel at typical on the sine bench, prints SNDR and the supply current, and writes `doc/plots/spectrum_typical.png`. |
| `make check` | Installs the Python packages, builds everything from source, runs the project's tests and `signoff run` on every configuration in `signoff/`. CI runs this through `.ci/run`. |
| `make review` | The design-review runs that are not rows: array weights, eta and settling, the bootstrap's Ron, droop and device voltages, and the VCM start-up. |
| `make sizing` | Rewrites the gm/ID and inverter-delay tables in `doc/sizing/` from ngspice sweeps. |

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs the benches at every corner of each row, holds each figure to the specification and prints a verdict. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE and `vlnggen` | All circuit simulation; d_cosim runs the controller. |
| Verilator | Builds `sar_ctrl` for d_cosim through `ngspice vlnggen`. |
| Python 3 with numpy, pytest and matplotlib | Measurements, the array block simulation, tests and plots. `make deps` installs the packages. |
| sky130A in `$PDK_ROOT` | Device models and the sky130_fd_sc_hd transistor netlists. |

## 4. Repository

| Folder | Contents |
|---|---|
| `analog/` | One SPICE subcircuit a block (`bootstrap`, `cdac`, `comparator`, `tp_reset`) and the channel netlist with its kit buffers. |
| `rtl/` | `sar_ctrl.sv` and its d_cosim wrapper. |
| `benches/` | Plain ngspice decks, the co-simulation harness and the command benches of the whole channel. |
| `dewsar/` | Measurements (spectrum, fit, decoding, VCD words), the channel runner, the array block simulation and the ideal search. |
| `tools/` | The sizing-table generator and the spectrum plot. |
| `signoff/` | The sign-off configuration, the locked limits and the list of open rows. |
| `doc/` | The design review, design notes of each failure met, sizing tables and plots. |
| `tests/` | Tests of the project's own measurements; `tests/cases/` holds the inputs written here. |

## 5. Open items

`signoff/pending` lists every row not yet met and every part not yet built, and CI prints it on each run.
