# Bootstrap sampling instant

## 1. Failure

The sampling instant is the delay from SAMPLE falling through VDDA/2 at the block's pin to the switch gate-source voltage falling through 0.3 V. Over VIN = 0.1 to 1.5 V it spread by 341 ps at fast_hot and 496 ps at typical (benches/bootstrap.sp with `aperture_ps`, schematic, first cut). The delay itself was 2.2 to 2.6 ns. At the peak input slope of 2.2 V/µs, 300 ps of spread gives about 0.6 mV of error, which fits the third harmonic of the channel sine run.

## 2. Cause

At turn-off XMPGU lifts PGATE only to VDDA while XMPG2 still holds it on BOTTOM, so XMTOP stays on when VIN is high. GATE must then discharge the 295 fF boost capacitor as well, through a cascode whose source KICK had a 1 µm-long pull-down. The discharge grew slower as VIN rose.

## 3. Fix

XMPGP, a 2 µm PMOS from BOOST to PGATE with its gate on GATE, lifts PGATE to BOOST once GATE has fallen a threshold below it, so XMTOP turns off early at any input. The KICK pull-down is a short 0.84 µm device, and the cascode XMOFC is 8 µm wide to carry its current with KICK near VDDA minus a low threshold.

From the schematic, `aperture_ps` is now 73 ps at fast_hot, 75 ps at typical and 62 ps at slow_cold, with a delay of 0.30 to 0.38 ns at typical. The extra gate load raised Ron at slow_cold from 217 Ω to 250 Ω.

## 4. Open

The spread is still above 50 ps at typical. The delay falls steadily with the input, from 378 ps at VIN = 0.1 V to 303 ps at 1.5 V (typical), and the cause of that slope has not been analysed. A faster discharge path needs its own stress check, because the cascode Vds is 1.95 V at slow_cold.
