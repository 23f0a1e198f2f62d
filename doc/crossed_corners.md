# Dewsar crossed corners

## 1. Runs

The locked corners pair slow transistors with low supply, cold and high passives, and fast transistors with high supply, hot and low passives, and the fourth locked corner fast_hot_low takes fast transistors hot at the lowest supply. The other crossings that the specification's ranges allow are run outside CI by `make crossed`, which calls each block's shortest bench through `signoff sim` on `sweeps/crossed.toml`. The drawn blocks (bootstrap, comparator, reset switches) are simulated extracted and the arrays as schematic, as in the channel's own configuration. The reference rail stays at 1.6 V and VDDD equals VDDA.

The crossings are given in the table below. fast_hot_low is the locked corner of that name, run here again beside the crossings for comparison.

| Name               | Process | VDDA   | Temperature | Passives |
|--------------------|---------|--------|-------------|----------|
| slow_hot_low       | ss      | 1.62 V | 85 C        | typical  |
| fast_cold_high     | ff      | 1.98 V | -40 C       | typical  |
| fast_hot_low       | ff      | 1.62 V | 85 C        | low      |
| typical_cold       | tt      | 1.8 V  | -40 C       | typical  |
| typical_hot        | tt      | 1.8 V  | 85 C        | typical  |
| slow_passives_low  | ss      | 1.62 V | -40 C       | low      |
| fast_passives_high | ff      | 1.98 V | 85 C        | high     |

Every figure below is from `make crossed` run bench by bench on the design with the NMOS-alone reset switches and the array drivers on the reference rails: bootstrap, comparator, cmpnoise and vcmstart on commit 5742db5, and arrays, sampling and powerdown on commit c62752f, the driver bench on 041f880. Nothing in the first four benches changed between those commits.

## 2. Arrays at the ends of the range

The arrays bench samples held levels of -1.6, -1.45, +1.45 and +1.6 V through the bootstraps and runs each through a direct conversion, the restore and a reverse conversion, as in calibration mode. The top nodes must stay within -0.3 V and the lower of VDDA + 0.3 V and 1.98 V at every instant, and a held input may drift by no more than 0.1 LSB over the frame. The table below gives the extremes of both top nodes, the smallest distance inside the window, the worst drift and the DAC error at the strobes.

| Crossing           | TOPP            | TOPN            | Window high | Room   | Worst drift         | Settling   |
|--------------------|-----------------|-----------------|-------------|--------|---------------------|------------|
| slow_hot_low       | -0.117 to 1.862 | -0.116 to 1.814 | 1.92 V      | 58 mV  | 0.0026 LSB (-1.6 V) | 0.0011 LSB |
| fast_cold_high     | -0.128 to 1.790 | -0.119 to 1.911 | 1.98 V      | 69 mV  | 0.0021 LSB (-1.6 V) | 0.0010 LSB |
| fast_hot_low       | -0.116 to 1.810 | -0.121 to 1.850 | 1.92 V      | 70 mV  | 0.0064 LSB (-1.6 V) | 0.0007 LSB |
| typical_cold       | -0.144 to 1.776 | -0.115 to 1.821 | 1.98 V      | 156 mV | 0.0008 LSB (-1.6 V) | 0.0011 LSB |
| typical_hot        | -0.123 to 1.816 | -0.123 to 1.920 | 1.98 V      | 60 mV  | 0.0053 LSB (-1.6 V) | 0.0010 LSB |
| slow_passives_low  | -0.263 to 1.762 | -0.178 to 1.742 | 1.92 V      | 37 mV  | 0.0011 LSB (-1.6 V) | 0.0004 LSB |
| fast_passives_high | -0.133 to 1.812 | -0.128 to 1.949 | 1.98 V      | 31 mV  | 0.0035 LSB (+1.6 V) | 0.0007 LSB |

Every crossing holds the window and the drift. Hot and at 1.62 V the same held inputs drifted by 1.3 LSB (ss) and 2.7 LSB (ff) before the fix, while the top nodes reached 2.09 to 2.18 V in the multi-bit steps and the reset switches' PMOS drained the held charge into VDDA (see the note on the NMOS-alone reset and the note on the first reverse step). The worst drift is now 0.0064 LSB. The room inside the window is small at two crossings, 31 mV at fast_passives_high, where TOPN peaks at 1.949 V at the first reverse step of -1.6 V, and 37 mV at slow_passives_low, where TOPP dips to -0.263 V at a restore. The LSB nodes stay within -0.156 and 1.880 V.

### 2.1 With the dither of calibration mode

The arrays bench was run again at the same crossings once calibration mode dithered its sampling code (`signoff sim sweeps/crossed.toml arrays` on commit 476eaab, core extracted, arrays on their schematic). Each range end is now also held under both ends of the dither family it takes, and ±0.41 V under the far end of the wrong family, with the LSB node frozen under the fixed code and the restores in two steps (datasheet, section 3.5). The table below gives the extremes over all levels, those of the dither codes alone, and the worst drift.

