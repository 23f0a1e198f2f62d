# Dewsar: 10-bit, 1 MS/s differential SAR ADC channel on SKY130

## 1. Description

Dewsar is one channel of a 10-bit, 1 MS/s differential SAR ADC in SKY130 (sky130A), made for the I/Q baseband of a duty-cycled receiver. The input is sampled on the top plates of two split MIM arrays through bootstrapped switches. Each array has twelve capacitors in a sub-binary radix of 1.8 and a termination capacitor C0A, and each capacitor has its own predriver and inverter driver, both on the reference rails. A StrongArm latch with an SR output latch makes one decision per clock, and the controller `sar_ctrl` runs the search and presents the twelve raw decisions.

The search runs with direct or reverse switching. Both conversions of one held sample give the same input only when the receiver's bit weights match the capacitors, so the receiver learns the weights by an LMS update on their difference. The calibrated code is the weighted sum of the decisions, with four fractional bits of the 10-bit LSB (3.125 mV). No block draws a static bias current, and with EN low only leakage flows (0.29 µA at fast_hot, core extracted, section 8).

Every figure in this datasheet names its source (the numpy model, the schematic, or the netlist with the drawn core extracted) and the run that made it. Section 6 names the runs.

## 2. Pins

The channel has the pins below. Supplies and references come from the system.

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | in | Input, 0 to 1.6 V each, common mode 0.8 V, full scale ±1.6 V differential |
| VREFP, VREFN | in | Reference rails, 1.6 V and 0 V |
| VDDA, VSSA | supply | Analog supply, 1.62 to 1.98 V |
| VDDD, VSSD | supply | Logic supply, equal to VDDA |
| CLK | in | 16 MHz, duty cycle 45 % to 55 % |
| EN | in | 1 converts, 0 powers down (asynchronous) |
| MODE | in | 0 normal, 1 calibration, read at the start of each frame |
| DOUT[11:0] | out | Raw decisions of one conversion, DOUT[11] decided first |
| DIR | out | 0 for a direct word, 1 for a reverse word |
| VALID | out | One-clock strobe with each word |

## 3. Operation

### 3.1 Frames

A frame samples the input once and converts it once in normal mode, or twice in calibration mode. MODE is read as a frame starts, so a change of MODE never splits a frame. The frames are counted in clocks of CLK.

| Mode | Frame | Sequence | Word rate |
|---|---|---|---|
| normal (MODE = 0) | 16 clocks (1 µs) | sample 2, direct decisions 12, reset 2 | 1 MS/s |
| calibration (MODE = 1) | 32 clocks (2 µs) | sample 4, direct 12, restore 2, reverse 12, reset 2 | 0.5 MS/s pairs |

SAMPLE falls on a rising edge of CLK and opens the sampling switches, which hold the input on the top plates. Each decision is strobed on a rising edge and captured on the next falling edge, and VALID rises on the falling edge after the last decision. The input sampled at the end of a sampling phase is therefore the one in the word whose VALID rises 12.5 clocks later (direct) or 26.5 clocks later (the reverse word of a calibration frame). DOUT and DIR hold from one VALID to the next.

### 3.2 Direct and reverse switching

In a direct conversion the capacitor under test is driven high, the untested capacitors and C0A low. In a reverse conversion the capacitor under test is driven low, the untested capacitors and C0A high. A decided capacitor follows its decision in both. The first threshold is +0.111 of full scale in a direct conversion and -0.111 in a reverse one, so the two conversions of one sample take different paths through the array. DOUT is the final state of the twelve P-side capacitors in both cases, and both words decode with the same weights.

### 3.3 Enable and power-down

EN low clears the enable synchroniser without a clock edge. It stops CMPCLK, opens the sampling switches, sets the arrays to a static code, ties the top-plate nodes to VCM and removes every bias path, also with CLK stopped. The release of EN passes two flip-flops, and the first frame starts with one clock of bootstrap precharge. A start-up string of kit poly resistors brings VCM to 0.8 V before the first sampling ends, and a divider of at most 2 µA holds it afterwards.

