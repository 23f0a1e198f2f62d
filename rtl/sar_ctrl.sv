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
    // release waits for two falling edges. The stages stay on the free clock:
    // a gate's latch is shut while CLK is high, so after EN fell and rose with
    // the clock stopped high, a gated synchroniser would miss the first edge.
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

    // The counter is kept as its offset from the power-down count, so that
    // every stage clears to zero and needs no set flip-flop on the free clock.
    localparam logic [4:0] POWER_DOWN_COUNT = LAST_NORMAL - 5'd1;

    logic       cal;
    logic [4:0] count;
    logic [4:0] count_offset;
    logic [4:0] last;
    logic [4:0] next_count;

    assign count      = count_offset ^ POWER_DOWN_COUNT;
    assign last       = cal ? LAST_CAL : LAST_NORMAL;
    assign next_count = (count == last) ? 5'd0 : count + 5'd1;

    always_ff @(negedge clk or negedge ena) begin
        if (!ena)
            count_offset <= 5'd0;
        else
            count_offset <= next_count ^ POWER_DOWN_COUNT;
    end

    // ---------------------------------------------------------------------------
    // Frame events at the next falling edge
    // ---------------------------------------------------------------------------

    // Every event follows from falling-edge state alone, since the clock
    // gates latch them while CLK is low.
    logic       reverse;
    logic       cmp_enable;
    logic       strobe_start;
    logic       sign_capture;
    logic       first_direct;
    logic       first_reverse;
    logic       search_capture;
    logic       last_capture;
    logic       frame_end;
    logic       reset_end;
    logic       restore_end;
    logic       return_end;

    assign reverse        = cal & count[4];

    assign strobe_start   = cal & (count == SIGN_STROBE - 5'd1);
    assign sign_capture   = cal & (count == SIGN_STROBE);
    assign first_direct   = count == (cal ? SAMPLE_CAL : SAMPLE_NORMAL) - 5'd1;
    assign first_reverse  = cal & (count == REVERSE_START - 5'd1);
    assign search_capture = cmp_enable & ~sign_capture;
    assign frame_end      = count == last;
    assign reset_end      = count == last - 5'd1;
    assign restore_end    = cal & (count == SAMPLE_CAL + 5'd12);
    assign return_end     = cal & (count == LAST_CAL - 5'd1);

    // The SR latch holds its last state, so an unresolved decision reads as
    // that state and the later redundant steps correct it. OUTN is the
    // latch's complement and carries no further information.
    logic decision;

    assign decision = outp;

    // ---------------------------------------------------------------------------
    // Dither of calibration frames
    // ---------------------------------------------------------------------------

    // Bit 8 is forced high whenever bit 9 is low, so the dither always points
    // towards the centre of the range. Bit 5 is always high, so that C5 never
    // moves against C11 at the first step of either search.
    logic [15:0] lfsr;
    logic        sign;
    logic [9:0]  dither;

    assign dither = {lfsr[9], lfsr[8] | ~lfsr[9], lfsr[7:6], 1'b1, lfsr[4:0]};

    function automatic logic [12:0] dither_code(logic positive, logic [9:0] bits);
        return positive ? {2'b01, ~bits, 1'b1} : {2'b10, bits, 1'b0};
    endfunction

    // A restore moves first the plates that take the top away from its held
    // input (for a positive input the bits set in the target, for a negative
    // one the bits clear in it) and the rest a clock later. No plate then
    // lags against the others, so the top reaches its held input from the
    // centre without overshoot.
    function automatic logic [12:0] restore_step(logic positive, logic [11:0] code, logic [12:0] target);
        return {positive ? code | target[12:1] : code & target[12:1], target[0]};
    endfunction

    // ---------------------------------------------------------------------------
    // Next DAC code
    // ---------------------------------------------------------------------------

    // In a search every bit below the one under test still holds the
    // search's own resting level, so the bit under test is the lowest one
    // that differs from it. No decision step decodes the counter.
    logic [11:0] dac;
    logic [11:0] untested;
    logic [11:0] pointer;
    logic [11:0] next_dac;
    logic        term;
    logic        next_term;

    assign untested     = dac ^ {12{reverse}};
    assign pointer      = search_capture ? untested & (~untested + 12'd1) : 12'd0;
    assign last_capture = pointer[0];

    always_comb begin
        next_dac  = dac;
        next_term = term;
        if (first_direct)
            {next_dac, next_term} = {12'b1000_0000_0000, 1'b0};
        else if (first_reverse)
            {next_dac, next_term} = {12'b0111_1111_1111, 1'b1};
        else if (sign_capture)
            {next_dac, next_term} = dither_code(decision, dither);
        else if (last_capture && cal && !reverse)
            {next_dac, next_term} = restore_step(sign, dac, dither_code(sign, dither));
        else if (last_capture && cal)
            {next_dac, next_term} = restore_step(sign, dac, {SAMPLING_CODE, 1'b0});
        else if (last_capture || return_end)
            {next_dac, next_term} = {SAMPLING_CODE, 1'b0};
        else if (restore_end)
            {next_dac, next_term} = dither_code(sign, dither);
        else begin
            for (int i = 0; i < 12; i++)
                if (pointer[i])
                    next_dac[i] = decision;
            for (int i = 0; i < 11; i++)
                if (pointer[i + 1])
                    next_dac[i] = ~reverse;
        end
    end

    // ---------------------------------------------------------------------------
    // Clock gates
    // ---------------------------------------------------------------------------

    // A gate latches its enable while CLK is low and passes the next rising
    // edge and the falling edge after it. Each enable therefore comes from
    // flip-flops that settle while CLK is low, and never from MODE or a
    // decision, which move while it is high.
    localparam int GROUPS = 2;
    localparam int WIDTH  = 12 / GROUPS;

    // The frame control flip-flops (falling edge) and the sampling outputs
    // (rising edge) share one gate. It opens for a whole clock when either
    // side needs it, and each side keeps its own enable.
    logic              whole_dac;
    logic [GROUPS-1:0] dac_enable;
    logic              control_enable;
    logic              edge_enable;
    logic              word_enable;
    logic              dither_enable;
    logic              control_clock;
    logic              word_clock;
    logic              dither_clock;

    assign whole_dac      = first_direct | first_reverse | sign_capture | last_capture | restore_end | return_end;
    assign control_enable = whole_dac | strobe_start | valid | frame_end | reset_end;
    assign word_enable    = last_capture;
    assign dither_enable  = cal & (count[4] | sign_capture);

    OPENROAD_CLKGATE control_gate (.CK(clk), .E(control_enable | edge_enable), .GCK(control_clock));
    OPENROAD_CLKGATE word_gate    (.CK(clk), .E(word_enable),                  .GCK(word_clock));
    OPENROAD_CLKGATE dither_gate  (.CK(clk), .E(dither_enable),                .GCK(dither_clock));

    // ---------------------------------------------------------------------------
    // DAC code
    // ---------------------------------------------------------------------------

    // Each group of bits is clocked at the frame's whole-code moves and at the
    // captures that touch it. The bits are kept as their offset from the
    // sampling code, so they clear to zero.
    for (genvar g = 0; g < GROUPS; g++) begin : dac_group
        localparam int LOW   = g * WIDTH;
        localparam int HIGH  = LOW + WIDTH - 1;
        localparam int REACH = HIGH < 11 ? HIGH + 1 : 11;

        logic             clock;
        logic [WIDTH-1:0] offset;

        assign dac_enable[g] = whole_dac | (|pointer[REACH:LOW]);

        OPENROAD_CLKGATE gate (.CK(clk), .E(dac_enable[g]), .GCK(clock));

        always_ff @(negedge clock or negedge ena) begin
            if (!ena)
                offset <= '0;
            else if (dac_enable[g])
                offset <= next_dac[HIGH:LOW] ^ SAMPLING_CODE[HIGH:LOW];
        end

        assign dac[HIGH:LOW] = offset ^ SAMPLING_CODE[HIGH:LOW];
    end

    // ---------------------------------------------------------------------------
    // Frame control, falling-edge side
    // ---------------------------------------------------------------------------

    logic reset_top;

    always_ff @(negedge control_clock or negedge ena) begin
        if (!ena) begin
            cal        <= 1'b0;
            cmp_enable <= 1'b0;
            term       <= 1'b0;
            reset_top  <= 1'b0;
            valid      <= 1'b0;
        end else if (control_enable) begin
            valid <= last_capture;
            term  <= next_term;

            if (frame_end)
                cal <= mode;

            if (strobe_start || first_direct || first_reverse)
                cmp_enable <= 1'b1;
            else if (sign_capture || last_capture)
                cmp_enable <= 1'b0;

            if (last_capture && (reverse || !cal))
                reset_top <= 1'b1;
            else if (reset_end)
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
            if (sign_capture)
                sign <= decision;
        end
    end

    // ---------------------------------------------------------------------------
    // Sampling and LSB hold, rising-edge side
    // ---------------------------------------------------------------------------

    // These change in at most four clocks of a frame, and their enable asks
    // for a rising edge only when one of them moves.
    logic       sample_next;
    logic       hold_next;
    logic       first_next;
    logic       first_done;
    logic [4:0] sample_clocks;

    assign sample_clocks = cal ? SAMPLE_CAL : SAMPLE_NORMAL;
    assign sample_next   = count == last || count < sample_clocks - 5'd1;
    // HOLDLSB opens at the rising edge of count 1 in both modes. In a
    // calibration frame that is two clocks before SAMPLE, while the DAC still
    // holds the sampling code, so the dither reaches the LSB section only
    // through the bridge and the LSB node keeps the fixed code's swing.
    assign hold_next     = count == last || count == last - 5'd1 || count == 5'd0;
    assign first_next    = first_done | sample & ~sample_next;
    assign edge_enable   = (sample ^ sample_next) | (holdlsb ^ hold_next) | (first_done ^ first_next);

    always_ff @(posedge control_clock or negedge ena) begin
        if (!ena) begin
            sample     <= 1'b0;
            holdlsb    <= 1'b1;
            first_done <= 1'b0;
        end else if (edge_enable) begin
            sample     <= sample_next;
            holdlsb    <= hold_next;
            first_done <= first_next;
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
