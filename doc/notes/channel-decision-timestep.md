# Decisions flipped by the channel transient's time step

## What failed
The whole-channel sine record at typical gave 63.96 dB with every block on
its schematic and 60.2 dB with the drawn core extracted. The residual of the
64-point record after a sine fit was 0.30 LSB rms extracted against 0.20 LSB
on the schematic. The tail precharge device tried earlier made it worse.

## Cause
The error is numerical. Short transients of the sine stimulus (22
conversions, 23.25 us, schematic cells with only the comparator swapped for
its extraction, hand-run decks of commit e9ffe1e) were compared at the
bench's settings (trapezoidal, default reltol, `.option xtrtol=7`) and at a
reference (gear, reltol 1e-4, trtol 1).

| Run | Comparator | Settings | Residual | Wrong decisions | Words unlike the reference | CPU |
|---|---|---|---|---|---|---|
| 1 | schematic | bench | 0.159 LSB | 7 | | 187 s |
| 2 | extracted | bench | 0.324 LSB | 14 | 9 of 21 | 215 s |
| 4 | extracted | gear, xtrtol 7 | 0.306 LSB | 8 | 8 of 21 | 270 s |
| 9 | extracted | trapezoidal, trtol 1 | 0.192 LSB | 7 | 6 of 21 | 360 s |
| 10 | extracted | gear, trtol 1 | 0.198 LSB | 6 | 0 of 21 | 418 s |
| 6 | extracted | reference | 0.198 LSB | 6 | reference | 923 s |

A wrong decision is one against the sign of the top-node difference 0.15 ns
before its strobe. At the bench's settings the time step through
regeneration is 0.2 to 0.4 ns. The extracted comparator regenerates more
slowly (1.27 ns against 0.77 ns for 0.4 mV at typical), and is still only
tens of mV apart 0.7 to 0.9 ns after the strobe, where its regeneration
difference changed sign between timepoints in run 2 (+12.8, +61.9, -90.8,
+120 and -224 mV at 0.57, 0.78, 1.06, 1.46 and 1.88 ns) and ended in a wrong
decision on a -0.2 mV residue. In the reference run the same strobes
regenerate smoothly, and every decision follows one threshold for each sample
polarity. The schematic comparator is 77 mV apart by 0.42 ns, so it is far
less exposed.

The residues themselves are exact: the change of the top-node difference
from strobe to strobe matches the array step within 0.04 mV rms. From the
sixth decision on, the floating tail starts every strobe at 0.376 to
0.382 V, so the tail's history is not the cause. A threshold that follows the
sample's polarity by 0.3 to 0.4 mV remains in the reference run, and it is
no larger extracted than on the schematic (0.5 to 0.9 mV).

The whole sine record, core extracted, decoded with the weights that the
model learned at typical, gave 60.18 dB at the bench's settings and 62.48 dB
at the reference settings (52.7 minutes of CPU). The remaining 1.5 dB against
the schematic's 63.96 dB is not explained, since the schematic record was not
run at the reference settings.

## Fix
Not yet made. Gear with trtol 1 (run 10) gave the reference's words at 1.94
times the bench's CPU, which would take the sine transient to about 20
minutes against the plan's 15, and CI past its 30 minutes. The sine bench
keeps its settings, so conversion_typical is judged on a transient that
understates the channel by about 2.3 dB, and the row is still met. The
drawn comparator was not changed, because no parasitic of its layout is
implicated.