### 3.4 Array drivers and the top-node swing

Every bottom plate is driven by an inverter whose input comes from a predriver, and both run from VREFP and VREFN, so every driver gate swings over the same 1.6 V whatever VDDD and the corner. The driver PMOS is an lvt device 1 µm long, which keeps its off current in power-down small, and each predriver is sized to its driver's gate. The kit inverter that the controller drives sits in front of each predriver.

Once settled, a top node stays within its held input ±0.09 V, but the first step of a reverse conversion moves about 723 units of plates on each side at once while C11 moves the other way, so the drivers must switch together. C11's driver is sized on its early current against the plates that move the other way, not on its 63 % time, and with the top node held it falls slightly faster than it rises (fall-to-rise 0.885 at slow_cold to 0.988 at ff, -40 C, 1.98 V, array schematic, driver bench of `make review` and `make crossed` on commit 041f880). Throughout every conversion the top nodes must stay within -0.3 V and the lower of VDDA + 0.3 V and 1.98 V, so that no junction is forward-biased by more than 0.3 V and no device sees more than 1.98 V. The top-node and LSB-node reset switches are lvt NMOS alone, so no device on a floating node conducts in its off state anywhere in that swing.

The table below gives the arrays bench at the four locked corners (`make review`, commit 92ae907, core extracted, arrays on their schematic). It samples held inputs of -1.6, -1.45, +1.45 and +1.6 V through the bootstraps under the fixed sampling code, and again under both ends of the dither family that calibration mode takes for each (section 3.5), and ±0.41 V under the far end of the wrong family. Each level runs through a direct search, the restore, a reverse search and the return to the fixed code at the next reset. A held input may drift by at most 0.1 LSB over the frame.

| Figure | typical | slow_cold | fast_hot | fast_hot_low |
|---|---|---|---|---|
| Top-node extremes, all levels | -0.121 to 1.864 V | -0.264 to 1.764 V | -0.127 to 1.935 V | -0.121 to 1.849 V |
| Top-node extremes, dither codes alone | -0.113 to 1.801 V | -0.236 to 1.742 V | -0.111 to 1.866 V | -0.098 to 1.775 V |
| Upper bound of the window | 1.98 V | 1.92 V | 1.98 V | 1.92 V |
| Smallest distance inside the window | 116 mV | 36 mV | 45 mV | 71 mV |
| LSB-node extremes | -0.201 to 1.929 V | -0.139 to 1.868 V | -0.227 to 1.952 V | -0.183 to 1.951 V |
| Largest drift of a held input over a calibration frame | 0.0018 LSB | 0.0022 LSB | 0.038 LSB | 0.037 LSB |
| DAC error at the twelve strobes of a direct conversion | 0.0008 LSB | 0.0005 LSB | 0.0009 LSB | 0.0007 LSB |

The crossed corners hold the window and the drift with the dither codes as well, with at least 31 mV of room and at most 0.037 LSB of drift (doc/crossed_corners.md, commit 476eaab). The room is small at slow_cold and at two crossings, so a drawn array must be judged again by the same bench.

### 3.5 Calibration mode and its dither

The LMS learns a weight only from frames whose direct and reverse words differ in that bit, so a weak or constant input leaves some weights unobservable. In calibration mode the sampling code of every frame is therefore drawn from a pseudo-random sequence, and the held level is the input plus a dither. Both searches of a frame start from the same held charge, so their difference does not depend on the dither, and the receiver needs no knowledge of it. The dither must not carry an input at the end of the range further out, where the first test step would throw the top nodes out of their window, so the controller takes the sign of the input first and moves the held level towards the centre.

A calibration frame runs as in the table below. Counts are clocks of the frame, and an event on a falling edge is given with the count it enters.

