# LMS leaves bit 0 low on an exact array

## What failed
The design review's test for the LMS asks that, on an array with exact
radix-1.8 weights, every learned weight stays within 0.1 unit. In
`tests/test_model.py` the weights of bits 11 to 1 stay within 0.1 unit, but
bit 0 settles 0.11 to 0.13 unit low, whatever the step (2^-6 to 2^-8), and the
learned constant settles near 0.2 unit. A least-squares fit over 100,000
frames, which is where the LMS converges, gives bit 0 at -0.13 to -0.17 unit
for a uniform, a sine and a band-limited noise input, with or without
comparator noise.

## Cause
The direct and reverse residues are not uniform. A sub-binary search keeps
the residue within the sum of the lower weights, so each step that subtracts
its weight folds part of the range onto the lower end. In a direct search
the final residue is crowded towards 0 (mean 0.43 unit), and in a reverse
search, which starts from the other end, towards 1 unit (mean 0.57 unit).
Their difference has a mean of 0.13 unit, which the constant term takes, and
a part that depends on which low bits differ between the two words, which
the LMS takes into the low weights, most of it into bit 0.

## Fix
None. The bias is the solution that the LMS converges to, and it moves each
code towards the middle of its residue range: on the exact array the
calibrated record gives 64.6 dB against 64.5 dB with the exact weights. The
bit-0 part of the test stays in as a listed miss (an expected failure in
`tests/test_model.py`), and `signoff/pending` lists it.
