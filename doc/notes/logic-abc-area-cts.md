# Area-mode synthesis crashed the clock-tree step

## What failed
With ABC_AREA = 1 in the flow settings, the clock-tree step of the flow
ended with a segmentation fault in TritonCTS (separateMacroRegSinks), and
the flow stopped before routing.

## Cause
The cause inside the tool was not found. The one difference seen in the
netlist around the clocks was CMPCLK, which area mode built as an inverter
behind a NAND of CLK and the strobe enable instead of one AND gate.

## Fix
The flow keeps the default speed mode of synthesis, which builds CMPCLK as
one AND gate.