| Count | Edge | Event |
|---|---|---|
| 31 of the frame before | rising | SAMPLE rises, the tops track the input, the DAC holds the fixed sampling code |
| 1 | rising | CMPCLK strobes the comparator once on the tracking tops; HOLDLSB falls, so the LSB nodes are frozen under the fixed code |
| 2 | falling | the sign is captured from OUTP, and the DAC takes the dither code |
| 3 | rising | SAMPLE falls and the input is held |
| 4 to 15 | | direct search; VALID with the direct word at 16 |
| 16, 17 | falling | restore to the dither code in two steps |
| 18 to 29 | | reverse search; VALID with the reverse word at 30 |
| 30, 31 | falling | return to the fixed sampling code in two steps; the tops are reset |

The dither code comes from a 16-bit Fibonacci LFSR (x^16 + x^14 + x^13 + x^11 + 1), which is loaded with 0xACE1 while ENA is low and takes 16 steps in each calibration frame, at the falling edges that leave counts 16 to 31. Its bits 9 to 0 give r, and r' is r with bit 8 set where bit 9 is clear and bit 5 always set. A positive sign gives DAC = {0, 1, ~r'} with C0A high, and a negative one DAC = {1, 0, r'} with C0A low. The held level then moves by 49 to 365 units towards the centre, 0.11 to 0.79 V differential, with every bit from 9 down except bit 5 drawn at random. The two families together span ±0.49 of full scale about the centre. A given input sees one of them, 0.43 of full scale wide, and an input near 0 V sees the family that the comparator's trip point picks.

The LSB node is let go before the code changes, while the tops still track. The dither reaches the LSB section only through the bridge, and the held level is exactly that of sampling under the dither code, while the LSB node keeps the swing of the fixed code. Bit 5 is held so that C5 never moves against C11 at the first step of either search. Each restore moves first the plates that take the top away from its held input, and the others one clock later, so no plate lags against the rest. The note doc/notes/calibration-dither-swing.md gives the four cuts that led there.

Normal mode is unchanged: the fixed sampling code, no sign strobe, and HOLDLSB falling with SAMPLE.

## 4. Calibration interface

### 4.1 Code

The receiver forms the code of each word from its decisions d_i (1 or 0, i = 0 to 11) and its weights w_i in units of the smallest capacitor:

    code = (sum of d_i * w_i) * 2 * 1.6 V / 1445.7 / 3.125 mV = 0.70829 * (sum of d_i * w_i)  LSB

The code is kept with four fractional bits (sixteenths of an LSB) and never rounded to ten bits, because the weighted sum already steps by the smallest weight (about 0.7 LSB). A zero differential input gives the code of the sampling code, the sum of w11, w7 and w5 (about 512 LSB).

### 4.2 Weights

The weights are held as real numbers in units of the smallest capacitor. Their nominal values below are the starting point of the LMS, and w11 is never updated, so it sets the scale of the code.

| Weight | Nominal (units) | Learned at typical, model (units) |
|---|---|---|
| w11 | 642.68 (held) | 642.68 |
| w10 | 357.05 | 357.01 |
| w9 | 198.36 | 198.46 |
| w8 | 110.20 | 110.32 |
| w7 | 61.22 | 61.275 |
| w6 | 34.01 | 34.017 |
| w5 | 18.896 | 18.932 |
| w4 | 10.498 | 10.509 |
| w3 | 5.832 | 5.824 |
| w2 | 3.240 | 3.246 |
| w1 | 1.800 | 1.727 |
| w0 | 1.000 | 0.801 |

The learned column comes from the model bench at typical with no mismatch (`make model`, commit a5cfe85). The LSB section of the array reaches the top node through a bridge capacitor, and its scale moves with the corner (0.976 of nominal at fast_hot and 1.026 at slow_cold in the arrays bench with the core extracted and no mismatch, `make review` on commit c62752f), which the LMS absorbs.

### 4.3 LMS update

In calibration mode every frame gives a direct word D and a reverse word R of the same held sample. For each frame the receiver computes the error and updates the weights of bits 10 to 0 and a constant c:

    e   = sum over i of (D_i - R_i) * w_i  -  c
    w_i = w_i - 2^-7 * e * (D_i - R_i)      for i = 0 to 10
    c   = c + 2^-7 * e

The step 2^-7 is a shift in a fixed-point engine. The constant takes the mean difference of the two residues, which is about 0.2 unit in the model even with exact capacitors (`tests/test_model.py`), because the residues of a sub-binary search are skewed towards the two ends in the two directions. The normal-mode words need only the weights.

The LMS runs on calibration frames of any input, since the dither of section 3.5 spreads the held levels over about 0.43 of full scale. A frame whose direct and reverse words are both end codes (all zeros or all ones) is left out of the update. The model bench calibrates on four inputs, each with the dither, for 16384 frames, and judges settling against the SNDR that the array's true weights (from the parameter deck) give, not against the LMS's own final value. The table below gives the frames after which the record's SNDR stays within 0.5 dB of the true weights' SNDR, over the 8 mismatch samples at each corner (model bench, CI run of de33f9a). At typical the nominal weights are already within 0.5 dB of the true ones, so the count is small. The LMS must settle within 4096 frames. In the model, which holds the sampled level through both searches of a frame, it does for every input at every corner and sample. On the channel the held level follows the input through the off sampling switches, so a moving input adds its change between the two searches to their difference. With that term, a -1 dBFS sine near 490 kHz fails to settle within 0.5 dB of the true weights' SNDR (section 10). No frame of these inputs was overranged.

| Calibration input | typical | slow_cold | fast_hot |
|---|---|---|---|
| Sine near 490 kHz, -1 dBFS | 64 | 1344 to 1600 | 1280 to 1600 |
| Band-limited noise (flat to 490 kHz, 0.4 V rms) | 64 | 1472 to 2112 | 1280 to 1600 |
| Sine near 490 kHz, -20 dBFS | 64 | 1344 to 1856 | 960 to 1280 |
| 0 V | 64 to 128 | 1664 to 3008 | 1792 to 2560 |

The table below gives the calibrated SNDR after 16384 frames of each input, against the true weights' SNDR and the nominal weights', over the same samples and run. The sndr row takes the worst of the four inputs.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| After the -1 dBFS sine | 63.94 to 64.18 dB | 63.69 to 64.09 dB | 63.64 to 64.11 dB |
| After band-limited noise | 63.86 to 64.14 dB | 63.65 to 64.09 dB | 63.71 to 64.14 dB |
| After the -20 dBFS sine | 63.88 to 64.18 dB | 63.62 to 64.03 dB | 63.64 to 64.19 dB |
| After 0 V | 63.71 to 64.00 dB | 63.39 to 63.94 dB | 63.63 to 64.03 dB |
| True weights | 63.69 to 63.90 dB | 63.41 to 63.81 dB | 63.56 to 63.95 dB |
| Nominal weights | 63.18 to 63.78 dB | 51.79 to 52.63 dB | 52.22 to 53.11 dB |

Without the dither, from the same slow_cold parameters, 16384 frames of the -20 dBFS sine left 55.9 dB and 0 V left 51.5 to 53.3 dB (a model trial with the fixed sampling code on the parameters of two slow_cold samples, run by hand and not kept as a bench), which the earlier count against the LMS's own final value reported as settled.

![LMS learning curve](plots/model_learning.png)

The learning curve above is the model at fast_hot with no mismatch (`make model CORNER=fast_hot`, commit 25c54b4), where the nominal weights give 52.6 dB and the true weights 63.75 dB. Each input settled within 1920 frames.

## 5. Conversion range and gain

The array converts the input range ±η·1.6 V, where η is the ratio of the switched capacitance to the whole top-node capacitance. An input beyond it gives the end code and never wraps. LSB and dBFS refer to the specification's ±1.6 V, and the code scale is set by w11, so the code has a gain of 1/η against 320 LSB/V.

| Figure | typical | slow_cold | fast_hot | fast_hot_low | Source |
|---|---|---|---|---|---|
| η of the P array | 0.9797 | 0.9820 | 0.9770 | 0.9770 | array parameter deck with the core extracted, model bench (arrays bench at fast_hot_low) |
| Conversion range | ±1.567 V | ±1.571 V | ±1.563 V | ±1.563 V | from η |
| Range against ±1.6 V | -2.0 % | -1.8 % | -2.3 % | -2.3 % | from η |
| Gain of the 8 DC levels, against 320 LSB/V | 326.6 LSB/V (+2.1 %) | 327.6 LSB/V (+2.4 %) | 325.6 LSB/V (+1.7 %) | 325.8 LSB/V (+1.8 %) | core extracted, dc bench |

The figures come from the CI run of d7680cb, and η at fast_hot_low from the arrays bench of `make review` on commit c62752f, since the model rows do not run there. The gain of the DC levels is the slope of their best-fit line with the weights that the model learned at the same corner. It differs from 1/η by the ratio of the bit-11 step to its nominal share of the reference, which the LMS cannot see because it holds w11.

## 6. Specification

The table below holds every row of the specification with its limit, its figure at each corner, and its source. Every figure comes from `.ci/run` in a fresh clone of commit de33f9a, with an empty HOME (the CI run), at the four locked corners: typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high), fast_hot (ff, 1.98 V, 85 C, low) and fast_hot_low (ff, 1.62 V, 85 C, low). Rows on the model take the worst of 8 mismatch samples at each of their corners.

