# Bootstrap gate-cascode stress at turn-off

## 1. Failure

The largest device voltage in benches/bootstrap.sp (`vmax_dev_v`, schematic) was 2.45 V at fast_hot and 2.48 V at typical, above the 1.98 V rule. It was the drain-source voltage of the gate cascode XMOFC when SAMPLE falls with the input at 1.6 V.

## 2. Cause

GATE sits at VIN plus about 0.9 VDDA while the switch is on, 3.4 V at fast_hot. At turn-off KICK fell to ground within a gate delay, long before GATE had discharged, because XMTOP is still on at high input and GATE must discharge the boost capacitor with it. The cascode source can only follow at VDDA minus its threshold while it conducts.

## 3. Fix

XMOFC became a 2 µm nfet_01v8_lvt and the KICK pull-down a 1 µm-long device, so the cascode discharges GATE as a follower and KICK stays near VDDA minus a low threshold. The cascode now peaks at 2.00 V at fast_hot. Ron (217 Ω at slow_cold) and droop (0.07 LSB at fast_hot) were not affected.

## 4. Open

The bench still reads 2.27 V at fast_hot, 2.20 V at slow_cold and 2.11 V at typical. What remains is edge overshoot of 0.1 to 0.3 V beyond the rails on logic and floating nodes, with XMPR1/XMPR2 (RELEASE stack), XMPGU (PGATE against VBOOST) and XMPG1 (ON against BOTTOM) the largest, plus the cascode at its limit. Any overshoot past the rail fails a 1.98 V rule at a 1.98 V supply. Either the edges must be slowed or clamped where the overshoot is made, or the rule must say how long a voltage must last before it counts.
