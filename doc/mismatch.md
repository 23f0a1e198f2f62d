# Dewsar block mismatch

## 1. Runs

Mismatch is drawn by the kit's own statistics (`MC_MM_SWITCH`) at signoff's fixed seeds, one seed a sample, in block simulations of the schematic. `make mismatch` runs the comparator offset search (`benches/offset.sp`) at 30 samples and the array simulation (`dewsar/arrays.py`) at 8 samples, at typical, slow_cold and fast_hot. The figures below come from one such run, whose commit is given with each table. Neither run is part of CI. The model bench, which is part of CI, takes the same kinds of parameter from its own block simulations at 8 samples a corner (section 4).

## 2. Comparator offset

The offset search strobes the comparator once a step and halves a 100 mV window 17 times, so it resolves 0.8 uV. Both ends of the window must decide opposite ways, or the sample gives no figure. The plan holds the offset sigma at 10 mV or less.

The table below gives the spread of the 30 samples at each corner (schematic, commit 99450b6, before the tail precharge device was added).

| Corner    | Mean      | Sigma   | Least     | Greatest  |
|-----------|-----------|---------|-----------|-----------|
| typical   | -0.45 mV  | 6.40 mV | -12.04 mV | 14.83 mV  |
| slow_cold | -0.52 mV  | 6.42 mV | -12.56 mV | 15.02 mV  |
| fast_hot  | -0.38 mV  | 6.45 mV | -11.74 mV | 14.79 mV  |

The sigma is within the plan at every corner, and every sample decided both ends of the window. It is above the 4.3 mV that the netlist's size reason gives for the input pair alone. How it splits between the devices was not measured.

## 3. Array weights

The array simulation gives each bit's differential step, eta, the bridge scale and the redundancy margin of bits 1 to 11, the sum of the lower weights and the termination less the bit's own weight. Bit 0 has only the termination below it, so its margin is C0A less C0, zero by design, and it is not listed. The kit models the MIM mismatch as 0.47 % over the square root of the area in square micrometres, so C11 (316 um²) has 0.026 % and C6 (15.8 um²) 0.12 %.

The table below gives the range of the 8 samples at each corner (schematic, started on commit 99450b6; the comparator's and reset block's inner wire estimates were removed from their schematics during the run, which does not touch the arrays).

| Figure                 | typical               | slow_cold             | fast_hot              |
|------------------------|-----------------------|-----------------------|-----------------------|
| w11                    | -1398.5 to -1397.8 mV | -1392.9 to -1392.2 mV | -1403.8 to -1403.1 mV |
| w6                     | -74.11 to -74.00 mV   | -76.43 to -76.33 mV   | -71.76 to -71.65 mV   |
| w0                     | -2.177 to -2.173 mV   | -2.299 to -2.295 mV   | -2.056 to -2.052 mV   |
| eta (P side)           | 0.9831                | 0.9849                | 0.9809                |
| bridge scale           | 0.998 to 0.999        | 1.023 to 1.024        | 0.973 to 0.974        |
| smallest margin, bit 1 | 0.137 to 0.141 LSB    | 0.160 to 0.164 LSB    | 0.115 to 0.119 LSB    |
| settling at the strobe | 0.0011 LSB at most    | 0.0004 LSB at most    | 0.0009 LSB at most    |

Every margin stays positive in every sample, the smallest being bit 1's at fast_hot. The bridge scale stays within -10 % and +20 % of 1/34, and the sigma of w11 is 0.24 mV (0.08 LSB) at every corner, so the mismatch of these capacitor sizes is far inside the redundancy. The spread between corners is far larger than that between samples (w6 is 6.5 % apart from slow_cold to fast_hot), and the model's LMS has to learn both.

## 4. In the model

The model bench simulates the array parameter deck, the offset search and cmpnoise at each of 8 samples a corner, with the core extracted, and its LMS learns the weights of each sample from the nominal radix-1.8 weights. A seed gives different draws in different decks, so these samples are not those of sections 2 and 3. The table below gives the range over the 8 samples (CI run of 713a487).

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Comparator trip point | -12.23 to 10.82 mV | -12.44 to 10.44 mV | -11.97 to 11.28 mV |
| Comparator noise estimate | 0.255 to 0.280 mV | 0.206 to 0.231 mV | 0.311 to 0.331 mV |
| Smallest redundancy margin | 0.137 to 0.140 LSB | 0.160 to 0.163 LSB | 0.115 to 0.118 LSB |
| SNDR with the nominal weights | 63.00 to 63.62 dB | 51.81 to 52.46 dB | 52.34 to 53.05 dB |
| SNDR after the LMS on a sine | 63.88 to 64.14 dB | 63.66 to 63.92 dB | 63.80 to 63.98 dB |
| SNDR after the LMS on band-limited noise | 63.80 to 64.07 dB | 63.68 to 63.90 dB | 63.68 to 64.03 dB |
| SFDR after the LMS on a sine | 86.18 to 88.28 dB | 84.73 to 88.06 dB | 87.12 to 88.85 dB |
| Offset after calibration | -3.93 to 3.58 LSB | -3.87 to 3.66 LSB | -4.07 to 3.56 LSB |

The offset after calibration follows the comparator's trip point, 0.32 LSB a mV, since the LMS works on a difference in which the offset cancels. The SNDR with the nominal weights shows what the LMS has to learn, which at slow_cold and fast_hot is mostly the bridge scale (1.025 and 0.976 of nominal).

