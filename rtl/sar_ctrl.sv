// -----------------------------------------------------------------------------
// sar_ctrl.sv : Dewsar conversion controller
// -----------------------------------------------------------------------------

module sar_ctrl (
    input  logic        clk,
    input  logic        en,
    input  logic        mode,
    input  logic        outp,
    input  logic        outn,
    output logic        sample,
    output logic        rsttop,
    output logic        holdlsb,
    output logic        cmpclk,
    output logic        ena,
    output logic        vcmstart,
    output logic [11:0] dacp,
    output logic [11:0] dacn,
    output logic        termp,
    output logic        termn,
    output logic [11:0] dout,
    output logic        dir,
    output logic        valid
);

    // ---------------------------------------------------------------------------
    // Frame constants
    // ---------------------------------------------------------------------------

    localparam logic [11:0] SAMPLING_CODE = 12'b1000_1010_0000;
    localparam logic [4:0]  LAST_NORMAL   = 5'd15;
    localparam logic [4:0]  LAST_CAL      = 5'd31;
    localparam logic [4:0]  SAMPLE_NORMAL = 5'd2;
    localparam logic [4:0]  SAMPLE_CAL    = 5'd4;
    localparam logic [4:0]  REVERSE_START = 5'd18;

    // ---------------------------------------------------------------------------
    // Enable synchroniser
    // ---------------------------------------------------------------------------

    // EN low clears both stages at once, with or without a clock; only the
    // release waits for two falling edges.
    logic en_meta;

    always_ff @(negedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            ena     <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            ena     <= en_meta;
        end
    end

    // ---------------------------------------------------------------------------
    // Frame state, falling-edge side
    // ---------------------------------------------------------------------------

    logic        cal;
    logic [4:0]  count;
    logic [3:0]  bit_index;
    logic        reverse;
    logic        cmp_enable;
    logic [11:0] dac;
    logic        term;
    logic        reset_top;

    logic [4:0] last;
    logic [4:0] next_count;
    logic [4:0] sample_clocks;
    logic [4:0] next_sample_clocks;
    logic       next_cal;
    logic       decision;

    assign last          = cal ? LAST_CAL : LAST_NORMAL;
    assign next_count    = (count == last) ? 5'd0 : count + 5'd1;
    assign next_cal      = (next_count == 5'd0) ? mode : cal;
    assign sample_clocks = cal ? SAMPLE_CAL : SAMPLE_NORMAL;
    assign next_sample_clocks = next_cal ? SAMPLE_CAL : SAMPLE_NORMAL;

    // The SR latch holds its last state, so an unresolved decision reads as
    // that state and the later redundant steps correct it. OUTN is the
    // latch's complement and carries no further information.
    assign decision = outp;

    always_ff @(negedge clk or negedge ena) begin
        if (!ena) begin
            cal        <= 1'b0;
            count      <= LAST_NORMAL - 5'd1;
            bit_index  <= 4'd11;
            reverse    <= 1'b0;
            cmp_enable <= 1'b0;
            dac        <= SAMPLING_CODE;
            term       <= 1'b0;
            reset_top  <= 1'b0;
            dout       <= 12'd0;
            dir        <= 1'b0;
            valid      <= 1'b0;
        end else begin
            count <= next_count;
            cal   <= next_cal;
            valid <= 1'b0;

            // first test of a direct or reverse search
            if (next_count == next_sample_clocks ||
                (next_cal && next_count == REVERSE_START)) begin
                reverse    <= next_count == REVERSE_START;
                bit_index  <= 4'd11;
                cmp_enable <= 1'b1;
                if (next_count == REVERSE_START) begin
                    dac  <= 12'b0111_1111_1111;
                    term <= 1'b1;
                end else begin
                    dac  <= 12'b1000_0000_0000;
                    term <= 1'b0;
                end
            end

            // capture and next test
            else if (cmp_enable) begin
                if (bit_index != 4'd0) begin
                    dac[bit_index]        <= decision;
                    dac[bit_index - 4'd1] <= ~reverse;
                    bit_index             <= bit_index - 4'd1;
                end else begin
                    dout       <= {dac[11:1], decision};
                    dir        <= reverse;
                    valid      <= 1'b1;
                    cmp_enable <= 1'b0;
                    dac        <= SAMPLING_CODE;
                    term       <= 1'b0;
                    if (reverse || !cal)
                        reset_top <= 1'b1;
                end
            end

            if (next_count == last)
                reset_top <= 1'b0;
        end
    end

    // ---------------------------------------------------------------------------
    // Sampling and LSB hold, rising-edge side
    // ---------------------------------------------------------------------------

    logic sample_next;
    logic hold_next;
    logic first_done;

    assign sample_next = count == last || count < sample_clocks - 5'd1;
    assign hold_next   = sample_next || count == last - 5'd1;

    always_ff @(posedge clk or negedge ena) begin
        if (!ena) begin
            sample     <= 1'b0;
            holdlsb    <= 1'b1;
            first_done <= 1'b0;
        end else begin
            sample     <= sample_next;
            holdlsb    <= hold_next;
            first_done <= first_done | sample & ~sample_next;
        end
    end

    // ---------------------------------------------------------------------------
    // Outputs
    // ---------------------------------------------------------------------------

    // In power-down the top nodes are tied to VCM. They are let go as soon as
    // ENA rises, so that the start-up string charges only the LSB nodes
    // before the first sampling.
    assign rsttop   = reset_top | ~ena;

    // The gate enable changes only on falling edges, while clk is low, so the
    // strobe has no glitch.
    assign cmpclk   = clk & cmp_enable;
    assign vcmstart = ena & ~first_done;
    assign dacp     = dac;
    assign dacn     = ~dac;
    assign termp    = term;
    assign termn    = ~term;

endmodule
