# Channel transient over its CPU budget

## What failed
The first whole-channel wake-up transient (6.5 us, schematic) took about six minutes of
CPU at reltol 1e-4, and the first sine record (66.5 us, reltol 1e-3, buf_1
drivers) had not finished when signoff stopped it after 25 minutes. The
budget of the sine transient is 15 minutes of CPU (design review R9).

## Cause
The channel has 2,081 equations, and two thirds of its MOSFETs were kit
buffers. At reltol 1e-4 ngspice took 4,960 accepted and 1,580 rejected
timepoints for 24 clocks, about five Newton iterations each. ngspice also cuts
trtol from 7 to 1 whenever XSPICE devices are present (it says "Reducing trtol
to 1 for xspice 'A' devices"), which shortens every step of the analog part.

## Fix
- The channel benches run at ngspice's default reltol of 1e-3. The dc bench
  at typical gave exactly the same twelve-bit words for all ten conversions at
  reltol 1e-3 and 1e-4 (run by hand from one netlist, 390 s of CPU at 1e-4).
- The channel decks set `.option xtrtol=7`, which gives the analog part its
  usual trtol back: 41 % fewer Newton iterations over the same 24 clocks. In
  the same dc comparison two of ten words moved by one unit (0.69 LSB), the
  sign of a residue near a decision threshold.
- The DAC bits are driven by one kit inverter (sky130_fd_sc_hd__inv_1) each in
  place of buf_2, and the clock pin by clkbuf_1, which removes 124 MOSFETs.
- The array block simulation keeps its own reltol of 1e-5, since it judges
  differences of a few hundred microvolts.
