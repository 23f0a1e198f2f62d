// -----------------------------------------------------------------------------
// sar_ctrl_reset_tb.sv : unknown outputs of sar_ctrl after EN falls
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module sar_ctrl_reset_tb;

    // ---------------------------------------------------------------------------
    // Settings
    // ---------------------------------------------------------------------------

    localparam int HALF      = 31250;
    localparam int PERIOD    = 2 * HALF;
    localparam int INSTANCES = 4;
    localparam int WIDTH     = 63;
    localparam int REPORTED  = 20;

    // ---------------------------------------------------------------------------
    // Controllers
    // ---------------------------------------------------------------------------

    // Every instance starts with its registers unknown. Until the clocks are
    // joined, instance 0 sees the clock low, 1 high, 2 unknown, and 3 sees it
    // running from time zero.
    logic                   clock = 1'b0;
    logic                   joined = 1'b0;
    logic [INSTANCES - 1:0] start_level = 4'b0x10;
    logic [INSTANCES - 1:0] clk;
    logic                   en, mode, outp, outn;

    logic [WIDTH - 1:0] outputs [INSTANCES];

    for (genvar i = 0; i < INSTANCES; i++) begin : controller
        wire        sample, rsttop, holdlsb, cmpclk, ena, vcmstart;
        wire [11:0] dacp, dacn, dout;
        wire        termp, termn, dir, valid;

        assign clk[i] = (joined || i == 3) ? clock : start_level[i];

        sar_ctrl dut (
            .clk     (clk[i]),
            .en      (en),
            .mode    (mode),
            .outp    (outp),
            .outn    (outn),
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

        // outputs, then the dither's own registers
        always @*
            outputs[i] = {sample, rsttop, holdlsb, cmpclk, ena, vcmstart,
                          dacp, dacn, termp, termn, dout, dir, valid, dut.lfsr, dut.sign};
    end

    // ---------------------------------------------------------------------------
    // Clock and comparator
    // ---------------------------------------------------------------------------

    bit running = 1'b1;

    always #HALF
        if (running)
            clock = !clock;

    // known decisions in operation, a fixed alternating pattern
    bit known_decisions = 1'b0;
    bit pattern = 1'b0;

    always @(posedge controller[0].cmpclk)
        if (known_decisions) begin
            pattern = !pattern;
            #3000;
            outp = pattern;
            outn = !pattern;
        end

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------

    int checks;
    int unknowns;

    task automatic check(string where);
        int found;
        checks++;
        for (int i = 0; i < INSTANCES; i++) begin
            found = 0;
            for (int b = 0; b < WIDTH; b++)
                if (outputs[i][b] !== 1'b0 && outputs[i][b] !== 1'b1)
                    found++;
            unknowns += found;
            if (found != 0 && unknowns - found < REPORTED)
                $display("unknown at %0.3f ns, %s: instance %0d, %0d bits, outputs %b",
                         $time / 1000.0, where, i, found, outputs[i]);
        end
    endtask

    task automatic check_edges(string where, int clocks);
        repeat (clocks) begin
            @(posedge clock);
            #1 check(where);
            @(negedge clock);
            #1 check(where);
        end
    endtask

    task automatic unknown_inputs();
        known_decisions = 1'b0;
        mode            = 1'bx;
        outp            = 1'bx;
        outn            = 1'bx;
    endtask

    task automatic operate(bit calibration, int clocks);
        mode            = calibration;
        outp            = 1'b0;
        outn            = 1'b1;
        known_decisions = 1'b1;
        @(negedge clock);
        #7000 en = 1'b1;
        check_edges("after release", clocks);
    endtask

    task automatic stopped_checks(string where);
        #1 check(where);
        #100000 check(where);
        #1000000 check(where);
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    initial begin
        unknown_inputs();

        // EN settles low just after time zero, every input else unknown
        #1000 en = 1'b0;
        stopped_checks("EN low from time zero");
        joined = 1'b1;
        check_edges("EN low, clock joined", 8);

        // EN falls with the clock running, mid decision
        operate(1'b0, 40);
        @(posedge clock);
        #9000 en = 1'b0;
        unknown_inputs();
        #1 check("EN fell, clock running");
        check_edges("EN low, clock running", 8);

        // EN falls with the clock stopped high
        operate(1'b1, 45);
        @(posedge clock);
        running = 1'b0;
        #20000 check("clock stopped high");
        en = 1'b0;
        unknown_inputs();
        stopped_checks("EN fell, clock stopped high");
        running = 1'b1;
        check_edges("EN low, clock restarted", 4);

        // EN falls with the clock stopped low, and the clock line then lost
        operate(1'b1, 30);
        @(negedge clock);
        running = 1'b0;
        #20000 en = 1'b0;
        unknown_inputs();
        stopped_checks("EN fell, clock stopped low");
        joined = 1'b0;
        stopped_checks("EN low, clock unknown");
        joined  = 1'b1;
        running = 1'b1;
        check_edges("EN low, clock restarted", 4);

        // a last release and EN low again
        operate(1'b0, 20);
        #5000 en = 1'b0;
        #1 check("EN fell, clock running");
        check_edges("EN low, clock running", 4);

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
