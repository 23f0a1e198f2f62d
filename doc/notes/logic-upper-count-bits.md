# Counter bits 4 and 3 behind the frame control gate saved nothing

## What failed
Bits 4 and 3 of the frame counter change only when bits 2 to 0 are all
high, so they were moved from the free clock into the frame control group,
whose gate then also opened at that count. The routed power rose from 37.42
to 39.05 uW in normal mode (flow runs of commit 49b3a6d and of that change).

## Cause
The control gate then opened in one more clock of every normal frame for
its eight flip-flops, and the wider enable added logic on the counter's
fast bits, which together cost more than the clock pins of the two free
flip-flops saved. How much of the rise comes from the new placement alone
was not measured.

Bit 4 alone was later moved into the dither group, whose gate then also
opened at count 15 of a calibration frame, which leaves normal mode
untouched. Normal mode still went from 37.15 to 38.15 uW (flow runs of
commit 12def70 and of that change), so the added enable logic and the new
placement outweighed the 0.65 uW of the flip-flop's clock pin.

## Fix
Neither change was kept. The counter runs on the free clock.