| Crossing           | Top nodes, all  | Top nodes, dither codes | Room   | LSB nodes       | Worst drift                  |
|--------------------|-----------------|-------------------------|--------|-----------------|------------------------------|
| slow_hot_low       | -0.117 to 1.862 | -0.095 to 1.774         | 58 mV  | -0.186 to 1.944 | 0.0033 LSB (+1.6 V, near)    |
| fast_cold_high     | -0.128 to 1.911 | -0.125 to 1.851         | 69 mV  | -0.174 to 1.907 | 0.0020 LSB (-1.6 V, fixed)   |
| fast_hot_low       | -0.121 to 1.849 | -0.098 to 1.775         | 71 mV  | -0.183 to 1.951 | 0.037 LSB (+1.6 V, far)      |
| typical_cold       | -0.144 to 1.821 | -0.134 to 1.769         | 156 mV | -0.162 to 1.895 | 0.0013 LSB (-1.6 V, fixed)   |
| typical_hot        | -0.123 to 1.920 | -0.114 to 1.838         | 60 mV  | -0.222 to 1.948 | 0.010 LSB (+1.6 V, far)      |
| slow_passives_low  | -0.263 to 1.762 | -0.234 to 1.735         | 37 mV  | -0.124 to 1.878 | 0.0028 LSB (-1.6 V, fixed)   |
| fast_passives_high | -0.133 to 1.949 | -0.115 to 1.876         | 31 mV  | -0.225 to 1.950 | 0.029 LSB (+1.6 V, far)      |

Every crossing holds the window and the drift with the dither. The dither codes stay inside the extremes that the fixed code already sets, so the room is unchanged. The far codes drift most when hot, up to 0.037 LSB against 0.1 LSB.

## 3. Array drivers

The driver bench gives the fall-to-rise ratio of the C11 plate through its predriver, with the top node held, at the corner's VDDD and with its kit inverter at 1.98 V. Before the drivers moved to the reference rails it ran from 0.51 to 1.50 over the corners.

| Crossing           | Fall-to-rise | At 1.98 V VDDD |
|--------------------|--------------|----------------|
| slow_hot_low       | 0.968        | 0.986          |
| fast_cold_high     | 0.988        | 0.988          |
| fast_hot_low       | 0.958        | 0.974          |
| typical_cold       | 0.953        | 0.961          |
| typical_hot        | 0.980        | 0.987          |
| slow_passives_low  | 0.892        | 0.918          |
| fast_passives_high | 0.963        | 0.963          |

## 4. Bootstrap and the sampling network

The bootstrap bench gives the on-resistance over VIN = 0 to 1.6 V, the droop over a calibration frame, the device voltages during edges and settled, and the sampling-instant spread. The sampling bench holds 16 samples of a -1 dBFS sine at 489.9 kHz through both bootstraps with their arrays, the reset switches and the comparator's input, and fits their gain and harmonics. The table below holds both.

| Crossing           | Ron       | Droop     | Largest, edges | Buffer's own | Largest, settled | Spread | HD2        | HD3       |
|--------------------|-----------|-----------|----------------|--------------|------------------|--------|------------|-----------|
| slow_hot_low       | 425.5 ohm | 0.006 LSB | 1.941 V        | 1.717 V      | 1.620 V          | 88 ps  | -130.1 dBc | -99.1 dBc |
| fast_cold_high     | 139.1 ohm | 0.001 LSB | 2.080 V        | 2.035 V      | 1.980 V          | 58 ps  | -103.4 dBc | -90.5 dBc |
| fast_hot_low       | 304.3 ohm | 0.061 LSB | 1.748 V        | 1.685 V      | 1.620 V          | 71 ps  | -110.7 dBc | -93.2 dBc |
| typical_cold       | 192.6 ohm | 0.001 LSB | 1.940 V        | 1.907 V      | 1.800 V          | 63 ps  | -102.5 dBc | -95.9 dBc |
| typical_hot        | 274.9 ohm | 0.018 LSB | 1.908 V        | 1.869 V      | 1.800 V          | 75 ps  | -107.1 dBc | -92.6 dBc |
| slow_passives_low  | 343.3 ohm | 0.001 LSB | 1.971 V        | 1.820 V      | 1.620 V          | 74 ps  | -102.6 dBc | -91.1 dBc |
| fast_passives_high | 195.7 ohm | 0.048 LSB | 2.071 V        | 2.026 V      | 1.980 V          | 67 ps  | -106.0 dBc | -89.3 dBc |

