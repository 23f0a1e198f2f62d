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

With the 1 um driver PMOS of the note on driver leakage, the result for C11
is an NMOS of 1.05/0.15 um, an lvt PMOS of 7.8/1 um and a predriver of
3.4/1.7 um whose NMOS is lvt. A larger predriver loads the kit inverter, whose
hvt PMOS is slow at ss and -40 C, so C11's PMOS turned on late there and the
top fell to -0.316 V at the first reverse step of -1.6 V (arrays bench,
slow_cold, schematic, NMOS of 1.05 um and a regular predriver of 3.2/1.6 um).
The lvt predriver NMOS turns G11 down earlier from the same slow edge and
leaves the other edge alone. With the top held, C11 falls faster than it
rises, by design (driver bench).

## Figures after the fix
The arrays bench gave the figures below on the schematic (sampled levels of
-1.6, -1.45, +1.45 and +1.6 V, each through a direct conversion, the restore,
a reverse conversion and a second restore). The window runs from -0.3 V to
top_window_high_v, and the drift is the worst of the four levels.

| Figure | typical | slow_cold | fast_hot | fast_hot_low | slow_hot_low | fast_cold_high | typical_cold | typical_hot | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|---|---|---|---|---|
| topp_min_v | -0.125 | -0.275 | -0.124 | -0.117 | -0.118 | -0.131 | -0.152 | -0.125 | -0.276 | -0.135 |
| topp_max_v | 1.811 | 1.769 | 1.813 | 1.816 | 1.866 | 1.795 | 1.781 | 1.820 | 1.767 | 1.818 |
| topn_min_v | -0.121 | -0.172 | -0.128 | -0.122 | -0.117 | -0.121 | -0.116 | -0.124 | -0.182 | -0.129 |
| topn_max_v | 1.874 | 1.755 | 1.945 | 1.857 | 1.820 | 1.923 | 1.830 | 1.930 | 1.744 | 1.958 |
| lsbp_min_v | -0.134 | -0.130 | -0.151 | -0.127 | -0.128 | -0.133 | -0.125 | -0.157 | -0.115 | -0.157 |
| lsbp_max_v | 1.612 | 1.593 | 1.624 | 1.625 | 1.620 | 1.603 | 1.602 | 1.619 | 1.605 | 1.612 |
| lsbn_min_v | 0.032 | 0.045 | 0.015 | 0.030 | 0.041 | 0.031 | 0.039 | 0.029 | 0.042 | 0.027 |
| lsbn_max_v | 1.860 | 1.817 | 1.875 | 1.873 | 1.868 | 1.846 | 1.836 | 1.874 | 1.818 | 1.882 |
| top_window_high_v | 1.980 | 1.920 | 1.980 | 1.920 | 1.920 | 1.980 | 1.980 | 1.980 | 1.920 | 1.980 |
| top_window_margin_v | 0.106 | 0.025 | 0.035 | 0.063 | 0.054 | 0.057 | 0.148 | 0.050 | 0.024 | 0.022 |
| hold_drift_lsb | 0.0011 | 0.0010 | 0.0085 | 0.0098 | 0.0043 | 0.0006 | 0.0006 | 0.0062 | 0.0018 | 0.0051 |
| settle_err_lsb | 0.0004 | 0.0006 | 0.0014 | 0.0006 | 0.0006 | 0.0009 | 0.0011 | 0.0003 | 0.0004 | 0.0005 |

The driver bench gave a fall to rise ratio of C11 of 0.89 at ss and -40 C
(0.91 with the kit inverter at 1.98 V), 0.97 at ff and 85 C, and 0.99 at ff,
-40 C and 1.98 V. The powerdown bench at fast_hot read 0.286 uA.
