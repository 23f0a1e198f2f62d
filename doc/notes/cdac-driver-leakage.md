# Short lvt driver PMOS broke the power-down current

## What failed
With every driver PMOS an lvt device at 0.35 um (C11 at 2.7 um wide), the
powerdown bench at fast_hot (schematic) read 4.07 uA against the 2 uA of
power_down_current. VDDA drew 0.21 uA as before and VREFP drew 3.85 uA.

## Cause
In power-down the controller holds the sampling code, so on the P side the
plates of C11, C7 and C5, and on the N side every other plate, sit at VREFN
with their driver PMOS off at Vgs = 0 and 1.6 V across it. An operating
point at fast_hot gave these off currents for a 1 um wide PMOS with 1.6 V
across it.

| Device                | Length  | Off current |
|-----------------------|---------|-------------|
| pfet_01v8_lvt         | 0.35 um | 351 nA      |
| pfet_01v8_lvt         | 0.5 um  | 57 nA       |
| pfet_01v8_lvt         | 1 um    | 5.2 nA      |
| pfet_01v8             | 0.15 um | 25 nA       |

About 13 um of short lvt PMOS was off, which accounts for the 3.85 uA.

## Fix
Every driver PMOS is 1 um long and about 2.9 times as wide as at 0.35 um, so
each plate still rises in about the same time at slow_cold. Some 35 um of
lvt PMOS is then off in power-down, and the powerdown bench at fast_hot
(schematic) reads 0.286 uA, of which 0.08 uA is on VREFP. The wider gates need wider
predrivers, sized by gate area, except that of C11, which is kept small so
that its kit inverter still turns it with the other bits. The balance of the
first reverse step was then set again (note on the first reverse step).
