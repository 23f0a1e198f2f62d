# Hold feedthrough of the drawn bootstrap

## What failed
The plan holds the feedthrough from VIN to TOP of an open sampling switch to
1.5e-4 of the top node, extracted. The drawn bootstrap gives eight to ten
times that. Once the tops are held, the held difference follows the input by the
ratio in the table below.

| Corner | Core extracted, arrays on their schematic | Every block on its schematic |
|---|---|---|
| typical | 1.325e-3 | |
| slow_cold | 1.171e-3 | |
| fast_hot | 1.519e-3 | 1.33e-5 |
| fast_hot_low | 1.519e-3 | |

These come from hand-run decks of the sampling bench's netlist (commit
a40680a, made by `signoff sim signoff/dewsar.toml sampling` at each corner).
Only the first sample was kept, with the array at the sampling code and every
control static after it. Each input side was held at 0.8 +/- 0.75 V (+1.5 V
differential) through sampling and stepped to the other side's level in
500 ns, starting 94 ns after SAMPLE falls. The held difference was read 74 ns
after SAMPLE falls and again 750 ns later, and the same deck with a constant
input gave the droop, which was subtracted (at most 0.012 mV). At fast_hot the
ratio was the same within 0.01 % at reltol 1e-6 as at the bench's 1e-4. The
decks were not kept as a bench.

## Cause
Magic extracts 1.96 fF between TOP and VIN in the drawn bootstrap. With
every block on its schematic the ratio of 1.33e-5 amounts to about 0.02 fF. In the layout the TOP strap
of XMSW runs between its two VIN straps down to the met2 tracks, and the TOP
and VIN tracks lie side by side at 0.5 um pitch. Which of the two carries
most of the capacitance was not measured.

The reverse search ends about 0.9 us after the direct one, so a moving input
adds its change over that time, times the ratio, to the difference of the two
words. On a full-scale sine near 490 kHz that change follows the held level,
and the LMS reads it as capacitor error. A hand-run model trial applied the
ratio to the held level at each decision, from the strobe times of the
calibration frame and of the normal frame, on the parameter files of the 8
samples of the model bench at fast_hot and slow_cold (commit a40680a). The
table below gives the result for the three inputs that it ran. Band-limited
noise was not run.

| Figure | fast_hot | slow_cold |
|---|---|---|
| True weights' SNDR, without the term | 63.56 to 63.94 dB | 63.41 to 63.81 dB |
| True weights' SNDR, with the term | 62.49 to 62.74 dB | 62.61 to 62.86 dB |
| -1 dBFS sine: record minus the true weights' SNDR after 4096 frames | -0.24 to -0.84 dB | -0.25 to -0.78 dB |
| -1 dBFS sine: frames to stay within 0.5 dB | 16384 or none | 14784 to 16384 or none |
| -1 dBFS sine: calibrated SNDR after 16384 frames | 61.40 to 62.18 dB | 62.23 to 62.74 dB |
| -20 dBFS sine and 0 V: frames to stay within 0.5 dB | 896 to 2176 | 1408 to 2944 |

Without the term the same trial settled every input in at most 3008
frames, as the model bench does. The sndr row holds with the term (58 dB),
but the plan's settling of the LMS from a -1 dBFS sine within 4096 frames
does not.

## Fix
None yet. The row stands in `signoff/pending`. The layout must keep TOP away
from VIN, and the bootstrap's configuration must then measure the ratio on
its extraction.
