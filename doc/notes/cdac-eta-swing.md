# Eta differed between the two sides

## What failed
The first array simulation at fast_hot (schematic, scratch stand-ins for the
neighbouring blocks) gave eta_p = 0.9796 and eta_n = 0.9841, and at slow_cold
with the real neighbours the P top node reached -0.27 V during the eta swing.

## Cause
The settling run resets both tops to VCM under a code 236.7 units below the
sampling code, which stands in for a sampled input of -0.51 V. The eta swing
ran on that charge, so the P top started 0.26 V low and its all-ones level lay
below 0 V, where the off switches on the top node conduct. Charge lost on one
side changed only that side's swing.

## Fix
A second reset under the sampling code centres both tops on VCM before the
bit steps and the eta swing, and eta is the mean of a falling and a rising
swing of 40 ns each. At every corner eta_p and eta_n now agree within 0.0001.
