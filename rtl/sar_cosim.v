// -----------------------------------------------------------------------------
// sar_cosim.v : sar_ctrl with one vector each way, for d_cosim
// -----------------------------------------------------------------------------

// vlnggen reorders ports, and the d_cosim shim of ngspice 45 reads only the
// low 32 bits of a vector. The controller is therefore wrapped with one input
// vector and two output vectors of at most 32 bits; the Makefile checks that
// vlnggen kept out_control ahead of out_word. The bit order here is the order
// of the d_cosim instance, most significant bit first.

module sar_cosim (
    input  wire [4:0]  in_vec,
    output wire [31:0] out_control,
    output wire [13:0] out_word
);

    wire        sample, rsttop, holdlsb, cmpclk, ena, vcmstart;
    wire [11:0] dacp, dacn, dout;
    wire        termp, termn, dir, valid;

    sar_ctrl controller (
        .clk     (in_vec[4]),
        .en      (in_vec[3]),
        .mode    (in_vec[2]),
        .outp    (in_vec[1]),
        .outn    (in_vec[0]),
        .sample  (sample),
        .rsttop  (rsttop),
        .holdlsb (holdlsb),
        .cmpclk  (cmpclk),
        .ena     (ena),
        .vcmstart(vcmstart),
        .dacp    (dacp),
        .dacn    (dacn),
        .termp   (termp),
        .termn   (termn),
        .dout    (dout),
        .dir     (dir),
        .valid   (valid)
    );

    assign out_control = {sample, rsttop, holdlsb, cmpclk, ena, vcmstart,
                          dacp, termp, dacn, termn};
    assign out_word    = {dout, dir, valid};

endmodule
