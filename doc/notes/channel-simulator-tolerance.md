# Channel transient too slow at reltol 1e-4

## What failed
The first whole-channel wake-up transient (6.5 us) took about six minutes of
CPU with the corner header at reltol 1e-4, which put the 66.5 us sine record
near an hour against its 15-minute budget (design review R9).

## Cause
At reltol 1e-4 ngspice took about 4,960 accepted and 1,580 rejected
timepoints for 24 clocks of the channel (2,081 equations, about five Newton
iterations each). Two thirds of the MOSFETs were kit buffers.

## Fix
The channel benches run at ngspice's default reltol of 1e-3, and the DAC bits
are driven by sky130_fd_sc_hd__buf_1 in place of buf_2. Together these halve
the timepoints and cut the devices by 52. The dc bench at typical gave exactly
the same twelve-bit words for all ten conversions at reltol 1e-3 and 1e-4
(run by hand from the same netlist, 390 s of CPU at 1e-4). The array block
simulation keeps its own reltol of 1e-5, since it judges differences of a few
hundred microvolts.
