// -----------------------------------------------------------------------------
// sar_ctrl_tb.sv : self-checking testbench of sar_ctrl against a frame model
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module sar_ctrl_tb;

    // ---------------------------------------------------------------------------
    // Settings
    // ---------------------------------------------------------------------------

    // times in ps
    localparam int          HALF          = 31250;
    localparam int          PERIOD        = 2 * HALF;
    localparam int          EPISODES      = 300;
    localparam int unsigned SEED          = 32'h2f6b_91c3;
    localparam int          RESOLVE       = 3000;
    localparam int          FIRST_WORD    = 20;
    localparam int          REPORTED      = 30;

    localparam real         RADIX         = 1.8;
    localparam real         TERMINATION   = 1.0;
    localparam int          DECISIONS     = 12;
    localparam int          RESTORE       = 2;
    localparam int          RESET         = 2;

    // bits 11, 7 and 5 high
    localparam logic [11:0] SAMPLING_CODE = 12'b1000_1010_0000;

    // dither of calibration frames
    localparam logic [15:0] LFSR_SEED     = 16'hace1;
    localparam int          SIGN_STROBE   = 1;
    localparam int          DITHER_FIRST  = 2;
    localparam real         LEVEL_KEPT    = 0.75;

    // ---------------------------------------------------------------------------
    // Device under test
    // ---------------------------------------------------------------------------

    logic        clk = 1'b0;
    logic        en, mode, outp, outn;
    logic        sample, rsttop, holdlsb, cmpclk, ena, vcmstart;
    logic [11:0] dacp, dacn, dout;
    logic        termp, termn, dir, valid;

    sar_ctrl dut (
        .clk     (clk),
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

    // ---------------------------------------------------------------------------
    // Random numbers
    // ---------------------------------------------------------------------------

    // Two xorshift32 streams, so that the input levels do not depend on the
    // order in which the simulator runs processes of the same time step.
    int unsigned stimulus_state;
    int unsigned level_state;

    function automatic int unsigned xorshift(int unsigned x);
        x = x ^ (x << 13);
        x = x ^ (x >> 17);
        x = x ^ (x << 5);
        return x;
    endfunction

    function automatic int draw(int range);
        stimulus_state = xorshift(stimulus_state);
        return int'(stimulus_state % range);
    endfunction

    function automatic real draw_fraction();
        level_state = xorshift(level_state);
        return real'(level_state >> 8) / 16777216.0;
    endfunction

    // ---------------------------------------------------------------------------
    // Array levels and the ideal search
    // ---------------------------------------------------------------------------

    // Model and comparator sum the same code in the same order, so a level
    // never falls between two roundings of one threshold.
    function automatic real dac_level(logic [11:0] code, logic term);
        real level;
        real weight;
        level  = (term === 1'b1) ? TERMINATION : 0.0;
        weight = 1.0;
        for (int i = 0; i < 12; i++) begin
            if (code[i] === 1'b1)
                level = level + weight;
            weight = weight * RADIX;
        end
        return level;
    endfunction

    // bits above the one under test decided, the rest set by the direction
    function automatic logic [11:0] test_code(logic [11:0] decided, int bit_under_test, bit reverse);
        logic [11:0] code;
        for (int i = 0; i < 12; i++)
            if (i > bit_under_test)
                code[i] = decided[i];
            else if (i == bit_under_test)
                code[i] = !reverse;
            else
                code[i] = reverse;
        return code;
    endfunction

    function automatic logic [11:0] search(real level, bit reverse);
        logic [11:0] word;
        word = '0;
        for (int bit_under_test = 11; bit_under_test >= 0; bit_under_test--)
            if (level > dac_level(test_code(word, bit_under_test, reverse), reverse))
                word[bit_under_test] = 1'b1;
        return word;
    endfunction

    // ---------------------------------------------------------------------------
    // Dither
    // ---------------------------------------------------------------------------

    function automatic logic [15:0] lfsr_step(logic [15:0] state);
        return {state[14:0], state[15] ^ state[13] ^ state[12] ^ state[10]};
    endfunction

    // bit 8 forced high when bit 9 is low, so the dither points inwards, and
    // bit 5 always high
    function automatic logic [12:0] dither_code(bit positive, logic [9:0] random);
        logic [9:0] bits;
        bits    = random;
        bits[8] = random[8] | !random[9];
        bits[5] = 1'b1;
        if (positive)
            return {2'b01, ~bits, 1'b1};
        return {2'b10, bits, 1'b0};
    endfunction

    // first step of a restore from a search's last test code
    function automatic logic [11:0] restore_code(bit positive, logic [11:0] code, logic [11:0] target);
        return positive ? code | target : code & target;
    endfunction

    // ---------------------------------------------------------------------------
    // Frame table
    // ---------------------------------------------------------------------------

    function automatic int sample_clocks(bit calibration);
        return calibration ? 4 : 2;
    endfunction

    function automatic int frame_length(bit calibration);
        return calibration ? sample_clocks(1) + 2 * DECISIONS + RESTORE + RESET
                           : sample_clocks(0) + DECISIONS + RESET;
    endfunction

    function automatic int reverse_first(bit calibration);
        return sample_clocks(calibration) + DECISIONS + RESTORE;
    endfunction

    // decision in this clock: 0 to 11 direct, 12 to 23 reverse, or -1
    function automatic int step_of(int position, bit calibration);
        int direct_step;
        int reverse_step;
        direct_step  = position - sample_clocks(calibration);
        reverse_step = position - reverse_first(calibration);
        if (direct_step >= 0 && direct_step < DECISIONS)
            return direct_step;
        if (calibration && reverse_step >= 0 && reverse_step < DECISIONS)
            return DECISIONS + reverse_step;
        return -1;
    endfunction

    // ---------------------------------------------------------------------------
    // Input level and behavioural comparator
    // ---------------------------------------------------------------------------

    real full_scale;
    real zero;
    real level;
    real held;

    // A sixteenth of the levels lie far outside the range, to reach both end
    // codes, and another sixteenth within 3 units of the sampling level.
    function automatic real draw_level();
        real pick;
        pick = draw_fraction();
        if (pick < 1.0 / 32.0)
            return -300.0;
        if (pick < 2.0 / 32.0)
            return full_scale + 300.0;
        if (pick < 4.0 / 32.0)
            return zero - 3.0 + 6.0 * draw_fraction();
        return -10.0 + (full_scale + 20.0) * draw_fraction();
    endfunction

    // The input is sampled against the DAC code at that instant, so the held
    // charge in DAC units is the level plus that code's offset from the
    // sampling code.
    function automatic real held_level(real input_level, logic [11:0] code, logic term);
        return input_level + dac_level(code, term) - zero;
    endfunction

    // The StrongArm resolves RESOLVE after the strobe, and the SR latch
    // holds the last decision until then. While SAMPLE is high the top nodes
    // track the input, so the comparator sees the live level.
    always @(posedge cmpclk) begin : comparator
        logic decision;
        decision = sample ? level > zero : held > dac_level(dacp, termp);
        #RESOLVE;
        outp = decision;
        outn = !decision;
    end

    // ---------------------------------------------------------------------------
    // Clock with stops
    // ---------------------------------------------------------------------------

    // Edges fall on a grid of half periods from time zero. Every other event
    // of the stimulus is placed at least 1 ns off that grid.
    bit running = 1'b1;

    always #HALF
        if (running)
            clk = !clk;

    // ---------------------------------------------------------------------------
    // Frame model
    // ---------------------------------------------------------------------------

    int          enable_edges;
    bit          model_ena;
    bit          precharge;
    bit          first_sampled;
    bit          calibration;
    int          position;
    logic [11:0] direct_word;
    logic [11:0] reverse_word;
    int          normal_frames;
    int          calibration_frames;
    logic [15:0] model_lfsr;
    logic [9:0]  frame_random;
    bit          frame_sign;
    real         strobe_level;
    logic [12:0] frame_dither;
    int          positive_frames;
    int          negative_frames;
    int          range_checks;

    // EN low powers down at once. Only the release waits, for two falling
    // edges of the clock.
    always @(negedge en) begin
        enable_edges  = 0;
        model_ena     = 1'b0;
        first_sampled = 1'b0;
        model_lfsr    = LFSR_SEED;
    end

    always @(negedge clk) begin
        if (en === 1'b1) begin
            if (model_ena) begin
                if (precharge) begin
                    precharge   = 1'b0;
                    calibration = 1'b0;
                    position    = frame_length(0) - 1;
                end else if (position == frame_length(calibration) - 1) begin
                    position    = 0;
                    calibration = mode;
                    if (calibration) begin
                        calibration_frames++;
                        frame_random = model_lfsr[9:0];
                        repeat (16)
                            model_lfsr = lfsr_step(model_lfsr);
                    end else begin
                        normal_frames++;
                    end
                end else begin
                    position++;
                end
            end else begin
                enable_edges++;
                if (enable_edges == 2) begin
                    model_ena = 1'b1;
                    precharge = 1'b1;
                end
            end
        end
    end

    // In most calibration frames the level stays put from the sign strobe to
    // the sampling instant, as a slow input would. In the others it moves,
    // so that the sign and the sampled level can disagree.
    bit level_kept;

    always @(negedge clk) begin
        #(HALF / 2);
        if (model_ena && !precharge && calibration && position == SIGN_STROBE + 1)
            level_kept = draw_fraction() < LEVEL_KEPT;
        if (!(level_kept && model_ena && !precharge && calibration &&
              position > SIGN_STROBE && position < sample_clocks(1)))
            level = draw_level();
    end

    // held charge of the controller's own sampling code
    always @(negedge sample) begin
        held = held_level(level, dacp, termp);
        if (model_ena && !precharge && calibration && position == sample_clocks(1) - 1)
            check_range(held);
    end

    // sign strobe of a calibration frame: the live level against the centre
    always @(posedge clk) begin
        if (model_ena && !precharge && calibration && position == SIGN_STROBE) begin
            strobe_level = level;
            frame_sign   = level > zero;
            frame_dither = dither_code(frame_sign, frame_random);
        end
    end

    // end of sampling: the held level and both searches of it
    always @(posedge clk) begin : sampling_end
        real sampled;
        if (model_ena && !precharge && position == sample_clocks(calibration) - 1) begin
            if (calibration)
                sampled = held_level(level, frame_dither[12:1], frame_dither[0]);
            else
                sampled = held_level(level, SAMPLING_CODE, 1'b0);
            direct_word   = search(sampled, 1'b0);
            reverse_word  = search(sampled, 1'b1);
            first_sampled = 1'b1;
            if (calibration) begin
                if (frame_sign)
                    positive_frames++;
                else
                    negative_frames++;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Expected outputs
    // ---------------------------------------------------------------------------

    logic        expect_sample, expect_rsttop, expect_holdlsb, expect_cmpclk;
    logic        expect_ena, expect_vcmstart, expect_term, expect_valid, expect_dir;
    logic [11:0] expect_dac, expect_dout;
    int          expect_step;

    task automatic predict();
        int  length;
        int  sampling;
        bit  high;
        bit  reverse;
        int  step;
        high            = clk === 1'b1;
        expect_ena      = model_ena;
        expect_vcmstart = model_ena && !first_sampled;
        expect_cmpclk   = 1'b0;
        expect_dac      = SAMPLING_CODE;
        expect_term     = 1'b0;
        expect_valid    = 1'b0;
        expect_dir      = 1'b0;
        expect_dout     = 'x;
        expect_step     = -1;

        // power-down
        if (!model_ena) begin
            expect_sample  = 1'b0;
            expect_rsttop  = 1'b1;
            expect_holdlsb = 1'b1;
            return;
        end

        // enable clock: top nodes released, LSB nodes still held
        if (precharge) begin
            expect_sample  = 1'b0;
            expect_rsttop  = 1'b0;
            expect_holdlsb = 1'b1;
            return;
        end

        // Sampling of the next frame starts half a clock before it, and
        // ends half a clock before the first decision's code is set.
        length         = frame_length(calibration);
        sampling       = sample_clocks(calibration);
        expect_sample  = position < sampling - 1 || (position == sampling - 1 && !high) ||
                         (position == length - 1 && high);
        expect_holdlsb = position == length - 1 || position == 0 || (position == 1 && !high) ||
                         (position == length - 2 && high);
        expect_rsttop  = position == length - 2;

        // sign strobe, then the dither code from the decision to the end of
        // sampling and again between the searches
        if (calibration && position == SIGN_STROBE)
            expect_cmpclk = high;
        if (calibration && ((position >= DITHER_FIRST && position < sampling) ||
                            (position > sampling + DECISIONS && position < reverse_first(1)))) begin
            expect_dac  = frame_dither[12:1];
            expect_term = frame_dither[0];
        end

        // Each restore moves first the plates that take the top away from its
        // held input, then the rest a clock later.
        if (calibration && position == sampling + DECISIONS) begin
            expect_dac  = restore_code(frame_sign, test_code(direct_word, 0, 1'b0), frame_dither[12:1]);
            expect_term = frame_dither[0];
        end
        if (calibration && position == reverse_first(1) + DECISIONS)
            expect_dac = restore_code(frame_sign, test_code(reverse_word, 0, 1'b1), SAMPLING_CODE);

        step = step_of(position, calibration);
        if (step >= 0) begin
            reverse       = step >= DECISIONS;
            expect_step   = step;
            expect_cmpclk = high;
            expect_dac    = test_code(reverse ? reverse_word : direct_word, 11 - step % DECISIONS, reverse);
            expect_term   = reverse;
        end

        // word in the clock after the last decision of each search
        if (position == sampling + DECISIONS) begin
            expect_valid = 1'b1;
            expect_dout  = direct_word;
        end
        if (calibration && position == reverse_first(1) + DECISIONS) begin
            expect_valid = 1'b1;
            expect_dir   = 1'b1;
            expect_dout  = reverse_word;
        end
    endtask

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------

    int  failures;
    int  checks;
    int  words_checked;
    int  direct_words;
    int  reverse_words;
    int  strobes;
    bit  word_seen;
    time event_time;
    time last_check;
    time output_changed;
    int  changes [9];
    string names [9] = '{"SAMPLE", "RSTTOP", "HOLDLSB", "CMPCLK", "ENA", "VCMSTART",
                         "TERMP", "TERMN", "VALID"};

    wire [45:0] outputs = {sample, rsttop, holdlsb, cmpclk, ena, vcmstart,
                           dacp, dacn, termp, termn, dout, dir, valid};

    always @(outputs)  output_changed = $time;
    always @(sample)   changes[0]++;
    always @(rsttop)   changes[1]++;
    always @(holdlsb)  changes[2]++;
    always @(cmpclk)   changes[3]++;
    always @(ena)      changes[4]++;
    always @(vcmstart) changes[5]++;
    always @(termp)    changes[6]++;
    always @(termn)    changes[7]++;
    always @(valid)    changes[8]++;

    always @(posedge cmpclk) strobes++;

    task automatic fail(string what);
        failures++;
        if (failures <= REPORTED)
            $display("mismatch at %0.3f ns: %s (enabled %0d, calibration %0d, clock %0d, clk %b)",
                     $time / 1000.0, what, model_ena, calibration, position, clk);
    endtask

    task automatic compare(string name, logic seen, logic wanted);
        if (seen !== wanted)
            fail($sformatf("%s is %b, model %b", name, seen, wanted));
    endtask

    task automatic compare_code(string name, logic [11:0] seen, logic [11:0] wanted);
        if (seen !== wanted)
            fail($sformatf("%s is %b, model %b", name, seen, wanted));
    endtask

    task automatic check();
        predict();
        checks++;

        compare     ("SAMPLE",   sample,   expect_sample);
        compare     ("RSTTOP",   rsttop,   expect_rsttop);
        compare     ("HOLDLSB",  holdlsb,  expect_holdlsb);
        compare     ("CMPCLK",   cmpclk,   expect_cmpclk);
        compare     ("ENA",      ena,      expect_ena);
        compare     ("VCMSTART", vcmstart, expect_vcmstart);
        compare_code("DACP",     dacp,     expect_dac);
        compare_code("DACN",     dacn,     ~expect_dac);
        compare     ("TERMP",    termp,    expect_term);
        compare     ("TERMN",    termn,    !expect_term);
        compare     ("VALID",    valid,    expect_valid);
        if (expect_valid) begin
            compare_code("DOUT", dout, expect_dout);
            compare     ("DIR",  dir,  expect_dir);
            if (!word_seen) begin
                word_seen = 1'b1;
                words_checked++;
                if (expect_dir)
                    reverse_words++;
                else
                    direct_words++;
            end
        end else begin
            word_seen = 1'b0;
        end

        // Outputs move only in the time step of a clock or input edge, and a
        // control line moves at most once there.
        if (output_changed > last_check && output_changed != event_time)
            fail($sformatf("an output changed at %0.3f ns, away from any edge", output_changed / 1000.0));
        for (int i = 0; i < 9; i++) begin
            if (changes[i] > 1)
                fail($sformatf("%s glitched (%0d changes in one time step)", names[i], changes[i]));
            changes[i] = 0;
        end
        last_check = $time;
    endtask

    // An input within the range stays within it once the controller's
    // dither is added, whenever the sign strobe saw the level that was
    // sampled.
    task automatic check_range(real sampled);
        if (strobe_level != level || level < 0.0 || level > full_scale)
            return;
        range_checks++;
        if (sampled < 0.0 || sampled > full_scale)
            fail($sformatf("level %0.2f sampled as %0.2f, outside 0 to %0.2f", level, sampled, full_scale));
    endtask

    // The toggle of probe asks for a check while the clock is stopped.
    bit probe = 1'b0;

    always @(clk or en or mode or outp or outn or probe) begin
        event_time = $time;
        #1;
        check();
    end

    // ---------------------------------------------------------------------------
    // First word after EN
    // ---------------------------------------------------------------------------

    time enabled_at;
    bit  awaiting_word;
    bit  clock_kept;
    int  wakeups_checked;

    always @(posedge en) begin
        enabled_at    = $time;
        awaiting_word = 1'b1;
        clock_kept    = running;
    end

    always @(negedge en)
        awaiting_word = 1'b0;

    always @(posedge valid) begin
        if (awaiting_word && clock_kept) begin
            wakeups_checked++;
            if ($time - enabled_at > FIRST_WORD * PERIOD)
                fail($sformatf("first word %0.1f clocks after EN", real'($time - enabled_at) / PERIOD));
        end
        awaiting_word = 1'b0;
    end

    // ---------------------------------------------------------------------------
    // Stimulus
    // ---------------------------------------------------------------------------

    int mode_changes;
    int drops_running;
    int drops_in_decision;
    int drops_stopped_high;
    int drops_stopped_low;
    int releases_interrupted;
    int releases_stopped;
    int stopped_checks;

    // a delay from a falling edge to at least 1 ns away from either edge
    function automatic int inside_clock();
        int delay;
        delay = 1000 + draw(HALF - 2000);
        return draw(2) != 0 ? delay + HALF : delay;
    endfunction

    task automatic stop_clock(bit high);
        if (high)
            @(posedge clk);
        else
            @(negedge clk);
        #1000;
        running    = 1'b0;
        clock_kept = 1'b0;
    endtask

    task automatic wait_stopped(int duration);
        repeat (4) begin
            #(duration / 4);
            probe = !probe;
            stopped_checks++;
        end
    endtask

    task automatic restart_clock();
        #(1000 + draw(HALF));
        running = 1'b1;
    endtask

    task automatic drop_enable();
        if (model_ena) begin
            if (!running && clk)
                drops_stopped_high++;
            else if (!running)
                drops_stopped_low++;
            else
                drops_running++;
            if (expect_step >= 0)
                drops_in_decision++;
        end
        en = 1'b0;
    endtask

    // EN rises at a random point of a clock, and in one release of eight it
    // falls again before ENA can rise.
    task automatic wake();
        @(negedge clk);
        #(inside_clock());
        en = 1'b1;
        if (draw(8) == 0) begin
            @(negedge clk);
            #(inside_clock() / 2);
            en = 1'b0;
            releases_interrupted++;
            @(negedge clk);
            #(inside_clock());
            en = 1'b1;
            clock_kept = 1'b1;
        end
    endtask

    // MODE moves mid-clock, held for whole episodes or toggled often
    task automatic operate();
        int clocks;
        int rate;
        clocks = draw(10) == 0 ? 1 + draw(18) : 24 + draw(400);
        rate   = draw(3) == 0 ? 0 : 2 + draw(40);
        repeat (clocks) begin
            @(negedge clk);
            if (rate != 0 && draw(rate) == 0) begin
                #(inside_clock());
                mode = !mode;
                if (model_ena)
                    mode_changes++;
            end
        end
    endtask

    task automatic power_down();
        int variant;
        variant = draw(4);

        // clock running
        if (variant == 0) begin
            @(negedge clk);
            #(inside_clock());
            drop_enable();
            repeat (1 + draw(40)) @(negedge clk);
        end

        // clock stopped high or low as EN falls
        if (variant == 1 || variant == 2) begin
            stop_clock(variant == 1);
            wait_stopped(1000 + draw(3 * PERIOD));
            drop_enable();
            wait_stopped(1000 + draw(10 * PERIOD));
            restart_clock();
            repeat (1 + draw(10)) @(negedge clk);
        end

        // clock stopped while EN is low, and EN released while stopped
        if (variant == 3) begin
            @(negedge clk);
            #(inside_clock());
            drop_enable();
            repeat (draw(6)) @(negedge clk);
            stop_clock(draw(2) != 0);
            wait_stopped(1000 + draw(10 * PERIOD));
            en = 1'b1;
            releases_stopped++;
            wait_stopped(1000 + draw(10 * PERIOD));
            restart_clock();
        end
    endtask

    // ---------------------------------------------------------------------------
    // Run
    // ---------------------------------------------------------------------------

    task automatic tally(string name, int count);
        $display("%s = %0d", name, count);
        if (count == 0) begin
            failures++;
            $display("not covered: %s", name);
        end
    endtask

    initial begin
        stimulus_state = SEED;
        level_state    = SEED ^ 32'h9e37_79b9;
        full_scale     = dac_level(12'hfff, 1'b1);
        zero           = dac_level(SAMPLING_CODE, 1'b0);
        model_lfsr     = LFSR_SEED;
        level          = draw_level();
        en             = 1'b0;
        mode           = 1'b0;
        outp           = 1'b0;
        outn           = 1'b1;

        // Outputs settle from their initial values at time zero, which is
        // neither a glitch nor a strobe.
        #1;
        foreach (changes[i])
            changes[i] = 0;
        strobes = 0;

        repeat (4) @(negedge clk);
        for (int episode = 0; episode < EPISODES; episode++) begin
            if (!en)
                wake();
            operate();
            power_down();
        end
        repeat (4) @(negedge clk);

        $display("episodes = %0d", EPISODES);
        tally("checks",               checks);
        tally("words_checked",        words_checked);
        tally("direct_words",         direct_words);
        tally("reverse_words",        reverse_words);
        tally("strobes",              strobes);
        tally("normal_frames",        normal_frames);
        tally("calibration_frames",   calibration_frames);
        tally("positive_frames",      positive_frames);
        tally("negative_frames",      negative_frames);
        tally("range_checks",         range_checks);
        tally("mode_changes",         mode_changes);
        tally("drops_running",        drops_running);
        tally("drops_in_decision",    drops_in_decision);
        tally("drops_stopped_high",   drops_stopped_high);
        tally("drops_stopped_low",    drops_stopped_low);
        tally("releases_interrupted", releases_interrupted);
        tally("releases_stopped",     releases_stopped);
        tally("stopped_checks",       stopped_checks);
        tally("wakeups_checked",      wakeups_checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
