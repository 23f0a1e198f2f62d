# Dewsar crossed corners

## 1. Runs

The locked corners pair slow transistors with low supply, cold and high passives, and fast transistors with high supply, hot and low passives. The crossings that the specification's ranges also allow are run once, outside CI, by `make crossed`, which calls each block's shortest bench through `signoff sim` on `sweeps/crossed.toml`. The drawn blocks (bootstrap, comparator, reset switches) are simulated extracted and the arrays as schematic, as in the channel's own configuration. The reference rail stays at 1.6 V and VDDD equals VDDA.

The crossings are given in the table below.

| Name               | Process | VDDA   | Temperature | Passives |
|--------------------|---------|--------|-------------|----------|
| slow_hot_low       | ss      | 1.62 V | 85 C        | typical  |
| fast_cold_high     | ff      | 1.98 V | -40 C       | typical  |
| fast_hot_low       | ff      | 1.62 V | 85 C        | typical  |
| typical_cold       | tt      | 1.8 V  | -40 C       | typical  |
| typical_hot        | tt      | 1.8 V  | 85 C        | typical  |
| slow_passives_low  | ss      | 1.62 V | -40 C       | low      |
| fast_passives_high | ff      | 1.98 V | 85 C        | high     |

Every figure below is from `make crossed` run bench by bench: bootstrap and vcmstart on commit d995fc0, the others on bb30ed9. No block changed between the two.

## 2. Bootstrap

The bootstrap bench gives the on-resistance over VIN = 0 to 1.6 V, the droop over a calibration frame, the device voltages during edges and settled, and the sampling-instant spread. The table below holds its figures at every crossing.

| Crossing           | Ron       | Droop     | Largest, edges | Buffer's own | Largest, settled | Spread |
|--------------------|-----------|-----------|----------------|--------------|------------------|--------|
| slow_hot_low       | 425.5 ohm | 0.006 LSB | 1.941 V        | 1.717 V      | 1.620 V          | 88 ps  |
| fast_cold_high     | 139.1 ohm | 0.001 LSB | 2.080 V        | 2.035 V      | 1.980 V          | 58 ps  |
| fast_hot_low       | 287.4 ohm | 0.054 LSB | 1.780 V        | 1.685 V      | 1.620 V          | 69 ps  |
| typical_cold       | 192.6 ohm | 0.001 LSB | 1.940 V        | 1.907 V      | 1.800 V          | 63 ps  |
| typical_hot        | 274.9 ohm | 0.018 LSB | 1.908 V        | 1.869 V      | 1.800 V          | 75 ps  |
| slow_passives_low  | 343.3 ohm | 0.001 LSB | 1.971 V        | 1.820 V      | 1.620 V          | 74 ps  |
| fast_passives_high | 195.7 ohm | 0.048 LSB | 2.071 V        | 2.026 V      | 1.980 V          | 67 ps  |

Two figures miss. At ss, 85 C and 1.62 V the on-resistance is 425.5 ohm, above the 350 ohm that the architecture holds at slow_cold, where the extracted block gives 292 ohm. Hot slow transistors at the low supply have the least gate drive, which the locked corners never combine. The block is not mended yet, and `signoff/pending` lists the case (bootstrap-ron-crossed). The device voltage during edges is above the kit buffer's own at every crossing, as at the locked corners, and is listed there too (bootstrap-device-voltage). The settled figure is at most 20 uV above the supply at 1.98 V. Droop stays below 0.06 LSB and the off current below 0.7 nA everywhere.

## 3. Reset switches and VCM

The vcmstart bench wakes tp_reset and the two bootstraps from power-down with every node at 0 V. The table below gives VCM at the end of the first sampling (0.8 ± 0.05 V is required), the start-up charge from VREFP (8 pC budget), the hold divider's current and the power-down current of the three blocks.

| Crossing           | VCM     | Charge  | Divider  | Power-down |
|--------------------|---------|---------|----------|------------|
| slow_hot_low       | 0.785 V | 5.97 pC | 1.46 uA  | 2.9 nA     |
| fast_cold_high     | 0.783 V | 5.98 pC | 1.45 uA  | 0.1 nA     |
| fast_hot_low       | 0.781 V | 5.67 pC | 1.38 uA  | 127 nA     |
| typical_cold       | 0.785 V | 6.13 pC | 1.50 uA  | 0.1 nA     |
| typical_hot        | 0.783 V | 5.84 pC | 1.41 uA  | 1.0 nA     |
| slow_passives_low  | 0.794 V | 6.99 pC | 1.81 uA  | 0.1 nA     |
| fast_passives_high | 0.756 V | 5.27 pC | 1.20 uA  | 3.0 nA     |

Every crossing meets the VCM window and the charge budget. High poly resistance at ff and 85 C leaves VCM 6 mV inside the window's lower edge, the smallest margin found. Fast transistors at 85 C and 1.62 V leak 127 nA with ENA low, against 1.6 nA at fast_hot, which is still inside the 0.5 uA power-down budget. Its path was not traced.

## 4. Comparator

The comparator bench finds the trip point and strobes 0.4 mV either side of it, and cmpnoise gives the .noise estimate of the input-referred noise. The table below gives both on the extracted comparator.

