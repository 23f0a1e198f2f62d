# A Gray-coded frame counter saved nothing

## What failed
The frame counter was run in Gray code, so that one stage toggles a clock
instead of about two, in the hope that the decoding behind it would switch
less. The routed power in normal mode went from 45.51 to 46.45 uW (flow runs
of commit fbbf74f and of that change).

## Cause
The decoding is written on the binary count, and the conversion from Gray
code brings back a node that toggles every clock with the same fanout as
bit 0 of a binary counter.

## Fix
The counter stays binary. The fanout of its fast bits was cut instead by
finding the bit under test from the DAC code itself (the lowest bit that
differs from the search's resting level), which took the routed power to
37.42 uW.
