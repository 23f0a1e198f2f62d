# Comparator: state-dependent offset from the SR latch

## 1. Failure

The first comparator drove the NAND SR latch straight from the StrongArm regeneration nodes. The comparator testbench (benches/comparator.sp, schematic) at fast_hot decided strobe 2 wrongly. With INP 0.4 mV above INN, the latch kept OUTP low, so the decision measures found no edge. Typical and slow_cold passed, with 0.86 ns and 2.11 ns.

## 2. Cause

A NAND input loads its regeneration node with a capacitance that depends on the held state. In one gate the input PMOS has its drain at VDDA and turns on in triode, in the other its drain is at VSSA and it turns on in saturation, so the two nodes carry different capacitance while they fall. The resulting offset favours the previous decision and exceeded 0.4 mV at fast_hot.

## 3. Fix

Each regeneration node now drives one small inverter (0.42 um NMOS, 1 um PMOS), followed by a 1 um inverter into the NAND latch. Both first inverters see the same state every cycle, because the StrongArm precharges both nodes high. The set and reset inputs also drive the bottom NMOS of each NAND stack. With the fix, all three corners decide correctly. At fast_hot the comparator still decides correctly with 0.02 mV in both directions, so any remaining hysteresis is below 0.02 mV. Resolve time at typical dropped from 0.86 ns to 0.77 ns because the regeneration nodes carry less load.
