# Minimum bottom-plate drivers missed the settling budget

## What failed
With every bottom-plate inverter at the minimum width (0.42 um NMOS and PMOS),
the array simulation at slow_cold (schematic, scratch stand-ins for the
neighbouring blocks) left 41.4 LSB of DAC error at the second strobe of the
direct conversion, the step in which bit 11 leaves and bit 10 enters. With the
bit 11 PMOS at 0.84 um the error there was still 2.9 LSB, against 0.1 LSB.

## Cause
A rising bottom plate is pulled up by the PMOS, which in triode at slow_cold
has 5.0 kOhm um against 0.87 kOhm um for the NMOS (operating-point sweep at
Vds = 50 mV, gate at 0 V or 1.62 V). The 642.6 fF capacitor of bit 11, less its
share of the top node, is about 0.36 pF on its driver, so a 0.42 um PMOS gives
a time constant near 4 ns and the 18 ns window holds only about four of them.

## Fix
The PMOS grows with the capacitor only where it must: 1.5 um for C11 and C5,
0.9 um for C10 and C4, 0.55 um for C9 and C3. Every other device stays at
0.42 um. The array simulation at slow_cold with the real bootstrap, reset and
comparator blocks then gives a worst strobe error of 0.011 LSB.

These drivers were later replaced by the balanced ones of the note on the
transition glitch, which settle to 0.0005 LSB at slow_cold (schematic).
