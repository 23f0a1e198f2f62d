# Comparator: noise above target in the first sizing

## 1. Failure

The first sizing (4 um input pair, 4 um tail, 2 um cross-coupled NMOS, no integration capacitors) met the 0.6 mV noise limit but missed the 0.35 mV target. The cmpnoise testbench (schematic) gave 0.40 mV at typical and 0.50 mV at fast_hot, with integration times of 0.41 ns and 0.17 ns.

## 2. Cause

The integration nodes carried only about 10 fF, and the wide tail drew a high current, so the integration was short. The input-referred noise falls with gm/ID times the integration-node capacitance.

## 3. Fix

The input pair was widened to 8 um, the tail narrowed to 1.5 um and the cross-coupled NMOS widened to 3 um. A 2 x 2 um MIM capacitor (about 9 fF) was added on each integration node. The estimate is now 0.27 mV at typical, 0.22 mV at slow_cold and 0.33 mV at fast_hot. Resolve time at slow_cold moved from 1.98 ns to 2.03 ns, and the input capacitance roughly doubled to about 8 fF.
