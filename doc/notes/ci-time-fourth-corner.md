# Room in CI for the fourth corner

## What failed
The last CI run before the fourth corner took 30 min 51 s on 8 cores in a
clean clone: 20.8 minutes of rows, with the whole-channel sine transient as
the long pole, then 9.3 minutes of planted faults. The fourth locked corner
adds calpair, dc, wakeup and cmpnoise at fast_hot_low, and the predrivers add
devices to every channel transient, so the 30 minutes could not hold.

## Cause
The sine record was one transient of 66.45 us on one thread, 631 to 860 s of
CPU, and every other row had finished long before it. Its matrix was solved
with Sparse 1.3, ngspice's default here.

## Fix
Two changes that leave every tolerance and every sampling instant as they
were.

- The channel decks solve with KLU. On the sine bench at typical (commit
  0103b98, core extracted, hand-run side by side on a loaded machine) the
  transient took 739.6 s of CPU with KLU against 917.3 s with Sparse. The
  currents agreed within 0.02 % and 2 of the 64 words differed, each by the
  flip of a low decision (60.20 and 60.04 dB), which is the known time-step
  sensitivity of the drawn comparator.
- The sine record is simulated as four pieces of 16 points, side by side.
  Each piece wakes the channel from EN and drops its first two words, and its
  source starts 16, 32 or 48 samples on, so the pieces' sampling instants are
  those of one 64-point record (`tests/test_measure.py`). The first piece's
  words were the same as the whole record's, and the other three pieces
  differed in 2 to 4 words each by low decisions. The bench at typical took
  5 min 10 s of wall time against about 15 minutes, at 59.30 dB and
  1123.5 s of CPU in all (longest piece 283.2 s) on a machine loaded with
  seven other simulations.

The powerdown transient takes about 1 minute at fast_hot with either solver,
so it was left on Sparse.

## Result
Two clean-clone runs of `.ci/run` were made with the fourth corner, the
predrivers and the sampling transient in every model run, on an otherwise
idle machine.

| Commit | Result | Rows | Faults | Whole run |
|---|---|---|---|---|
| 2b8e0e8 | failed: calpair at fast_hot ran past its 10 minutes | 27.4 min | 10.3 min | 38 min 8 s |
| d7680cb | SIGNOFF PASS on all four configurations | 24.0 min | 8.9 min | 33 min 25 s |
| 96cc23c | SIGNOFF PASS on all four configurations, documents changed only | 23.2 min | 8.7 min | 32 min 20 s |

The first run showed where the time goes. sign-off starts the benches in the
order of the rows, so the sine, calpair and dc transients ran first, eight at
a time, each with its four block simulations beside it, at a load of 20 to
30. The flow came last and ran 4.8 minutes on two threads while most cores
were idle, and calpair at fast_hot outran its 10 minutes. The faults ran side
by side, but the model fault reran the sndr row's 24 model benches two at a
time, about 50 s each, bounded by the longest of their four block
simulations.

The second run took three further steps: cmpnoise ends its transient with
the strobe's half clock instead of 36 ns later (the same integration time and
noise figure at all four corners), the channel benches get 20 minutes, and
the flow runs on four threads (3.9 minutes, the same slack and power). Every
row kept its figure.

The 30 minutes are still missed by 3 min 25 s, and `signoff/pending` lists
it. The rows are bound by their CPU, about 165 CPU-minutes at that load, and
the fault phase by the longest block simulation of a model run. Measured alone
on an idle machine the four block simulations of one model run took 36 s (the
array parameter deck), 44 s (cmpnoise, of which 29 s remain for its transient
once it ends at the strobe's half clock), 28 s (the sampling transient) and
16 s (the offset search), all of CPU. The next step is to split the array parameter deck
into two halves and to run cmpnoise's transient apart from its .noise, so
that a model run is bound by about 25 s and the fault phase falls by about
3 minutes.

## Later runs
The clean-clone run of de33f9a, with the dither of calibration mode and the
gated controller, took 17 min 40 s (1060 s) on 8 cores, and its sine record's
four transients took 568 s of CPU in all, the longest piece 144 s, against
1218 s and 311 s in the run of d7680cb. The channel's figures were the same to
the last digit (59.596 dB, 2.475 uA), so the machine itself ran faster this
time. Both pending rows on CI time and the sine transient's CPU were closed on
that run and the confirming run of the final commit.
