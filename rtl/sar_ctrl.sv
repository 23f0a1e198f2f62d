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
    localparam logic [4:0]  SIGN_STROBE   = 5'd1;
    localparam logic [4:0]  REVERSE_START = 5'd18;
    localparam logic [15:0] LFSR_SEED     = 16'hace1;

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
    // Frame counter
    // ---------------------------------------------------------------------------

    logic       cal;
    logic [4:0] count;

    logic [4:0] last;
    logic [4:0] next_count;
    logic       next_cal;
    logic [4:0] next_sample_clocks;

    assign last               = cal ? LAST_CAL : LAST_NORMAL;
    assign next_count         = (count == last) ? 5'd0 : count + 5'd1;
    assign next_cal           = (next_count == 5'd0) ? mode : cal;
    assign next_sample_clocks = next_cal ? SAMPLE_CAL : SAMPLE_NORMAL;

    always_ff @(negedge clk or negedge ena) begin
        if (!ena) begin
            cal   <= 1'b0;
            count <= LAST_NORMAL - 5'd1;
        end else begin
            count <= next_count;
            cal   <= next_cal;
        end
    end

    // ---------------------------------------------------------------------------
    // Search position
    // ---------------------------------------------------------------------------

    // The bit under test follows from the frame position: bits 11 to 0 at
    // counts 2 to 13 of a normal frame, 4 to 15 (direct) and 18 to 29
    // (reverse) of a calibration frame.
    logic       reverse;
    logic       sign_strobe;
    logic [3:0] bit_index;
    logic       cmp_enable;
    logic       next_cmp_enable;
    logic       last_capture;

    assign reverse     = cal & count[4];
    assign sign_strobe = cal & (count == SIGN_STROBE);
    assign bit_index   = (cal & ~count[4]) ? ~count[3:0] : 4'd13 - count[3:0];

    assign next_cmp_enable = next_cal ? next_count == SIGN_STROBE ||
                                        (next_count >= SAMPLE_CAL && next_count < SAMPLE_CAL + 5'd12) ||
                                        (next_count >= REVERSE_START && next_count < REVERSE_START + 5'd12)
                                      : next_count >= SAMPLE_NORMAL && next_count < SAMPLE_NORMAL + 5'd12;

    assign last_capture = cmp_enable & ~sign_strobe & (bit_index == 4'd0);

    // The SR latch holds its last state, so an unresolved decision reads as
    // that state and the later redundant steps correct it. OUTN is the
    // latch's complement and carries no further information.
    logic decision;

    assign decision = outp;

    // ---------------------------------------------------------------------------
    // Dither of calibration frames
    // ---------------------------------------------------------------------------

    // Bit 8 is forced high whenever bit 9 is low, so the dither always points
    // towards the centre of the range.
    logic [15:0] lfsr;
    logic        sign;
    logic [9:0]  dither;

    assign dither = {lfsr[9], lfsr[8] | ~lfsr[9], lfsr[7:0]};

    function automatic logic [12:0] dither_code(logic positive, logic [9:0] bits);
        return positive ? {2'b01, ~bits, 1'b1} : {2'b10, bits, 1'b0};
    endfunction

    // ---------------------------------------------------------------------------
    // Clock gates
    // ---------------------------------------------------------------------------

    // Each enable comes from falling-edge state only, so it is settled before
    // CLK rises and the gate's latch closes. MODE and the decision change
    // while CLK is high and must never reach an enable.
    logic word_enable;
    logic dither_enable;
    logic word_clock;
    logic dither_clock;

    assign word_enable   = last_capture;
    assign dither_enable = cal & (count[4] | count == SIGN_STROBE);

    OPENROAD_CLKGATE word_gate   (.CK(clk), .E(word_enable),   .GCK(word_clock));
    OPENROAD_CLKGATE dither_gate (.CK(clk), .E(dither_enable), .GCK(dither_clock));

    // ---------------------------------------------------------------------------
    // Frame state, falling-edge side
    // ---------------------------------------------------------------------------

    logic [11:0] dac;
    logic        term;
    logic        reset_top;

    always_ff @(negedge clk or negedge ena) begin
        if (!ena) begin
            cmp_enable <= 1'b0;
            dac        <= SAMPLING_CODE;
            term       <= 1'b0;
            reset_top  <= 1'b0;
            valid      <= 1'b0;
        end else begin
            cmp_enable <= next_cmp_enable;
            valid      <= 1'b0;

            // first test of a direct or reverse search
            if (next_count == next_sample_clocks || (next_cal && next_count == REVERSE_START)) begin
                if (next_count == REVERSE_START) begin
                    dac  <= 12'b0111_1111_1111;
                    term <= 1'b1;
                end else begin
                    dac  <= 12'b1000_0000_0000;
                    term <= 1'b0;
                end
            end

            // sign of the input, and the dither code towards the centre
            else if (sign_strobe) begin
                {dac, term} <= dither_code(decision, dither);
            end

            // capture and next test
            else if (cmp_enable) begin
                if (bit_index != 4'd0) begin
                    dac[bit_index]        <= decision;
                    dac[bit_index - 4'd1] <= ~reverse;
                end else begin
                    valid <= 1'b1;
                    if (cal && !reverse)
                        {dac, term} <= dither_code(sign, dither);
                    else
                        {dac, term} <= {SAMPLING_CODE, 1'b0};
                    if (reverse || !cal)
                        reset_top <= 1'b1;
                end
            end

            if (next_count == last)
                reset_top <= 1'b0;
        end
    end

    // ---- word of each search
    always_ff @(negedge word_clock or negedge ena) begin
        if (!ena) begin
            dout <= 12'd0;
            dir  <= 1'b0;
        end else if (word_enable) begin
            dout <= {dac[11:1], decision};
            dir  <= reverse;
        end
    end

    // ---- pseudo-random sequence and sign
    always_ff @(negedge dither_clock or negedge ena) begin
        if (!ena) begin
            lfsr <= LFSR_SEED;
            sign <= 1'b0;
        end else if (dither_enable) begin
            if (count[4])
                lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            if (sign_strobe)
                sign <= decision;
        end
    end

    // ---------------------------------------------------------------------------
    // Sampling and LSB hold, rising-edge side
    // ---------------------------------------------------------------------------

    logic sample_next;
    logic hold_next;
    logic first_done;
    logic [4:0] sample_clocks;

    assign sample_clocks = cal ? SAMPLE_CAL : SAMPLE_NORMAL;
    assign sample_next   = count == last || count < sample_clocks - 5'd1;
    assign hold_next     = sample_next || count == last - 5'd1;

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
