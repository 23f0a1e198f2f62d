# d_cosim outputs above bit 31 were wrong

## What failed
The first wrapper of `sar_ctrl` for d_cosim had one 46-bit output vector. In a
digital-only ngspice run with a toggling decision input, the DAC and control
outputs held values that the controller never drove (SAMPLE and RSTTOP stayed
low after reset, and the P-side DAC word was garbage), while the low 32 bits
looked right.

## Cause
The Verilator shim of ngspice 45 (`verilator_shim.cpp`) tests each output bit
as `topp->name & (1 << i)`, an `int` shift, so bits 32 and above of a 64-bit
port are read wrongly.

## Fix
The wrapper `sar_cosim` has two output vectors of at most 32 bits
(`out_control`, 32 bits, and `out_word`, 14 bits). vlnggen lists them in
outputs.h as `out_word` then `out_control`, and the harness follows that
order. The Makefile stops the build if vlnggen ever writes another order.
