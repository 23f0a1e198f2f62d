# Integration time of the noise estimate at -40 C

## 1. Failure

In the crossed-corner run of the cmpnoise bench (`make crossed`, extracted comparator), typical at -40 C gave an integration time of 30.5 ns and a noise estimate of 0.140 mV, half that of every other corner. The strobe lasts 31 ns, so the figure was not an integration time at all.

## 2. Cause

The bench ended the integration when the regeneration nodes' common mode fell by the latch PMOS threshold, or to VDDA/2 where that threshold was larger. After a decision one node sits at VDDA and the other near ground, so the common mode settles at VDDA/2 plus a few mV. At tt, 1.8 V and -40 C the PMOS threshold is 0.93 V, the level was VDDA/2, and the common mode never crossed it. The measure found the kick of the falling strobe edge instead.

## 3. Fix

The integration now ends when the falling regeneration node drops by the PMOS threshold, which turns on the PMOS of the other side. That level is reached in every decision. T_int moved from 2.27 to 2.18 ns at slow_cold and from 0.89 to 0.83 ns at typical, and reads 1.11 ns at typical at -40 C, where the estimate is now 0.227 mV. The bench stops with no figure if T_int falls outside the strobe's half clock.
