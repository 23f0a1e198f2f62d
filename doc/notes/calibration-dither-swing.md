# The dither of calibration mode threw the held nodes out of their window

## What failed
A weak or constant input leaves the LMS blind, so calibration mode samples
every frame against a pseudo-random code. A dither centred on the sampling
code and 0.6 of full scale wide would take a ±1.6 V input about 0.24 V per
side beyond the range, and the first test step would then put a top node
0.2 to 0.25 V outside the window of -0.3 V to the lower of VDDA + 0.3 V and
1.98 V, where the arrays bench had only 37 mV of room at slow_cold. The
controller therefore takes the input's sign with one comparator strobe while
the tops still track, and folds the dither towards the centre by 30 to 365
units. The arrays bench then samples ±1.45 V and ±1.6 V under both ends of
each family and ±0.41 V under the far end of the wrong one (the most a
-1 dBFS sine at 490 kHz moves between the strobe and the sampling edge), each
through a direct search, the restore and a reverse search, core extracted.

Four cuts were run at slow_cold and fast_hot (`signoff sim ... arrays`).

| Cut | LSB nodes | Top nodes | Worst drift |
|---|---|---|---|
| A: whole code sampled, HOLDLSB falling with SAMPLE | -0.71 to 2.49 V | -0.565 to 2.027 V | 4.7 LSB (slow_cold), 12.5 LSB (fast_hot) |
| B: LSB node let go before the code changes | -0.27 to 2.02 V | -0.566 to 2.027 V | 0.20 LSB |
| C: B with bit 5 held high | -0.23 to 1.95 V | -0.412 to 1.953 V | 0.054 LSB |
| D: C with the restores in two steps | -0.23 to 1.95 V | -0.264 to 1.935 V | 0.038 LSB |

## Causes
- Cut A. The LSB node's swing during a conversion is set by the LSB-section
  pattern it was frozen under. The fixed code holds bit 5 high and bits 4 to
  0 low, 45 % of the section, so the node swings about ±0.8 V around VCM. A
  random pattern moved that whole range by up to 0.9 V, and the junctions on
  the node drained the held charge.
- Cut B. A code with bit 5 low moves C5 against C11 at the first step of a
  search. C5's driver is as strong as C11's, and the section moved
  1.4 V in under 1 ns while C11's rising plate was dragged 0.47 V below VREFN
  through the top node. Comparing sampling codes {11, 8} and {11, 8, 5} at
  -1.6 V gave -0.565 V against -0.235 V.
- Cut C. A restore from the direct word to a far dither code moved C11 one
  way and C10 the other. C10's plate lagged, and the top passed its held
  input by about 0.49 V (m1450mv, far code: -0.412 V).

## Fix
- In calibration frames HOLDLSB opens two clocks before SAMPLE falls, while
  the DAC still holds the fixed code. The dither code follows half a clock
  later. It reaches the LSB section only through the bridge while the tops
  still track, so the held level is exactly that of sampling under the code,
  and the LSB node keeps the fixed code's range.
- Bit 5 of the drawn bits is held high. Both families then keep C5 with C11
  at the first step of either search.
- Each restore moves in two steps, one clock apart. The plates that take the
  top away from its held input go first, which for a positive input are the
  bits set in the target code and for a negative one the bits clear in it.
  The top reaches its held input from the centre, and no plate lags against
  the rest. The controller does the same when it returns to the fixed code
  after a reverse search.
- With cut D, the four locked corners are in the datasheet, section 3.4. The
  dither cases now stay inside the window the fixed-code cases already set.
  In a model trial with bit 5 held, every calibration input still reached
  the true weights' SNDR within 0.5 dB in 2432 frames or fewer.

## Solver settings of the calibration bench
The whole-channel calibration bench keeps the sine bench's transient settings
(trapezoidal, xtrtol 7). Its deck was run again by hand at gear with trtol 1
and at the full reference (gear, reltol 1e-4, trtol 1), core extracted, on
commit 0445c9d.

| Settings | TOPP | TOPN | Room | CPU |
|---|---|---|---|---|
| bench | -0.1395 to 1.7855 V | -0.0963 to 1.8053 V | 160.5 mV | 215 s |
| gear, trtol 1 | -0.1370 to 1.7795 V | -0.0972 to 1.7991 V | 163.0 mV | 483 s |
| reference | -0.1362 to 1.7797 V | -0.0956 to 1.7984 V | 163.8 mV | 849 s |

The bench reads the extremes up to 6.9 mV wider than the reference, so its
room errs on the safe side. Every frame's dither shift agreed within 0.7 LSB,
except the first frame at 0 V, whose sign strobe took the other family: an
input on the comparator's trip point may pick either. No frame pointed
outwards under any of the three settings.
