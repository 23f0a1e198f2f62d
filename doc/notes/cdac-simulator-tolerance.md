# Array settling read 0.22 LSB at typical

## What failed
The array simulation run by signoff at typical (schematic) gave a settling error of
0.22 LSB at the first strobe and bit steps up to 1.3 % off in the LSB section
(wterm = -2.134 mV against -2.176 mV), while the same deck with the same
netlist run by hand gave 0.002 LSB.

## Cause
The hand-made header set reltol=1e-4, and the corner header that signoff
writes leaves ngspice at its default of 1e-3. On top nodes that swing by
0.7 V that tolerance lets each floating node wander by several hundred
microvolts, which is as large as the 0.31 mV being judged.

## Fix
The array deck sets reltol=1e-5 itself after the corner header. The signoff
run at typical then gives 0.0002 LSB and bit steps within 0.1 % of the
hand-run values, in 89 s of CPU.