| Crossing           | Resolve, 0.4 mV | Trip point | Noise estimate |
|--------------------|-----------------|------------|----------------|
| slow_hot_low       | 1.73 ns         | -0.39 mV   | 0.276 mV       |
| fast_cold_high     | 0.96 ns         | -0.33 mV   | 0.245 mV       |
| fast_hot_low       | 1.01 ns         | -0.45 mV   | 0.300 mV       |
| typical_cold       | 1.55 ns         | -0.33 mV   | 0.227 mV       |
| typical_hot        | 1.18 ns         | -0.40 mV   | 0.292 mV       |
| slow_passives_low  | 2.68 ns         | -0.34 mV   | 0.210 mV       |
| fast_passives_high | 0.88 ns         | -0.39 mV   | 0.302 mV       |

Every crossing is well inside the 5 ns and 0.6 mV rows. The first crossed run of cmpnoise read 0.140 mV at typical_cold from an integration time of 30.5 ns, which was a fault of the bench's marker and not of the comparator. The bench was mended before this run (see the note on the integration time of the noise estimate).

## 5. Arrays

The array simulation runs both arrays with their neighbours (bootstraps, reset switches, comparator) and prints eta, the bridge scale, the smallest redundancy margin, the DAC error at the strobes, the extremes of the held nodes and the drift of a held input over its direct and reverse conversions. The table below gives them.

| Crossing           | eta   | Bridge scale | Smallest margin | Settling   | Top nodes        | Held-input drift |
|--------------------|-------|--------------|-----------------|------------|------------------|------------------|
| slow_hot_low       | 0.979 | 1.001        | 0.139 LSB       | 0.0004 LSB | 0.11 to 2.18 V   | 1.31 LSB         |
| fast_cold_high     | 0.980 | 1.001        | 0.139 LSB       | 0.0008 LSB | -0.44 to 1.71 V  | 0.06 LSB         |
| fast_hot_low       | 0.979 | 1.001        | 0.139 LSB       | 0.082 LSB  | 0.09 to 2.09 V   | 2.69 LSB         |
| typical_cold       | 0.980 | 1.001        | 0.139 LSB       | 0.0004 LSB | -0.29 to 1.74 V  | 0.001 LSB        |
| typical_hot        | 0.980 | 1.001        | 0.139 LSB       | 0.0004 LSB | 0.11 to 2.02 V   | 0.16 LSB         |
| slow_passives_low  | 0.977 | 0.977        | 0.117 LSB       | 0.0005 LSB | 0.02 to 1.81 V   | 0.001 LSB        |
| fast_passives_high | 0.982 | 1.026        | 0.162 LSB       | 0.0004 LSB | -0.06 to 1.83 V  | 0.003 LSB        |

Hot and at 1.62 V, a held input drifts by 1.3 LSB (ss) and 2.7 LSB (ff) over one calibration frame, against 0.007 LSB at fast_hot (schematic, first sample of `make mismatch`). In the multi-bit steps of these runs the top nodes reach 2.09 to 2.18 V, about 0.5 V above VDDA, where the drains of the reset switches' PMOS meet their n-well on VDDA. The drift follows that excess and the temperature at every crossing, so forward-biased junctions are the likely path, but it was not traced to a device. It would show as a direct-minus-reverse difference in calibration mode at those crossings, which calpair was not run at. `signoff/pending` lists the case (array-hold-drift-crossed). At fast_hot_low the DAC error at the strobe is 0.082 LSB, inside the 0.1 LSB budget with the smallest margin found. Cold and at 1.98 V the top nodes dip to -0.44 V during steps without a measurable drift.

## 6. Channel with EN low

The powerdown bench runs the whole channel with its controller, converts two frames, drops EN and reads VDDA plus VREFP with the clock running and stopped. The table below gives the larger of the two.

| Crossing           | Power-down current |
|--------------------|--------------------|
| slow_hot_low       | 8.3 nA             |
| fast_cold_high     | 0.5 nA             |
| fast_hot_low       | 332.6 nA           |
| typical_cold       | 0.2 nA             |
| typical_hot        | 27.2 nA            |
| slow_passives_low  | 0.1 nA             |
| fast_passives_high | 212.5 nA           |

Every crossing is inside the 2 uA limit and the plan's 0.5 uA budget. The largest, 333 nA at ff, 85 C and 1.62 V, is above the 213 nA at fast_hot.

## 7. Summary

The table below lists what failed at the crossings and where it stands.

| Block     | Crossing                        | Figure                               | Status                                   |
|-----------|---------------------------------|--------------------------------------|------------------------------------------|
| bootstrap | slow_hot_low                    | Ron 425.5 ohm against 350 ohm        | open, bootstrap-ron-crossed              |
| bootstrap | every crossing                  | device voltage during edges above the buffer's own | open, bootstrap-device-voltage |
| arrays    | slow_hot_low, fast_hot_low      | held-input drift 1.3 and 2.7 LSB     | open, array-hold-drift-crossed           |
| cmpnoise  | typical_cold (first run)        | integration time misread, 30.5 ns    | bench mended, 0.227 mV                   |

Nothing else missed. The comparator, the reset switches and VCM, and the power-down current meet their requirements at every crossing.
