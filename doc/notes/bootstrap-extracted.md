# Bootstrap figures on the extracted layout

## 1. Failure

The drawn bootstrap is clean in both DRC decks and matches its schematic, but three of its figures moved when benches/bootstrap.sp simulated the extracted netlist (capacitance only) in place of the schematic with its estimated wire loads. The table below gives them.

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| `ron_max_ohm` | slow_cold | 251 Ω | 292 Ω |
| `aperture_ps` | fast_hot, typical, slow_cold | 48, 47, 48 | 72, 68, 71 |
| turn-off BOTTOM dip at VIN = 0 V | slow_cold | 0.065 V | 0.101 V |

Ron stays within its 350 Ω limit (signoff/bootstrap.toml), and the droop at fast_hot fell from 0.069 LSB to 0.061 LSB.

## 2. Cause

The schematic carried 4 fF on GATE and 4 fF on BOOST. The extraction finds 9.0 fF from BOOST to ground, and on GATE 4.1 fF to ground and 2.8 fF to KICK, both of which load the boosted gate while the switch is on. The gate drive at VIN = 1.6 V and slow_cold is 1.353 V against 1.407 V, which accounts for the higher Ron. The 13.6 fF found between BOOST and BOTTOM lies in parallel with the boost capacitor and does not load it. The spread of the sampling instant grew with the same loads, to a little more than the 58 ps to 66 ps of the netlist before the BOTTOM fix; its dependence on VIN was not analysed further. At slow_cold the turn-off dip grew as well. A stronger XMPGU reduces it (section 3), so there the lift of PGATE against XMPG2 is the slow step.

## 3. Fix

None was applied. Ron and droop stay within their limits on the extracted netlist, and the device-voltage rule is unmet there as on the schematic (see the note on the BOTTOM dip). A 2 µm XMPGU was tried on the extracted netlist and brought the slow_cold dip to 0.072 V while the fast_hot dip rose from 0.031 V to 0.035 V, so it was not taken.
