# Bootstrap BOTTOM dip below ground

## 1. Failure

At fast_hot the bottom plate of the boost capacitor (BOTTOM) fell to -0.17 V when SAMPLE fell with VIN at 0 V (benches/bootstrap.sp, schematic, 0.1 ns step). With the edges resolved at a 20 ps step the same run reads -0.195 V at fast_hot, -0.251 V at typical and -0.262 V at slow_cold. A second, shallower dip of -0.10 V to -0.12 V followed every turn-on, and that one set the largest device voltage at fast_hot: XMCL saw 2.11 V from RELEASE, still at VDDA plus its overshoot, to BOTTOM.

## 2. Cause

At turn-off the cascode XMOFC discharges GATE into KICK while XMTOP is still on, because XMPG2 holds PGATE on BOTTOM until GATE itself has fallen. The discharge current therefore also empties the boost capacitor through XMTOP, about 0.6 mA at its peak. XMBIN, whose gate is GATE, can no longer supply that current to BOTTOM once GATE is within about 1 V of VIN, and XMCL only turns on after KICK has fallen. In between, BOTTOM follows the top plate down, below ground when VIN is near 0 V.

At turn-on the same charge moves the other way. XMPG1 turns XMTOP on while KICK is still rising, so the boost capacitor feeds GATE and, through XMOFC, KICK as well, until KICK passes VDDA minus a threshold. RELEASE falls during that time, and BOTTOM is again held only by XMBIN.

## 3. Fix

XMPGU (1 µm) now overcomes a long XMPG2 (0.42/0.5 µm), so PGATE rises to VBOOST as soon as ON falls. At low VIN, where BOOST is below VDDA plus a threshold, this cuts XMTOP before the discharge starts. KICK is driven from ON through a new inverter (ONB), which delays the discharge until PGATE has risen. At high VIN XMTOP stays on as before and BOTTOM stays well above ground. XMPGP is sourced from VBOOST instead of BOOST, so PGATE never rises above VDDA while ON is low. XMBIN and XMCL are 2 µm wide, which holds BOTTOM during the turn-on charge, and XMNR is a short device again, which removes the 0.07 V undershoot that its long channel coupled from KICK into RELEASE.

The table below compares the netlist before and after the change in benches/bootstrap.sp (schematic, 20 ps step). The dip is the lowest BOTTOM after ENA rises, from the turn-off at VIN = 0 V before the change and from the first turn-on at VIN = 0 V after it.

| Corner | `bottom_dip_v` before | after | `vmax_dev_v` before | after | `vmax_buffer_v` | `vmax_settled_v` after | `aperture_ps` before | after |
|---|---|---|---|---|---|---|---|---|
| fast_hot | 0.195 V | 0.062 V | 2.141 V | 2.058 V | 2.027 V | 1.98002 V | 65 | 48 |
| typical | 0.251 V | 0.055 V | 1.971 V | 2.025 V | 1.894 V | 1.80001 V | 66 | 47 |
| slow_cold | 0.262 V | 0.065 V | 2.092 V | 2.123 V | 1.863 V | 1.62003 V | 58 | 48 |

The turn-off dip at VIN = 0 V is now 0.016 V at fast_hot and 0.015 V at typical (same stimulus, 50 ps step). Ron at slow_cold is 251 Ω, droop at fast_hot 0.069 LSB and the off current at fast_hot 0.06 nA, all as before.

## 4. Open

The largest device voltage during edges still exceeds the kit buffer's own at every corner. At typical and slow_cold it is the drain-source voltage of XMOFC when SAMPLE falls at VIN = 1.6 V. The cascode can only conduct once KICK is below VDDA minus its threshold, while GATE still holds VIN plus the boost, so its Vds starts near VIN - 0.1 VDDA + Vt, about 2.0 V at both corners, whatever the sizes. At fast_hot the excess is 31 mV, from the boost node at the first turn-on after ENA and from the overshoot of ONB.

At fast_hot the settled figure is 20 µV above 1.98 V. VDDA itself is 1.98 V there, and leakage from the boosted nodes through XMCH lifts VBOOST that far above it.

On the extracted bootstrap (the same bench, in the channel's configuration) the largest device voltage during edges is 2.071 V at fast_hot, 1.915 V at typical and 2.036 V at slow_cold, against 2.026 V, 1.889 V and 1.820 V for the buffer. The settled figure is 1.98002 V, 1.80002 V and 1.62013 V.
