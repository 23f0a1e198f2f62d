// -----------------------------------------------------------------------------
// activity_tb.v : switching activity of routed sar_ctrl in one mode
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module activity_tb;

    // ---- frame and dump window
    localparam real HALF_CLOCK = 31.25;
    localparam real WAKE_UP    = 4000.0;
    localparam real FRAME      = (`MODE ? 32 : 16) * 2 * HALF_CLOCK;

    reg         clk  = 1'b0;
    reg         en   = 1'b0;
    reg         mode = `MODE;
    reg         outp = 1'b0;
    reg  [15:0] lfsr = 16'hace1;
    wire        cmpclk, sample, rsttop, holdlsb, ena, vcmstart, termp, termn, dir, valid;
    wire [11:0] dacp, dacn, dout;
    integer     words = 0;
    reg         counting = 1'b0;

    sar_ctrl dut (
        .clk(clk), .en(en), .mode(mode), .outp(outp), .outn(~outp),
        .sample(sample), .rsttop(rsttop), .holdlsb(holdlsb), .cmpclk(cmpclk),
        .ena(ena), .vcmstart(vcmstart), .dacp(dacp), .dacn(dacn),
        .termp(termp), .termn(termn), .dout(dout), .dir(dir), .valid(valid)
    );

    always #(HALF_CLOCK) clk = ~clk;

    // ---- decisions
    // Each strobe gets a pseudo-random decision from a fixed seed, valid 7 ns
    // later as from the comparator and its SR latch.
    always @(posedge cmpclk) begin
        #7 outp = lfsr[0];
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    end

    always @(posedge valid)
        if (counting)
            words = words + 1;

    // ---- wake up, then dump whole frames
    initial begin
        #200 en = 1'b1;
        #(WAKE_UP);
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        counting = 1'b1;
        #(`FRAMES * FRAME);
        counting = 1'b0;
        $display("words = %0d", words);
        $finish;
    end

endmodule
