# A clock gate on the counter's upper bits cost more than it saved

## What failed
The four upper bits of the frame counter change only when the count is
odd, so they were put behind a gate of their own that opened every other
clock. The routed power did not fall. The gate drew 0.94 uW, the clock-tree
step gave its four flip-flops a tree of three buffers (1.3 uW), and the
four flip-flops still drew 2.5 uW.

## Cause
A dlclkp_1 takes about 0.4 uW from its CLK pin at 16 MHz whether it opens
or not, and every gated net gets its own small tree. A gate pays only for a
group of flip-flops that is enabled in a small part of the frame.

## Fix
The counter runs on the free clock again. The gates left are those of
groups enabled in at most about half the clocks of a normal frame.
