// -----------------------------------------------------------------------------
// openroad_clkgate.v : flow's clock gate for RTL simulation
// -----------------------------------------------------------------------------

// The same mapping as the flow's clock-gate map file. Icarus, Verilator and
// the d_cosim build all accept the kit's own dlclkp_1 model (read with
// FUNCTIONAL defined and UNIT_DELAY empty), so no latch model of our own is
// needed.

module OPENROAD_CLKGATE (CK, E, GCK);
    input  CK;
    input  E;
    output GCK;

    sky130_fd_sc_hd__dlclkp_1 latch (.CLK(CK), .GATE(E), .GCLK(GCK));
endmodule
