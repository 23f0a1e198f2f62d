# Drivers matched at 63 % still threw the top node at the first reverse step

## What failed
The bottom-plate drivers were moved onto the reference rails, each with a
predriver on VREFP and VREFN and an lvt driver PMOS. They were first sized so
that every capacitor reached 63 % of its swing in the same time with the top
node held (C11 NMOS 0.8/0.15 um, PMOS 2.6/0.35 um, fall to rise 1.03 to 1.17
over the corners in the driver bench). The array simulation at typical
(schematic, levels sampled through the bootstraps) then took TOPN from 1.6 V
to 2.096 V at the first reverse step of the −1.6 V level, 0.12 V above the
window of 1.98 V. The held input still drifted only 0.005 LSB.

A second cut with the C11 NMOS at 1.3 um turned the error round: TOPN fell to
−0.355 V at the first reverse step of the +1.6 V level (typical, same bench),
and TOPP to −0.261 V at the restore after the reverse conversion of −1.6 V.

## Cause
At the first reverse step C11 moves one way and 723 units the other. A small
deck of one array with its top at 1.6 V or 0 V and every plate moving as in
that step showed the gates of all drivers turning within 0.1 ns of each other,
so the predrivers were not the cause. The top node carries only about 30 fF of
its own, so in the first nanosecond it moves until the current that C11's
driver draws through its capacitor equals the sum drawn the other way. The
lvt PMOS of the rising plates start at full gate drive and in saturation,
while the 63 % time mostly reflects the triode part of the edge. With the
0.8 um NMOS, C11's plate was carried up to 1.84 V with the top before its
NMOS could pull it down.

A C11 driver that is too strong moves the top the other way in the same
step, and also drags the plates that stay put, whose drivers then pull the
top past its final value at a restore.

## Fix
C11 and C5 are sized on the early current per fF of the plates moving the
other way, not on the 63 % time. A small deck of one array was run in both
directions (C11 falling and rising) with the top starting at 1.6 V and at 0 V
at every locked and crossed corner, and the top's excursion beyond its final
value was kept inside the window's room. The excursion moves with the corner
because C11's short NMOS and the long lvt PMOS of the other plates have
different temperature coefficients, and because VDDD sets how fast each kit
inverter turns its predriver: C11 falls late when hot and at 1.98 V, and
early when cold. The knobs were C11's NMOS width, C11's predriver and the
predrivers of C10, C9 and C8, and the room left is a few tens of mV at ss
and -40 C and at the 1.98 V fast corners.

With the 1 um driver PMOS of the note on driver leakage, the result is an
NMOS of 1.05/0.15 um, an lvt PMOS of 7.8/1 um and a predriver of 3.2/1.6 um
for C11. With the top held, C11 now falls faster than it rises (fall to rise
0.88 at slow_cold in the array's own driver runs), by design.
