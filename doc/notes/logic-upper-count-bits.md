# Counter bits 4 and 3 behind the frame control gate saved nothing

## What failed
Bits 4 and 3 of the frame counter change only when bits 2 to 0 are all
high, so they were moved from the free clock into the frame control group,
whose gate then also opened at that count. The routed power rose from 37.42
to 39.05 uW in normal mode (flow runs of commit 49b3a6d and of that change).

## Cause
The control gate then opened in one more clock of every normal frame for
its eight flip-flops, and the wider enable added logic on the counter's
fast bits. The two free flip-flops saved about as much as that cost, and
the rest is the spread between placements.

Bit 4 alone was later moved into the dither group, whose gate then also
opened at count 15 of a calibration frame. Normal mode went from 37.15 to
38.15 uW (flow runs of commit 12def70 and of that change), for the same
reasons.

## Fix
Neither change was kept. The counter runs on the free clock.