| Row | Limit | typical | slow_cold | fast_hot | fast_hot_low | Source | Bench |
|---|---|---|---|---|---|---|---|
| conversion_typical: SNDR, 484 kHz, -1 dBFS, 64-point record, model weights | ≥ 58 dB | 59.60 dB | | | | core extracted | sine |
| conversion_corners: direct minus reverse of one held level, calibration mode with the dither, 5 levels to ±1.45 V | ≤ 2 LSB | 0.875 LSB | 0.375 LSB | 0.812 LSB | 0.375 LSB | core extracted | calpair |
| dc_linearity: 8 DC levels to ±1.45 V, distance from the best-fit line | ≤ 3 LSB | 0.614 LSB | 0.408 LSB | 0.498 LSB | 0.531 LSB | core extracted | dc |
| model_agreement: model against transistors on the 8 DC levels | ≤ 2 LSB | 0.625 LSB | 0.625 LSB | 0.938 LSB | 1.250 LSB | model and core extracted | dc |
| wake_up: code 2 µs after EN against the settled code | ≤ 2 LSB | 0 LSB | 0 LSB | 0.188 LSB | 0 LSB | core extracted | wakeup |
| comparator_speed: 0.4 mV about the trip point, strobe to decision | ≤ 5 ns | | 2.87 ns | | | comparator extracted | comparator |
| comparator_noise: input-referred, estimate from .noise | ≤ 0.6 mV | 0.258 mV | 0.206 mV | 0.313 mV | 0.305 mV | comparator extracted | cmpnoise |
| supply_current: VDDA at 1 MS/s, normal mode | ≤ 150 µA | 2.48 µA | | | | core extracted | sine |
| power_down_current: VDDA plus VREFP, EN low | ≤ 2 µA | | | 0.287 µA | | core extracted | powerdown |
| sndr: calibrated, 490 kHz, -1 dBFS, 4096 points, worst of 4 calibration inputs and 8 samples | ≥ 58 dB | 63.71 dB | 63.39 dB | 63.63 dB | | model | model |
| offset after calibration, over 8 samples (reported) | | -3.94 to 3.60 LSB | -3.85 to 3.65 LSB | -4.02 to 3.53 LSB | | model | model |
| sfdr: calibrated, worst of 4 calibration inputs and 8 samples (stretch) | ≥ 72 dB | 85.15 dB | 84.03 dB | 84.03 dB | | model | model |
| logic_bench: mismatches against the frame model | 0 | 0 | | | | RTL | logic |
| logic_reset: unknown outputs after EN falls | 0 | 0 | | | | RTL | logic |
| flow_setup_slack: worst of ss_100C_1v60 and ff_n40C_1v95, 5 % derate | ≥ 0 ns | 0.060 ns | | | | routed netlist | flow |
| flow_hold_slack: worst of the same corners | ≥ 0 ns | 0.144 ns | | | | routed netlist | flow |
| flow_violations: routing DRC, antenna, unrouted nets | 0 | 0 | | | | routed layout | flow |
| logic_power: 16 MHz, normal mode, tt_025C_1v80 (reported) | | 40.98 µW | | | | routed netlist | flow |

