# Comparator: tail precharge against the moving threshold

## 1. Failure

With the drawn comparator extracted and every other block on its schematic, the whole-channel sine record at typical fell from 64.1 dB SNDR to 57.4 dB, against the 58 dB row (sine bench, `signoff sim signoff/dewsar.toml sine --corner typical`). The sampled top-node voltages agreed within 6 µV between the two runs, and the comparator shows no hysteresis with its inputs driven. During a conversion, though, the extracted comparator decided as if its threshold moved by 1 to 1.5 mV from strobe to strobe.

## 2. Cause

In the precharge phase the tail node floats. The input pair charges it as two source followers towards the higher top node less a threshold, and it gets only part of the way there within a half clock. In a channel transient of the first eight conversions of the sine record, with the top nodes and the tail saved, the tail started its evaluations anywhere from 0.38 V to 1.06 V on the extracted comparator and from 0.42 V to 1.11 V on the schematic. The layout couples the tail to intp and intn by about 1.9 fF each, and to INP and INN by 0.624 fF and 0.597 fF (`signoff extract signoff/comparator.toml comparator`), so a start level that depends on earlier residues can move the threshold. A PMOS from the tail to VDDA, added to the extracted netlist by hand, lowered the rms error of a short sine record from 0.41 LSB to 0.13 LSB, against 0.23 LSB on the schematic.

## 3. Fix

A tail precharge PMOS was added to the schematic: 0.84 µm wide, l = 0.15, gate on CMPCLK and bulk on VDDA. It was drawn as two 0.42 µm halves, one on each side of the tail device, which share its poly bar and reach the tail through the end tail strips of the lower pair row. VDDA comes down to them from the latch tap on met1. `signoff run signoff/comparator.toml` ended SIGNOFF PASS, and the comparator figures stayed well inside their rows. The table below gives them, each before and after the device was added.

| Figure | Netlist | Before | After |
|---|---|---|---|
| `resolve_ns`, slow_cold | schematic | 1.775 ns | 1.835 ns |
| `resolve_ns`, slow_cold | extracted | 2.870 ns | 2.943 ns |
| `offset_mv`, slow_cold | extracted | −0.315 mV | −0.247 mV |
| `vn_mv`, typical | extracted | 0.258 mV | 0.254 mV |
| `vn_mv`, slow_cold | extracted | 0.206 mV | 0.205 mV |
| `vn_mv`, fast_hot | schematic | 0.344 mV | 0.336 mV |
| `vn_mv`, fast_hot | extracted | 0.313 mV | 0.306 mV |
| `higher_min_v`, slow_cold | extracted | 1.6145 V | 1.6141 V |

The resolve times and offsets come from the comparator bench, the noise estimates from cmpnoise and the held level from the metastable bench, each through `signoff sim signoff/dewsar.toml BENCH --corner CORNER`, with `--schematic` for the schematic rows. The tail now couples 0.706 fF to INP and 0.651 fF to INN, and the cell carries 42.5 fF of wiring.

The sine record did not recover. The next table gives the sine bench at typical with and without the device, on the schematic and with drawn blocks extracted, all run before the bootstrap was drawn.

| Netlist | SNDR without | SNDR with | SFDR with | `iavdd_ua` with |
|---|---|---|---|---|
| all schematic | 63.96 dB | 58.24 dB | 67.71 dB | 2.04 |
| comparator extracted | 57.4 dB | 57.21 dB | 65.43 dB | 3.35 |
| comparator and tp_reset extracted | 59.71 dB | 58.10 dB | 66.22 dB | 3.07 |

The device costs 6 dB on the schematic. It takes the tail to VDDA before every strobe, so the tail now falls by about 1.4 V before the pair conducts, and that edge kicks the floating top nodes through the pair. In the same eight-conversion transient the common-mode kick 0.3 ns after the strobe grew from 6.0 mV to 8.6 mV on the schematic and from 6.4 mV to 13.5 mV on the extracted comparator. For residues within 5 mV, the change of the differential top-node voltage 0.2 ns after the strobe grew from 0.53 mV to 1.33 mV rms on the schematic and from 0.40 mV to 1.15 mV rms extracted. Its sign follows the polarity of the sample, so it depends on the array's code and does not cancel from strobe to strobe. The pair integrates it as input.

The device was therefore not kept, and the tail still floats in precharge.

## 4. Open

The loss from the extracted comparator was later traced to the channel transient's time step, not to the tail (see the note on decisions flipped by the time step). From the sixth decision on, the tail starts every strobe within 6 mV of the same level.
