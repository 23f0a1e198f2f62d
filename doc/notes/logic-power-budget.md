# The controller is above its 25 uW budget

## What failed
The routed `sar_ctrl` draws 37.15 uW at 16 MHz in normal mode and 54.95 uW
in calibration mode (flow bench, commit 12def70), against the plan's budget
of 25 uW in normal mode. The first cut drew 79.3 uW.

## Cause
Clock gating took the flip-flops off the free clock wherever a group holds
through most of a frame, but what is left costs more than the budget allows.
The table below splits the normal-mode figure of that run by instance, from
the same extraction and activity.

| Part | Power |
|---|---|
| decoding, DAC code logic and repair buffers | 14.21 uW |
| free-running flip-flops (counter, EN synchroniser) | 6.16 uW |
| DAC flip-flops, two gated groups | 5.46 uW |
| clock tree of CLK, three buffers with their nets | 4.43 uW |
| five clock gates with the nets they drive | 4.38 uW |
| frame control and sampling flip-flops, gated | 1.74 uW |
| word flip-flops, gated | 0.76 uW |
| dither flip-flops, gated | 0 uW |

Every CLK edge reaches seven flip-flops, five gates and the CMPCLK gate, and
the counter's fast bits feed the frame decoding. The free flip-flops, the
CLK tree and the gates alone draw 15.0 uW.

## Fix
Not yet found. The steps that were tried and kept are clock gates on the
word, the dither registers, the DAC in two groups and the frame control, a
clock tree on CLK alone, no port buffers, a denser placement, and finding
the bit under test from the DAC code instead of decoding the counter. Those
tried and dropped are described in the notes on the counter gate, the Gray
counter and the upper counter bits. The EN synchroniser must stay on the
free clock (see the comment in the RTL), so the free clock keeps at least
the counter and the synchroniser.

The restores in two steps and the return to the sampling code in two steps
(see the note on the dither and the held nodes' window) added two events to
the DAC groups' enables. The next flow run drew 40.98 uW in normal mode and
61.08 uW in calibration mode, with a setup slack of 0.06 ns at the slow
corner (flow bench, commit 28ba53c). The item stays in `signoff/pending`.
