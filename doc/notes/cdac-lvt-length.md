# An lvt PMOS shorter than 0.35 um has no model

## What failed
A first sizing deck of the drivers with the lvt PMOS of the small capacitors
at 0.15 to 0.25 um stopped before the transient with "could not find a valid
modelname" for sky130_fd_pr__pfet_01v8_lvt.

## Cause
The kit's model of the lvt PMOS is binned from 0.35 um of length upward. A
shorter device matches no bin, so ngspice has no model for it.

## Fix
Every driver PMOS is at least 0.35 um long. C11 and its LSB copy take the
width they need at 0.35 um, and the small capacitors get longer channels as
before.
