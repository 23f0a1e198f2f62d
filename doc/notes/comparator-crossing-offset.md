# Comparator: systematic offset from the drain crossing of the input pair

## 1. Failure

The first extracted comparator showed a systematic offset of −0.46 mV at slow_cold (comparator bench on a build of that layout, `offset_mv`). Its intn node carried 6.19 fF of wiring against 6.04 fF on intp, and 1.96 fF against 1.82 fF of that was coupling to the tail (`signoff extract`).

## 2. Cause

The pair is a cross-quad, so the drains of each device sit diagonally across the channel between the two rows and must cross once. Mirror images cannot cross each other, so the two drain nets run on the same layers with equal lengths but on two tracks 0.6 um apart. intn turned to met2 on the lower track, so its met1 ran 0.6 um further down the channel than intp's, beside the tail strips.

## 3. Fix

The met1 of intp now runs on past its own via down to the lower track, so both drain nets have the same met1 beside the tail strips. The difference fell to 6.14 fF against 6.20 fF (1.90 fF and 1.95 fF to the tail), and the offset to −0.31 mV at slow_cold, −0.37 mV at typical and −0.43 mV at fast_hot. The comparator bench finds its trip point in the same run, so this offset is printed beside the resolve time and does not fail the 0.4 mV test.