`signoff` words the channel's transistor rows as met on the schematic, although they simulate the drawn bootstrap, comparator and reset switches as Magic extracts them (capacitance only). The Source column says which netlist was simulated. The arrays, the kit buffers and the channel level are schematic with estimated wire loads everywhere. The sndr, offset and sfdr rows carry their own corner list, and so do the rows at one corner.

The model's SNDR is about 4 dB above the transistor sine record at typical. The model holds the array, the comparator's offset and its noise estimate, the sampling network's gain and distortion, sampling noise and jitter, but not the decisions that the channel transient's time step flips on the slower extracted comparator, which cost the transistor record about 2.3 dB (see section 10), nor the hold feedthrough of the sampling switches, which the transistor record carries and which lowers the model's SNDR, the learned weights' most on a moving calibration input. A 64-point record also scatters by about 0.8 dB (section 6.1). The model and the transistors agree on the DC levels within 1.25 LSB, and the largest difference is at fast_hot_low.

Each drawn block also has a configuration of its own, signed off in the same CI run (SIGNOFF PASS): zero DRC errors in KLayout and Magic, an LVS match in netgen, and one row on the extracted block.

| Block | Row | Limit | Figure | Corners | Area |
|---|---|---|---|---|---|
| bootstrap | Ron over VIN = 0 to 1.6 V | ≤ 350 Ω | 292.0 Ω, 304.3 Ω | slow_cold, fast_hot_low | 964 µm² |
| comparator | resolve time, 0.4 mV about the trip point | ≤ 5 ns | 2.88 ns | slow_cold | 360 µm² |
| tp_reset | VCM at the end of the first sampling from 0 V | 0.75 to 0.85 V | 0.770 to 0.796 V | all four | 1773.5 µm² |

