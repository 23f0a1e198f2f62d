# CPU of the sampling-network transient

## 1. Failure

The first sampling-network transient held 64 samples of a 489 kHz sine (nine cycles over 64 packed samples of 287.5 ns) at a relative tolerance of 1e-5 and a 2 ns step limit. It took 383 s of CPU at typical with the core extracted, against a budget of 30 s, which it must keep so that the model bench ends with its cmpnoise run.

## 2. Cause

The quiet hold between samples costs little. Nearly all the time goes to the six control edges of every sample (RSTTOP, HOLDLSB and SAMPLE through their kit cells, and the bootstraps' own turn-on and turn-off). Each edge takes about 35 accepted steps of about four Newton iterations, and each iteration loads about 250 transistors in about 2 ms. The cost therefore follows the number of samples and the tolerance, and hardly the record's length.

## 3. Fix

The transient holds 16 samples, three cycles over 16 packed samples of 382.7 ns (489.9 kHz), which still puts every sample on a phase of its own and keeps the input's real slope at each instant. It runs at a tolerance of 1e-4 with bypass, KLU and a 10 ns step limit, and the static DAC inputs of each side share one kit inverter per level. The table below compares the settings at typical with the core extracted. The 1e-6 row differs from the bench only in its settings, and the 1e-5 row also ran one sample ahead of the record and a kit inverter for every DAC input.

| Samples | Settings | Gain | HD2 | HD3 | CPU |
|---|---|---|---|---|---|
| 64 | reltol 1e-5, 2 ns | 0.998804 | −114.6 dBc | −96.1 dBc | 383 s |
| 16 | reltol 1e-6, 2 ns | 0.998804 | −115.2 dBc | −96.7 dBc | 179 s |
| 16 | reltol 1e-5, 2 ns | 0.998804 | −113.3 dBc | −95.9 dBc | 132 s |
| 16 | reltol 1e-4, bypass, 10 ns | 0.998794 | −114.9 dBc | −99.5 dBc | 25 to 41 s |
| 16 | as above, KLU | 0.998794 | −114.9 dBc | −99.5 dBc | 0.83 of the above |

Every harmonic of the bench's settings lies within 6 µV (−108 dBc) of the run at 1e-6, and the gain within 10 ppm, so the bench resolves harmonics to about −100 dBc. At slow_hot_low the bench gives −100.0 dBc of HD3 where a run at 1e-5 and 2 ns gives −102.7 dBc. The default tolerance of 1e-3 moved single held values by 140 µV and is not usable. KLU gave the same held values to every printed digit at typical. The CPU depends on the machine's load. With KLU the bench took 27 to 31 s at the four locked corners while other simulations kept three to four of the eight cores busy, and 32 to 36 s inside the model bench, where the array parameter deck beside it took 48 s (20 s in the CI run of 713a487). In the model bench the sampling transient ended before the array parameter deck and cmpnoise at both corners that were run (typical and fast_hot_low).
