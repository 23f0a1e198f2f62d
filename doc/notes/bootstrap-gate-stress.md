# Bootstrap gate-cascode stress at turn-off

## 1. Failure

The largest device voltage in benches/bootstrap.sp (`vmax_dev_v`, schematic) was 2.45 V at fast_hot and 2.48 V at typical, above the 1.98 V rule. It was the drain-source voltage of the gate cascode XMOFC when SAMPLE falls with the input at 1.6 V.

## 2. Cause

GATE sits at VIN plus about 0.9 VDDA while the switch is on, 3.4 V at fast_hot. At turn-off KICK fell to ground within a gate delay, long before GATE had discharged, because XMTOP is still on at high input and GATE must discharge the boost capacitor with it. The cascode source can only follow at VDDA minus its threshold while it conducts.

## 3. Fix

XMOFC became a 2 µm nfet_01v8_lvt and the KICK pull-down a 1 µm-long device, so the cascode discharges GATE as a follower and KICK stays near VDDA minus a low threshold. The cascode now peaks at 2.00 V at fast_hot. Ron (217 Ω at slow_cold) and droop (0.07 LSB at fast_hot) were not affected.

## 4. Open

The first cut still read 2.27 V at fast_hot, 2.20 V at slow_cold and 2.11 V at typical. Part of that was ringing of the trapezoidal integration, and part was real edge overshoot. The bench now integrates with Gear, the floating nodes of the RELEASE and NAND stacks are gone, and the cascode is 8 µm wide (see the notes on edge overshoot and on the sampling instant). From the schematic, benches/bootstrap.sp now reads the figures in the table below.

| Corner | `vmax_dev_v` | Largest device |
|---|---|---|
| fast_hot | 2.11 V | XMCL, RELEASE against BOTTOM |
| typical | 1.94 V | |
| slow_cold | 1.91 V | |

At fast_hot the supply equals the 1.98 V limit, so any excursion past a rail fails. The remaining cases are BOTTOM dipping to -0.17 V at turn-off and to -0.10 V at turn-on (XMCL, XMPG1, XMPGU, up to 2.11 V), edge overshoot of 0.03 to 0.05 V on RELEASE and ON (XMPR, XMNR, XMNON), and the SAMPLE pin itself, which the kit buffer of the bench drives to 2.015 V. The last one sets a floor of 2.015 V on XMNA2 whatever the block does, unless the pin is filtered by a series poly resistor or the rule allows for the driver.