### 6.1 Sampling distortion and the resolution of the transistor record

The model applies the distortion of the sampling network to every sampled level. A short transient of both bootstraps with their arrays at the sampling code, the reset switches and the comparator's input holds 16 samples of a -1 dBFS sine at 489.9 kHz, packed closer than 1 µs but each with the channel's own reset, 125 ns of tracking and the input's real slope at its instant. A least-squares sine fit up to the fifth harmonic gives the gain and the harmonics, and the model takes the gain, a square and a cube term and a level-dependent sampling delay from it. The fit resolves harmonics to about -100 dBc. The table below gives the sampling bench at the four locked corners (`make review`, commit c62752f, core extracted). The model bench prints the same HD2 and HD3 beside its SFDR at every corner and sample.

| Figure | typical | slow_cold | fast_hot | fast_hot_low |
|---|---|---|---|---|
| Gain of the held value | 0.99882 | 0.99903 | 0.99861 | 0.99876 |
| HD2 | -108.5 dBc | -101.8 dBc | -104.0 dBc | -110.7 dBc |
| HD3 | -97.8 dBc | -97.1 dBc | -89.4 dBc | -93.2 dBc |

The largest harmonic over the crossed corners is an HD3 of -89.3 dBc at ff, 85 C, 1.98 V with high passives (doc/crossed_corners.md). At ss, 85 C and 1.62 V, where the bootstrap's Ron rises to 425.5 Ω, HD3 is -99.1 dBc, so the switch keeps its size.