At ss, 85 C and 1.62 V the on-resistance is 425.5 ohm, above the 350 ohm that the architecture holds at slow_cold, where the extracted block gives 292 ohm. The switch is judged by the distortion it gives there: the sampling network's HD3 is -99.1 dBc, far below the -75 dBc at which the switch would be widened, so it keeps its size. The largest HD3 of any crossing is -89.3 dBc at fast_passives_high. The device voltage during edges is above the kit buffer's own at every crossing, as at the locked corners, and `signoff/pending` lists it (bootstrap-device-voltage). The settled figure is at most 20 uV above the supply at 1.98 V.

## 5. Reset switches and VCM

The vcmstart bench wakes tp_reset and the two bootstraps from power-down with every node at 0 V. The table below gives VCM at the end of the first sampling (0.8 ± 0.05 V is required), the start-up charge from VREFP (8 pC budget), the hold divider's current and the power-down current of the three blocks.

| Crossing           | VCM     | Charge  | Divider  | Power-down |
|--------------------|---------|---------|----------|------------|
| slow_hot_low       | 0.785 V | 5.96 pC | 1.46 uA  | 2.9 nA     |
| fast_cold_high     | 0.783 V | 5.98 pC | 1.45 uA  | 0.1 nA     |
| fast_hot_low       | 0.796 V | 6.31 pC | 1.61 uA  | 127 nA     |
| typical_cold       | 0.785 V | 6.13 pC | 1.50 uA  | 0.1 nA     |
| typical_hot        | 0.783 V | 5.84 pC | 1.41 uA  | 1.0 nA     |
| slow_passives_low  | 0.794 V | 6.99 pC | 1.81 uA  | 0.05 nA    |
| fast_passives_high | 0.756 V | 5.27 pC | 1.20 uA  | 3.0 nA     |

Every crossing meets the VCM window and the charge budget. High poly resistance at ff and 85 C leaves VCM 6 mV inside the window's lower edge, the smallest margin found.

## 6. Comparator

The comparator bench finds the trip point and strobes 0.4 mV either side of it, and cmpnoise gives the .noise estimate of the input-referred noise. The table below gives both on the extracted comparator.

| Crossing           | Resolve, 0.4 mV | Trip point | Noise estimate |
|--------------------|-----------------|------------|----------------|
| slow_hot_low       | 1.73 ns         | -0.39 mV   | 0.276 mV       |
| fast_cold_high     | 0.96 ns         | -0.33 mV   | 0.245 mV       |
| fast_hot_low       | 0.98 ns         | -0.47 mV   | 0.305 mV       |
| typical_cold       | 1.55 ns         | -0.33 mV   | 0.227 mV       |
| typical_hot        | 1.18 ns         | -0.40 mV   | 0.292 mV       |
| slow_passives_low  | 2.68 ns         | -0.34 mV   | 0.210 mV       |
| fast_passives_high | 0.88 ns         | -0.39 mV   | 0.302 mV       |

Every crossing is well inside the 5 ns and 0.6 mV rows.

## 7. Channel with EN low

The powerdown bench runs the whole channel with its controller, converts two frames, drops EN and reads VDDA plus VREFP with the clock running and stopped. The table below gives the larger of the two.

| Crossing           | Power-down current |
|--------------------|--------------------|
| slow_hot_low       | 13.4 nA            |
| fast_cold_high     | 0.5 nA             |
| fast_hot_low       | 772.7 nA           |
| typical_cold       | 0.2 nA             |
| typical_hot        | 39.7 nA            |
| slow_passives_low  | 0.2 nA             |
| fast_passives_high | 287.1 nA           |

Every crossing is inside the 2 uA limit of power_down_current, whose corner is fast_hot (0.284 uA). At fast_hot_low the channel draws 772.7 nA, above the architecture's 0.5 uA budget, and 666 nA of it is on VREFP. The predrivers of the array sit between VREFP and VREFN, and the kit inverters that drive them swing to VDDD, which at 1.62 V leaves an off predriver PMOS only 20 mV of gate margin over VREFP. At 1.98 V the same PMOS are off by 0.38 V, and VREFP draws 76 nA. `signoff/pending` lists the case (power-down-fast-hot-low).

## 8. Summary

The table below lists what misses at the crossings and where it stands.

| Block     | Crossing                        | Figure                               | Status                                   |
|-----------|---------------------------------|--------------------------------------|------------------------------------------|
| bootstrap | every crossing                  | device voltage during edges above the buffer's own | open, bootstrap-device-voltage |
| channel   | fast_hot_low                    | power-down current 0.773 uA against the 0.5 uA budget | open, power-down-fast-hot-low |
| bootstrap | slow_hot_low                    | Ron 425.5 ohm against 350 ohm        | judged by HD3 of -99.1 dBc, kept         |
| arrays    | slow_hot_low, fast_hot_low      | held-input drift 1.3 and 2.7 LSB before the fix | mended, 0.0026 and 0.0064 LSB  |

Nothing else misses. The top-node window, the drift, the comparator, the reset switches and VCM, and the sampling distortion meet their requirements at every crossing.
