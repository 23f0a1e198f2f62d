# Third harmonic from the drawn top-node reset at fast_hot_low

## 1. Failure

The sampling-network transient (`python3 -m dewsar.sampling`, 16 held samples of a −1 dBFS sine at 489.9 kHz) gives a third harmonic of −78.9 dBc at fast_hot_low with the core extracted, against −95.7 dBc with every block on its schematic. The fit leaves 45 µV rms beyond the fifth harmonic, where the other corners leave 1.5 to 3.5 µV. With these terms the model's calibrated SFDR at fast_hot_low falls from 88.9 dB to 78.1 dB (model bench, no mismatch).

The held error is sharp at the ends of the swing and comes from the higher of the two top nodes. A node held at 1.509 V falls by about 15 µV/ns after SAMPLE falls, about 0.4 mV by the time the value is read 30 ns later, and the rate drops by about three times for every 54 mV that the node sits lower. That is a leakage of about 22 nA out of the node at the top of the −1 dBFS swing. The node at the bottom of the swing (0.085 V) holds within 1 µV/ns.

## 2. Cause

The drawn tp_reset still holds the transmission gates that the schematic gave up: on each top node an lvt NMOS (W = 0.5 µm) and an lvt PMOS (W = 0.5 µm, L = 0.35 µm) whose gate is driven to VDDA when off and whose well is on VDDA, and the same pair on each LSB node. The benches simulate the extracted netlist of the drawn block, so the schematic's NMOS-only reset never reaches them, and `signoff extract` reports that the layout no longer matches the schematic (four lvt PMOS and the two inverters that drive them are extra). With VDDA at 1.62 V, a top node at 1.509 V becomes the PMOS source only 0.11 V below its gate, and the lvt device at ff and 85 C conducts towards VCM. At fast_hot (1.98 V) the same node sits 0.47 V below the gate, and the extracted and schematic netlists agree (HD3 of −90.7 and −89.3 dBc).

Swapping blocks at fast_hot_low shows where the harmonic comes from.

| Netlist | HD3 |
|---|---|
| every block on its schematic | −95.7 dBc |
| extracted bootstrap, the rest schematic | −96.7 dBc |
| extracted tp_reset, the rest schematic | −78.9 dBc |
| extracted tp_reset without its two top-node PMOS | −95.3 dBc |
| extracted tp_reset without its two top-node NMOS | −78.9 dBc |

## 3. Fix

The reset block was redrawn to its schematic, with an lvt NMOS alone on each top and LSB node (see the note on the NMOS-alone reset). The sampling bench at fast_hot_low on the redrawn and extracted block gives HD3 of −93.5 dBc and HD2 of −120.5 dBc, with a gain of 0.99873 (`signoff sim signoff/dewsar.toml sampling --corner fast_hot_low`, commit 4ce97c7 with the redrawn layout), within 2.2 dB of the all-schematic run.