The transistor sine record has 64 points, so it resolves spurs only to about -70 dBc and its SNDR only to about ±0.8 dB (1σ). At 484 kHz each harmonic of a 64-point record falls on a bin of its own, and at 60 dB SNDR the noise spread over the other 31 bins puts its largest bin about 69 dB below the tone (67.6 to 71.1 dB for 10 to 90 % of such records). The record's SFDR therefore sets no bound on distortion below -70 dBc, and two records of the same channel differ in SNDR by about 1 dB. The SFDR of the model is the figure for distortion.

## 7. Power

The table below gives the current of each rail at typical, 1 MS/s, normal mode.

| Rail | Current | Power | Source, bench |
|---|---|---|---|
| VDDA: comparator, SR latch, bootstraps, reset switches | 2.48 µA | 4.5 µW | core extracted, sine |
| VREFP: array predrivers and drivers, VCM hold divider | 11.02 µA | 17.6 µW | core extracted, sine |
| VDDD: kit buffers between the controller and the blocks | 1.02 µA | 1.8 µW | core extracted, sine |
| VDDD: controller, routed, normal mode | | 40.98 µW | routed netlist, flow |
| VDDD: controller, routed, calibration mode (reported) | | 61.08 µW | routed netlist, flow |

The figures come from the CI run of de33f9a. VREFP carries the predrivers, which moved there from VDDD with the drivers, within the plan's 12 µA. The channel transient runs the controller in d_cosim, so its VDDD figure holds only the kit buffers. The controller's power comes from the routed netlist with the typical Liberty corner and the switching activity of 64 normal-mode frames, or 32 calibration frames, simulated on that netlist in Icarus.

The controller holds its registers behind five clock gates (sky130_fd_sc_hd__dlclkp_1, counted in the synthesised netlist by the flow): the output word, the LFSR and sign, the DAC in two groups, and the frame control with the rising-edge outputs. Only the frame counter and the EN synchroniser run on the free clock. The first cut drew 79.3 µW, and the plan's budget of 25 µW is not yet met (section 10).

## 8. Power-down and wake-up

With EN low, the channel draws 0.287 µA from VDDA and VREFP together at fast_hot, with the clock running and with it stopped (powerdown bench, core extracted, CI run of d7680cb). No bias current flows in any block. At fast_hot_low the same bench reads 0.773 µA, of which 0.666 µA is on VREFP (`make crossed`, commit c62752f). The kit inverters in front of the predrivers then swing to a VDDD only 20 mV above VREFP, so an off predriver PMOS is barely off. That is inside the 2 µA of power_down_current, but above the plan's 0.5 µA, and is listed in section 10.

The table below gives the start-up from the power-down state with VCM at 0 V (wakeup bench, core extracted, CI run of d7680cb).

| Figure | typical | slow_cold | fast_hot | fast_hot_low |
|---|---|---|---|---|
| First word after EN rises | 1.083 µs | 1.083 µs | 1.083 µs | 1.083 µs |
| VCM at the end of the first sampling | 0.786 V | 0.771 V | 0.797 V | 0.798 V |
| Code held 2 µs after EN against the settled code | 0 LSB | 0 LSB | 0.188 LSB | 0 LSB |
| Lowest LSB-node voltage after EN | -8 mV | -5 mV | -9 mV | -4 mV |

The start-up string takes 5.8 to 6.3 pC from VREFP per wake-up at the four corners (tp_reset configuration, extracted), within the budget of 8 pC.


## 9. Plots

