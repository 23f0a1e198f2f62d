# Top-node reset as NMOS alone

## 1. Failure

At the first step of a reverse conversion the top nodes are thrown far above VDDA (2.29 V at ss, 85 C and 1.62 V), and a held input drifted 2.3 to 5.4 LSB over one calibration frame when hot at 1.62 V. With the low-threshold PMOS of the top reset pairs removed the drift fell to 0.02 LSB at the same overshoot.

## 2. Cause

The reset PMOS had its gate (RST_N) and its well on VDDA. A top node above VDDA turns the PMOS on from the node side and forward-biases its drain junction into the well, so the held charge drains into VDDA. The LSB-node PMOS on HOLD_N had the same path.

## 3. Fix

The top and LSB nodes are reset by low-threshold NMOS alone (1 µm by 0.15 µm each), so no PMOS drain touches a floating node. The RST_N and HOLD_N inverters are gone. In the drawing the four switches sit in one row below the logic well, each gate drops to its own track (RSTTOP or HOLDLSB) and the drains rise on metal 3 to the ports. Both tracks reach equally far either side of the axis. Switch width and length are the constants RESET_W and RESET_L in layout/core.py, and the placement follows from them. A wider switch lifts its row and the logic above it. Widths from 0.5 to 3 µm and lengths up to 0.5 µm were drawn clean in both DRC decks and matched a schematic of the same size.

The drawn block is clean in both DRC decks, matches its schematic and is 1773.5 µm² (1848 µm² before), since the two unused tracks above the logic made room to lower the VDDA tap and the top edge by 1.8 µm. The wiring on the top nodes fell to 0.763 fF on TOPP and 0.769 fF on TOPN (1.120 fF and 1.115 fF before). The LSB nodes each have 0.858 fF. The only coupling on one side alone is 27 aF from START to TOPP, which switches once after EN and kicks the held top node by about 30 µV.

The table below gives the figures of the new block. The channel runs simulate the extracted bootstrap, comparator and reset block, with the array and the kit buffers as schematic.

| Figure | Bench | Corner | Value |
|---|---|---|---|
| VCM at the end of the first sampling | tp_reset | typical, slow_cold, fast_hot, fast_hot_low | 0.784, 0.770, 0.795, 0.796 V |
| VCM at the end of the first sampling | vcmstart | slow_cold | 0.770 V |
| code 2 µs after EN against the settled code | wakeup | fast_hot_low, slow_cold | 0, 0.344 LSB |
| power-down current, VDDA plus VREFP | powerdown | fast_hot | 0.213 µA |
| drift of a held input over a calibration frame | arrays | fast_hot_low, slow_cold | 0.0021, 0.0002 LSB |
| top-node maximum during the conversions | arrays | fast_hot_low, slow_cold | 2.108, 1.814 V |

At slow_cold, where the lone NMOS has its least overdrive, the wake-up error is 0.344 LSB, as it was with the PMOS. With the PMOS in place, the crossed run at ff, 1.62 V and 85 C (typical passives) read a drift of 2.69 LSB, so the leakage path is closed. The top nodes still rise to 2.11 V during the multi-bit steps, above the window of the lower of VDDA + 0.3 V and 1.98 V, which is set by the drivers and not by this block.
