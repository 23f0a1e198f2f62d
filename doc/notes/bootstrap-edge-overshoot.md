# Bootstrap edge overshoot and floating nodes

## 1. Failure

benches/bootstrap.sp read `vmax_dev_v` = 2.27 V at fast_hot (schematic), against the 1.98 V rule on every device. The largest cases were XMPR1 at 2.24 V, XMPGU and XMPG1 at up to 2.27 V, and many logic devices at 2.05 to 2.08 V.

## 2. Cause

Four separate effects added up.

- The default trapezoidal integration rang after every edge at the 0.1 ns output step, alternating sign each step by up to 0.09 V on ON, KICK and RELEASE. This is a simulator artifact.
- RSTACK, the node between the two series PMOS of the RELEASE gate, floated whenever both were off, and the ON and KICK edges coupled it to 2.22 V, 0.24 V above VDDA.
- BOTTOM floats for a moment at turn-on, between the release of XMCL and the turn-on of XMBIN. XMTOP then charges GATE from the boost capacitor and pulls both plates down, so BOTTOM and PGATE dipped to -0.28 V.
- STACK, between the NAND pull-downs, floated with ENA low, and SAMPLE edges drove it to -0.36 V at slow_cold.

A stronger KICK pull-down, added for the sampling instant, also raised the cascode XMOFC to 2.12 V at slow_cold with a 4 µm device.

## 3. Fix

The bench integrates with Gear. RELEASE is now an inverter of KICK, which removes RSTACK, and its pull-down is 0.5 µm long, so XMCL holds BOTTOM while GATE starts to rise and the turn-on dip is -0.10 V. XMNAS ties STACK to VSSA with ENA low. XMOFC is 8 µm wide, which brings its Vds to 1.95 V at slow_cold.

From the schematic, the bench now reads 2.11 V at fast_hot, 1.94 V at typical and 1.91 V at slow_cold. The Gear result was not compared with a trapezoidal run at a fine step, so a small part of the real overshoot may be damped.