The spectrum of the model below is the calibrated 4096-point record at fast_hot with no mismatch, calibrated on the -1 dBFS sine (`make model CORNER=fast_hot`, commit 25c54b4).

![Model spectrum](plots/model_spectrum.png)

The INL below is that of a 262144-point ramp over ±1.5 V through the same model, with its learned weights and its comparator noise, averaged over each LSB of input.

![Model INL](plots/model_inl.png)

The spectrum below is the whole-channel transient at typical, with the core extracted and the weights that the model learned at typical (CI run of d7680cb): 59.6 dB SNDR and 68.8 dB SFDR on 64 points, which section 6.1 says how far to trust. The record is simulated as four pieces of 16 points side by side, each woken from EN with its sine started on, so that their sampling instants are those of one record.

![Transistor sine spectrum](plots/spectrum_typical.png)

The drawn core is the bootstrap, the comparator and the reset switches.

![Comparator layout](plots/layout_comparator.png)

![Bootstrap layout](plots/layout_bootstrap.png)

![Reset switches layout](plots/layout_tp_reset.png)

## 10. Limitations

The items below are open and listed in `signoff/pending`, which CI prints on every run.

| Item | Figure | Record |
|---|---|---|
| The transistor sine record reads 59.6 dB with the core extracted (CI run of d7680cb) against 63.96 dB with every block on its schematic and the earlier drivers (sine bench, commit 502873d). At the sine bench's transient settings the time step flips decisions of the slower extracted comparator on residues below about 1.5 mV. At tighter settings the same record with the earlier drivers, run as a hand-written deck of the same netlist, gave 62.48 dB. The tighter settings take twice the CPU, over the bench's budget, and the remaining 1.5 dB is within two sigma of what a 64-point record resolves. | 59.6 dB at the bench's settings, 62.48 dB at tighter ones | doc/notes/channel-decision-timestep.md |
| The bootstrap's device voltage during edges is above what the kit buffer that drives SAMPLE shows across its own devices. | 2.071 V against 2.026 V at fast_hot, bootstrap extracted | design review R10 |
| With EN low at fast_hot_low the predrivers' PMOS leak from VREFP, because the kit inverters in front of them swing to a VDDD only 20 mV above VREFP. | 0.773 µA against the plan's 0.5 µA (limit 2 µA at fast_hot, met at 0.287 µA) | doc/crossed_corners.md |
| The routed controller draws more than the plan's 25 µW in normal mode. The free-running counter and EN synchroniser, the clock tree and the gates alone draw about 15 µW. | 40.98 µW, routed netlist (CI run of de33f9a) | doc/notes/logic-power-budget.md |
| The drawn bootstrap couples its open switch's VIN to TOP eight to ten times more than the plan allows (1.5e-4 of the top node), through 1.96 fF of layout between the two, so the held level follows the input during the searches and a moving calibration input biases the LMS (section 4.3). | 1.171e-3 to 1.519e-3 of the input's change, core extracted (hand-run decks, commit a40680a). With it, the -1 dBFS sine leaves the record 0.24 to 0.84 dB below the true weights' SNDR after 4096 frames and 61.40 dB worst after 16384, model trial run by hand | doc/notes/bootstrap-hold-feedthrough.md |
| The calibration dither holds bit 5 high and forces bit 8 where bit 9 is low, where the plan draws every bit from 9 down at random, so that the held nodes keep their window (section 3.5). | every input within 0.5 dB of the true weights in at most 3008 frames, model without the hold feedthrough | doc/notes/calibration-dither-swing.md |
| On an exact array the LMS settles w0 about 0.12 to 0.17 unit low with the dither. | 0.155 unit at seed 7, model (`tests/test_model.py`) | doc/notes/model-lms-bit0-bias.md |

A decision that the comparator has not resolved by its capture edge reads as the SR latch's held state. The model reads every decision within 1 µV of the trip point so, after the metastability run at slow_cold (doc/metastability.md), and the later redundant steps correct it.
