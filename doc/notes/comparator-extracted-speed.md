# Comparator: resolve time on the extracted layout

## 1. Failure

Once the comparator was drawn, its resolve time for 0.4 mV about the trip point grew from 2.03 ns on the schematic to 2.87 ns on the extracted netlist at slow_cold (comparator bench, `signoff sim signoff/dewsar.toml comparator --corner slow_cold`). At typical it grew from 0.77 ns to 1.27 ns, at fast_hot it is 0.83 ns. The row is still met, 2.1 ns inside its 5 ns limit.

## 2. Cause

The schematic carried estimated wire loads of 2 fF on each integration node and 3 fF on each regeneration node. Magic extracts 6.1 fF of wiring and coupling on intp and 6.2 fF on intn, and 4.0 fF and 3.9 fF on regp and regn. The common-centroid pair needs its drains joined across a channel between its two rows, and the tail strips of both rows run through that channel beside them, so about 1.9 fF of each integration node is coupling to the tail. The regeneration nodes reach the cross-coupled gates, the precharge devices and the buffer inverters of the output stage over about 11 um of met1, met2 and met3 each. The whole cell extracts 38.6 fF of wiring (`signoff run signoff/comparator.toml`, pex).

## 3. Fix

None was needed. The larger integration capacitance also lowers the noise estimate (cmpnoise on the extracted comparator: 0.25 mV at typical, 0.20 mV at slow_cold, 0.31 mV at fast_hot, against 0.27, 0.22 and 0.33 mV on the schematic). The half-clock budget keeps its margin for slow decisions.
