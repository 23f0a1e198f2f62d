# VCM start-up after drawing the resistor legs

## 1. Failure

Once tp_reset was drawn, VCM at the end of the first sampling at slow_cold fell from 0.7715 V on the schematic to 0.7689 V on the extracted netlist (benches/tp_reset.sp, `vcm_end_sample_v`), and the hold divider current fell from 1.393 µA to 1.366 µA. The row is still met, 19 mV inside its 0.75 V bound.

## 2. Cause

Each leg is drawn as straight segments in series, so that both of its ends reach the switches on the top edge of the array: the 36.7 µm start legs in two segments and the 537 µm hold legs in twelve. The kit's res_high_po model adds a contact head and 0.25 µm of effective length to every segment, about 0.96 kΩ each at typical, so the start string gains about 3 % and the hold legs about 2 %. netgen merges the segments and compares their total length, which is exactly the length in the schematic.

## 3. Fix

None was needed. The legs keep the schematic's lengths, and the extracted netlist carries the extra heads into every simulation of the channel. Single-segment start legs would win back part of the drop, but would bring SU_HI and SU_LO out at the bottom of the 49 µm array.
