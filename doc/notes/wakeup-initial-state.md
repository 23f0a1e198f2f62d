# Wake-up bench started from a state that no chip reaches

## What failed
The first wakeup run at typical (schematic) printed the lowest LSB-node voltage as
-0.36 V, reached before EN rose, while the controller was meant to be in
power-down with every held node at VCM = 0 V.

## Cause
Verilator gives every register 0 at time zero and treats EN's low level as
no event, so the asynchronous clear of `sar_ctrl` acted only at the first
clock edge. Until then the DAC sat at code 0 with RSTTOP and HOLDLSB low,
and its move to the power-down code at 31 ns pushed the floating top and LSB
nodes down by about half the reference. An `.ic` of 0 V at time zero could
not undo a move that came later.

## Fix
- vlnggen builds the controller with `--x-initial-edge`, so the low EN at
  time zero clears it as a falling edge would, as the clear does on silicon.
- The bench holds VCM at 0 V through a kit NMOS of its own until 150 ns,
  before EN rises, since a long power-down leaves VCM and the nodes tied to
  it at ground. The lowest LSB-node voltage after EN is now -2 to -4 mV.
