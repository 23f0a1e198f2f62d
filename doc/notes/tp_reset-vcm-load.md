# VCM short of 0.75 V with the real arrays

## What failed
With the drawn-to-size arrays in the channel, the wakeup bench at slow_cold
gave VCM = 0.723 V at the end of the first sampling after EN (schematic),
against 0.8 +/- 0.05 V. The start-up string had been sized in the vcmstart
bench with array stand-ins of 0.6 pF on each LSB node.

## Cause
The split array's LSB node is 1.49 pF, since the LSB section repeats the MSB
capacitors to give its 1/34 scale through CB, and ties about 3 pF to VCM
through HOLDLSB. In power-down RSTTOP also ties both top nodes (1.47 pF each)
to VCM, and the controller held RSTTOP high for the first clock after ENA, so
the string charged about 6 pF through 22 kOhm during the precharge clock.

## Fix
- `sar_ctrl` drives RSTTOP as its registered reset or not ENA, so the top
  nodes are let go as soon as ENA rises and the string charges only the LSB
  nodes before the first sampling (wakeup at slow_cold: 0.747 V).
- The string legs are 34 kOhm (17 kOhm at VCM): 0.773 V at slow_cold,
  0.788 V at typical and 0.797 V at fast_hot in the wakeup bench.

## Cost
The start-up charge from VREFP is now 5.9 to 6.5 pC per wake-up (vcmstart
bench with 1.49 pF LSB stand-ins), above the plan's 5 pC budget. Half of it
is the 0.8 V on the two LSB nodes, which no string can avoid.
