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
so it was left on Sparse. The CI time with the fourth corner is recorded in
the README.
