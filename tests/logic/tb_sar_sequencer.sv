`timescale 1ns / 1ps

module tb_sar_sequencer;

    localparam int PERIOD = 1000;

    // sequence in rising edges from the rise of CAL
    localparam int SAR_SAMPLES = 3;
    localparam int FINAL_SAMPLES = 63;
    localparam int WAIT_CYCLES = 16;
    localparam int SAR_STEP = SAR_SAMPLES + 3;
    localparam int CHECK_START = WAIT_CYCLES + 5 * SAR_STEP + 4;
    localparam int CHECK_STEP = FINAL_SAMPLES + 3;
    localparam int CAL_CYCLES = CHECK_START + 2 * CHECK_STEP + 1;
    localparam int FRAME_BITS = 8;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       WAKE_CAL;
    logic       TEST;
    logic [2:0] MARGIN = 3'd1;
    logic       COMP;
    logic       CAL;
    logic [4:0] DAC;
    logic       READY;
    logic       SO;

    sar_sequencer dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .WAKE_CAL(WAKE_CAL),
        .TEST(TEST),
        .MARGIN(MARGIN),
        .COMP(COMP),
        .CAL(CAL),
        .DAC(DAC),
        .READY(READY),
        .SO(SO)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // comparator and tia model
    // The TIA output follows the DAC code with a 0.5 us time constant, so a
    // comparator sampled early in a step reads the previous code. level is the
    // no-input level, and CAL adds one LSB and a guard to it.
    localparam real CAL_OFFSET = 1.25;
    real level = 16.3;
    real settled = 0.0;
    real overdrive = 0.0;

    // With memory set, COMP is the sign of a state that moves 2.5 per us and
    // LSB of overdrive between -1 and 1, so a decision at 0.1 LSB against the
    // previous one takes 4 us.
    real swing = 0.0;
    bit  memory = 1'b0;

    // slow sweep of the model alone, with the sequencer idle
    bit  sweeping = 1'b0;
    int  sweep_code = 0;

    logic decision = 1'b0;

    always #20 begin
        settled = settled + ((sweeping ? sweep_code : DAC) - settled) * 0.0392;
        overdrive = level + ((sweeping || CAL) ? CAL_OFFSET : 0.0) - settled;
        swing = swing + overdrive * 0.05;
        if (swing > 1.0)
            swing = 1.0;
        if (swing < -1.0)
            swing = -1.0;
        decision = memory ? swing > 0.0 : overdrive > 0.0;
    end

    // one comparator sample a cycle
    // Bit n of upsets inverts COMP from a quarter cycle before the n-th rising
    // edge after CAL rises to a quarter cycle before the next one. That window
    // holds one falling edge, where a SAR step samples, and one rising edge,
    // where the final check samples.
    logic [CAL_CYCLES:0] upsets = '0;
    logic flip = 1'b0;
    int   window = 0;

    always @(negedge CLK) begin
        #(PERIOD / 4);
        window = CAL ? window + 1 : 0;
        flip = CAL && window <= CAL_CYCLES && upsets[window];
    end

    assign COMP = decision ^ flip;

    function automatic int sar_cycle(input int step, input int sample);
        return WAIT_CYCLES + step * SAR_STEP + 3 + sample;
    endfunction

    function automatic int check_cycle(input int upper, input int sample);
        return CHECK_START + upper * CHECK_STEP + 4 + sample;
    endfunction

    // bookkeeping
    int checks = 0;
    int failures = 0;
    int misses = 0;
    int cal_rises = 0;
    int good_code = 0;
    int gated_edges = 0;

    always @(posedge CAL)
        cal_rises++;

    always @(posedge dut.gated_clk)
        gated_edges++;

    always @(negedge CLK)
        if (RST_N && CAL && READY) begin
            failures++;
            $display("FAIL READY high while CAL high at %0t", $time);
        end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // a known disagreement, listed and counted apart from the failures
    task automatic miss(input bit ok, input string what);
        if (!ok) begin
            misses++;
            $display("MISS %s", what);
        end
    endtask

    // smallest code at which the memoryless comparator is low with CAL high
    function automatic int first_low_of(input real lvl);
        for (int c = 0; c < 32; c++)
            if (!(c < lvl + CAL_OFFSET))
                return c;
        return 32;
    endfunction

    task automatic cycles(input int n);
        repeat (n) @(negedge CLK);
    endtask

    // request pins, driven at falling edges
    bit wake_hold = 1'b0;
    bit test_hold = 1'b0;
    int wake_left = 0;
    int test_left = 0;
    int wake_delay = 0;
    int test_delay = 0;

    always @(negedge CLK) begin
        if (wake_left > 0) wake_left--;
        if (test_left > 0) test_left--;
        if (wake_delay == 1) wake_left = 2;
        if (test_delay == 1) test_left = 2;
        if (wake_delay > 0) wake_delay--;
        if (test_delay > 0) test_delay--;
    end

    assign WAKE_CAL = wake_hold || wake_left > 0;
    assign TEST = test_hold || test_left > 0;

    task automatic pulse(input bit test, input int width);
        if (test) test_left = width; else wake_left = width;
    endtask

    task automatic pulse_later(input bit test, input int delay);
        if (test) test_delay = delay; else wake_delay = delay;
    endtask

    // one calibration, from the rise of CAL to the end of the settle window
    int         seen_length;
    logic [4:0] seen_code;
    logic [7:0] seen_frame;
    int         seen_frame_bits;
    int         so_during_cal;
    logic       seen_ready;
    logic [4:0] seen_final;

    task automatic watch(input string name);
        for (int i = 0; i < 12 && !CAL; i++)
            @(negedge CLK);
        check(CAL === 1'b1, $sformatf("%s: CAL did not rise", name));
        check(READY === 1'b0, $sformatf("%s: READY high with CAL", name));

        seen_length = 0;
        so_during_cal = 0;
        while (CAL === 1'b1 && seen_length < CAL_CYCLES + 20) begin
            so_during_cal += SO;
            @(negedge CLK);
            seen_length++;
        end
        check(seen_length == CAL_CYCLES, $sformatf("%s: CAL high %0d cycles", name, seen_length));
        check(so_during_cal == 0, $sformatf("%s: SO high in %0d cycles with CAL high", name, so_during_cal));
        seen_code = DAC;

        seen_frame = 8'd0;
        seen_frame_bits = 0;
        for (int i = 0; i < FRAME_BITS; i++) begin
            seen_frame = {seen_frame[6:0], SO};
            seen_frame_bits += SO;
            check(READY === 1'b0, $sformatf("%s: READY early", name));
            @(negedge CLK);
        end
        check(SO === 1'b0, $sformatf("%s: SO still high after the frame", name));
        seen_ready = READY;
        seen_final = DAC;
    endtask

    // outcome against the first low code of a slow sweep
    task automatic judge(input int first_low, input int m, input bit test, input string name);
        int r, threshold;
        bit zero, flag;

        zero = first_low == 0;
        r = zero ? 0 : first_low - 1;
        threshold = r + m;
        flag = zero || r == 31 || threshold > 31;

        check(seen_code == (flag ? good_code : threshold),
              $sformatf("%s: DAC %0d after CAL, expected %0d (first low code %0d margin %0d)",
                        name, seen_code, flag ? good_code : threshold, first_low, m));
        if (test)
            check(seen_frame == {1'b1, flag, 6'(first_low)},
                  $sformatf("%s: SO frame %b, expected 1 %b %06b", name, seen_frame, flag, 6'(first_low)));
        else
            check(seen_frame_bits == 0, $sformatf("%s: SO frame outside test mode", name));
        check(seen_ready === !flag, $sformatf("%s: READY %b with flag %b", name, seen_ready, flag));
        check(seen_final == seen_code, $sformatf("%s: DAC moved after CAL", name));
        if (!flag)
            good_code = threshold;
    endtask

    task automatic follow(input real lvl, input int m, input bit test, input string name);
        watch(name);
        judge(first_low_of(lvl), m, test, name);
    endtask

    task automatic calibrate(input real lvl, input int m, input bit test, input string name);
        level = lvl;
        MARGIN = 3'(m);
        pulse(test, 3);
        follow(lvl, m, test, name);
    endtask

    task automatic quiet(input int n, input string name);
        int rises;

        rises = cal_rises;
        cycles(n);
        check(cal_rises == rises, $sformatf("%s: unexpected calibration", name));
    endtask

    // slow sweep as the trim bench makes it, 4 us a code from 0, CAL high,
    // each decision read 0.1 us before the next code
    task automatic sweep(output int first_low);
        first_low = 32;
        sweeping = 1'b1;
        for (int c = 0; c < 32; c++) begin
            sweep_code = c;
            #3900;
            if (!COMP && first_low == 32)
                first_low = c;
            #100;
        end
        sweeping = 1'b0;
    endtask

    // a die with a comparator that has memory, judged against its own sweep
    // A late die decides after the sweep's reading but before the middle sample
    // of a final check. It is judged against its settled comparator, and the
    // sweep's other code is listed as a miss.
    task automatic recovery(input real trip, input int m, input string name, input bit late = 1'b0);
        int first_low;

        level = trip - CAL_OFFSET;
        MARGIN = 3'(m);
        memory = 1'b1;
        cycles(20);
        pulse(1'b1, 3);
        watch(name);
        sweep(first_low);
        if (late) begin
            judge(first_low_of(level), m, 1'b1, name);
            miss(seen_frame[5:0] == 6'(first_low),
                 $sformatf("%s: trip code %0d, sweep %0d", name, seen_frame[5:0], first_low));
        end else
            judge(first_low, m, 1'b1, name);
        memory = 1'b0;
        cycles(20);
    endtask

    // the same die judged against its settled comparator instead of the sweep
    task automatic settled_recovery(input real trip, input int m, input string name);
        level = trip - CAL_OFFSET;
        MARGIN = 3'(m);
        memory = 1'b1;
        cycles(20);
        pulse(1'b1, 3);
        watch(name);
        judge(first_low_of(level), m, 1'b1, name);
        memory = 1'b0;
        cycles(20);
    endtask

    task automatic reset_pulse();
        #(PERIOD / 4) RST_N = 1'b0;
        #1;
        check(CAL === 1'b0 && DAC === 5'd0 && READY === 1'b0 && SO === 1'b0,
              $sformatf("reset at %0t: outputs CAL %b DAC %b READY %b SO %b", $time, CAL, DAC, READY, SO));
        cycles(3);
        RST_N = 1'b1;
        good_code = 0;
    endtask

    // upset patterns of one decision's samples
    // Sample -1 is the cycle before the first sample and sample N the cycle
    // after the last one, which the decision must not count. The first eight
    // patterns leave a majority of the samples intact, the last two do not.
    localparam int MINORITY_PATTERNS = 8;
    localparam int PATTERNS = 10;
    string pattern_names[PATTERNS] = '{"first", "middle", "last", "first minority", "last minority", "alternate",
                                       "minority and the cycle before", "minority and the cycle after",
                                       "last majority", "first majority"};

    function automatic bit picked(input int pattern, input int count, input int sample);
        int minority;

        minority = (count - 1) / 2;
        case (pattern)
            0: return sample == 0;
            1: return sample == minority;
            2: return sample == count - 1;
            3: return sample >= 0 && sample < minority;
            4: return sample >= count - minority && sample < count;
            5: return sample >= 0 && sample % 2 == 1 && sample < count;
            6: return sample < minority;
            7: return sample >= count - minority;
            8: return sample >= minority && sample < count;
            default: return sample >= 0 && sample <= minority;
        endcase
    endfunction

    task automatic upset_sar(input int step, input int pattern);
        for (int sample = -1; sample <= SAR_SAMPLES; sample++)
            if (picked(pattern, SAR_SAMPLES, sample))
                upsets[sar_cycle(step, sample)] = 1'b1;
    endtask

    task automatic upset_check(input int upper, input int pattern);
        for (int sample = -1; sample <= FINAL_SAMPLES; sample++)
            if (picked(pattern, FINAL_SAMPLES, sample))
                upsets[check_cycle(upper, sample)] = 1'b1;
    endtask

    // trip code of the memoryless comparator with whole decisions inverted
    // (bit n of sar_inverted for SAR step n), following the sequence
    function automatic int upset_trip(input real lvl, input logic [4:0] sar_inverted,
                                      input bit r_inverted, input bit upper_inverted);
        int r, trial;
        bit at_r, at_upper;

        r = 0;
        for (int step = 0; step < 5; step++) begin
            trial = r | (16 >> step);
            if ((trial < lvl + CAL_OFFSET) ^ sar_inverted[step])
                r = trial;
        end
        at_r = (r < lvl + CAL_OFFSET) ^ r_inverted;
        at_upper = (r + 1 < lvl + CAL_OFFSET) ^ upper_inverted;
        if (!at_r)
            return r;
        if (at_upper && r != 31)
            return r + 2;
        return r + 1;
    endfunction

    // a calibration whose comparator samples are upset, judged against the
    // trip code that the sequence gives with the inverted decisions
    task automatic upset_calibrate(input real lvl, input int m, input bit test, input int trip, input string name);
        level = lvl;
        MARGIN = 3'(m);
        pulse(test, 3);
        watch(name);
        judge(trip, m, test, name);
        upsets = '0;
    endtask

    // a request pin raised at a set bit of the next SO frame
    int frame_request = -1;
    bit frame_pin = 1'b0;

    always @(negedge CAL)
        if (frame_request >= 0) begin
            repeat (frame_request + 1) @(negedge CLK);
            if (frame_pin)
                test_left = 2;
            else
                wake_left = 2;
            frame_request = -1;
        end

    // levels at both ends of the range, in LSB
    real range_levels[14] = '{-1.6, -1.3, -1.2, -0.7, -0.2, 0.3, 21.6, 22.3, 22.8, 28.6, 29.3, 29.8, 30.3, 39.0};
    real vote_levels[6] = '{-1.6, -0.7, 16.3, 21.3, 29.8, 30.3};
    real late_offsets[3] = '{0.05, 0.08, 0.12};
    logic [7:0] expected_frame;
    int edges;
    int gap;
    int start_edge;
    int trip;
    string tag;

    initial begin
        cycles(3);
        RST_N = 1'b1;
        cycles(5);

        // a no-input level of 16.3 gives code 18 with MARGIN 1
        calibrate(16.3, 1, 1'b0, "dr3 wake");
        calibrate(16.3, 1, 1'b1, "dr3 test");
        quiet(20, "dr3");

        // range ends, each margin extreme
        for (int m = 0; m < 8; m += 7) begin
            foreach (range_levels[i]) begin
                calibrate(20.3, 1, 1'b0, "dr7 before");
                calibrate(range_levels[i], m, 1'b1, $sformatf("dr7 level %.2f margin %0d", range_levels[i], m));
            end
        end

        // every level and margin
        for (int c = -2; c < 34; c++)
            for (int m = 0; m < 8; m++)
                calibrate(c + 0.3, m, 1'b0, $sformatf("sweep level %.2f margin %0d", c + 0.3, m));

        // trip points 0.05 LSB either side of each code
        for (int c = -1; c < 33; c++) begin
            calibrate(c - 0.2, (c + 8) % 8, 1'b0, $sformatf("fine level %.2f", c - 0.2));
            calibrate(c - 0.3, (c + 8) % 8, 1'b0, $sformatf("fine level %.2f", c - 0.3));
        end
        quiet(10, "sweep");

        // comparator with memory, trip 0.02 LSB either side of every code boundary
        // A trip 0.02 LSB below a code is decided about 20 us after the step, and
        // so is code 0 of a trip 0.02 LSB above it, which the sweep reaches from
        // the threshold code with the comparator's memory low.
        for (int c = 0; c < 33; c++) begin
            recovery(c - 0.02, c % 8, $sformatf("memory trip %.2f", c - 0.02), 1'b1);
            recovery(c + 0.02, c % 8, $sformatf("memory trip %.2f", c + 0.02), c == 0);
        end

        // trips 0.17 LSB below a code, whose decision at the first code above the
        // trip comes between 3.5 and 3.9 us after a one-code step
        recovery(15.83, 1, "memory trip 15.83");
        recovery(16.83, 1, "memory trip 16.83");

        // trips 0.05 to 0.12 LSB below a code, decided 4.9 to 10 us after a
        // one-code step, so after the sweep's reading and before the middle
        // sample of a final check
        for (int c = 16; c < 18; c++)
            foreach (late_offsets[i])
                settled_recovery(c - late_offsets[i], 1, $sformatf("memory trip %.2f settled", c - late_offsets[i]));

        // a minority of upset samples at one decision, then at every decision
        foreach (vote_levels[i])
            for (int pattern = 0; pattern < MINORITY_PATTERNS; pattern++) begin
                trip = first_low_of(vote_levels[i]);
                tag = $sformatf("vote level %.2f %s", vote_levels[i], pattern_names[pattern]);
                for (int step = 0; step < 5; step++) begin
                    upset_sar(step, pattern);
                    upset_calibrate(vote_levels[i], 1, pattern[0], trip, $sformatf("%s sar step %0d", tag, step));
                end
                for (int upper = 0; upper < 2; upper++) begin
                    upset_check(upper, pattern);
                    upset_calibrate(vote_levels[i], 1, pattern[0], trip, {tag, upper ? " check r + 1" : " check r"});
                end
                for (int step = 0; step < 5; step++)
                    upset_sar(step, pattern);
                upset_check(0, pattern);
                upset_check(1, pattern);
                upset_calibrate(vote_levels[i], 1, pattern[0], trip, {tag, " every decision"});
            end

        // a majority of upset samples turns the decision
        // Each case is chosen so that the final check cannot mend the turned
        // decision, which the model of the sequence confirms first.
        check(upset_trip(16.3, 5'b00000, 1'b0, 1'b0) == first_low_of(16.3), "vote model: trip at 16.3");
        for (int pattern = MINORITY_PATTERNS; pattern < PATTERNS; pattern++) begin
            tag = $sformatf("vote %s", pattern_names[pattern]);
            trip = upset_trip(21.3, 5'b00001, 1'b0, 1'b0);
            check(trip != first_low_of(21.3), {tag, ": turn at sar step 0 mended"});
            upset_sar(0, pattern);
            upset_calibrate(21.3, 1, 1'b1, trip, {tag, " sar step 0"});
            trip = upset_trip(16.3, 5'b00010, 1'b0, 1'b0);
            check(trip != first_low_of(16.3), {tag, ": turn at sar step 1 mended"});
            upset_sar(1, pattern);
            upset_calibrate(16.3, 1, 1'b1, trip, {tag, " sar step 1"});
            trip = upset_trip(16.3, 5'b00000, 1'b1, 1'b0);
            check(trip != first_low_of(16.3), {tag, ": turn at r mended"});
            upset_check(0, pattern);
            upset_calibrate(16.3, 1, 1'b1, trip, {tag, " check r"});
            trip = upset_trip(16.3, 5'b00000, 1'b0, 1'b1);
            check(trip != first_low_of(16.3), {tag, ": turn at r + 1 mended"});
            upset_check(1, pattern);
            upset_calibrate(16.3, 1, 1'b1, trip, {tag, " check r + 1"});
        end
        quiet(20, "vote");

        // request while gated
        calibrate(12.3, 1, 1'b0, "gated first");
        edges = gated_edges;
        cycles(30);
        check(gated_edges == edges, "clock not gated after READY");
        calibrate(19.3, 2, 1'b0, "gated second");
        calibrate(7.3, 3, 1'b1, "gated third");
        edges = gated_edges;
        cycles(30);
        check(gated_edges == edges, "clock not gated after the SO frame");

        // request toggled in every state, served once the running calibration ends
        for (int pin = 0; pin < 2; pin++)
            for (int when = 0; when < 4; when++) begin
                int delay;
                real lvl;

                lvl = when == 2 ? -0.7 : 16.3;
                delay = when == 0 ? 5 : when == 1 ? WAIT_CYCLES + 2 * SAR_STEP - 3
                      : when == 2 ? CHECK_START + 10 : CAL_CYCLES + 1;
                tag = $sformatf("dr8 %s in %s", pin ? "TEST" : "WAKE_CAL",
                                when == 0 ? "wait" : when == 1 ? "sar" : when == 2 ? "check" : "settle");
                level = lvl;
                MARGIN = 3'd2;
                pulse(1'b0, 3);
                pulse_later(pin[0], delay + 4);
                follow(lvl, 2, 1'b0, {tag, " first"});
                follow(lvl, 2, pin[0], {tag, " second"});
                quiet(20, tag);
            end

        // both pins together, test mode wins
        level = 9.3;
        MARGIN = 3'd1;
        pulse(1'b0, 3);
        pulse(1'b1, 3);
        follow(9.3, 1, 1'b1, "both pins");
        quiet(20, "both pins");

        // held requests do not restart
        level = 14.3;
        MARGIN = 3'd1;
        wake_hold = 1'b1;
        follow(14.3, 1, 1'b0, "wake held");
        quiet(120, "wake held");
        test_hold = 1'b1;
        cycles(2);
        wake_hold = 1'b0;
        follow(14.3, 1, 1'b1, "test held");
        quiet(120, "test held");
        test_hold = 1'b0;
        cycles(3);

        // reset during the sar
        calibrate(21.3, 1, 1'b0, "before reset");
        level = 5.3;
        wake_hold = 1'b1;
        @(posedge CAL);
        wake_hold = 1'b0;
        cycles(WAIT_CYCLES + 2 * SAR_STEP + 5);
        reset_pulse();
        quiet(80, "reset in sar");
        check(DAC == 5'd0 && !READY, "reset in sar: code not cleared");
        calibrate(5.3, 1, 1'b0, "after reset in sar");

        // request during the so frame, served after READY rises
        // Counted in rising edges from the fall of CAL, a pin that rises in
        // frame bit n is seen on edge n + 3 and starts the next calibration on
        // edge n + 4, or on the edge after READY if that is later.
        for (int pin = 0; pin < 2; pin++)
            for (int bit_index = 0; bit_index < FRAME_BITS; bit_index++) begin
                tag = $sformatf("%s at frame bit %0d", pin ? "TEST" : "WAKE_CAL", bit_index);
                frame_request = bit_index;
                frame_pin = pin[0];
                calibrate(16.3, 1, 1'b1, {tag, " first"});
                gap = 0;
                while (!CAL && gap < 12) begin
                    @(negedge CLK);
                    gap++;
                end
                start_edge = bit_index + 4 > FRAME_BITS + 1 ? bit_index + 4 : FRAME_BITS + 1;
                check(gap == start_edge - FRAME_BITS, $sformatf("%s: CAL rose %0d cycles after READY", tag, gap));
                follow(16.3, 1, pin[0], {tag, " second"});
                quiet(20, tag);
            end

        // reset at each bit of the so frame
        expected_frame = {1'b1, 1'b0, 6'(first_low_of(25.3))};
        for (int bit_index = 0; bit_index < FRAME_BITS; bit_index++) begin
            tag = $sformatf("reset at frame bit %0d", bit_index);
            calibrate(12.3, 1, 1'b0, {tag, " before"});
            level = 25.3;
            pulse(1'b1, 3);
            @(posedge CAL);
            @(negedge CAL);
            cycles(bit_index + 1);
            check(SO === expected_frame[FRAME_BITS - 1 - bit_index], $sformatf("%s: SO %b", tag, SO));
            reset_pulse();
            for (int i = 0; i < FRAME_BITS + 20; i++) begin
                check(SO === 1'b0 && READY === 1'b0 && DAC === 5'd0, $sformatf("%s: outputs after reset", tag));
                @(negedge CLK);
            end
            quiet(60, tag);
            calibrate(25.3, 1, 1'b1, {tag, " after"});
        end

        // pin held high through reset must be seen low first
        wake_hold = 1'b1;
        reset_pulse();
        quiet(60, "held through reset");
        wake_hold = 1'b0;
        cycles(3);
        calibrate(11.3, 1, 1'b0, "after held reset");

        // flagged calibration keeps the previous code
        calibrate(18.3, 4, 1'b0, "flag setup");
        calibrate(31.3, 4, 1'b1, "flag high");
        calibrate(-1.6, 4, 1'b1, "flag low");
        calibrate(18.3, 4, 1'b0, "flag recovery");

        $display("bench checks %0d failures %0d misses %0d", checks, failures, misses);
        $finish;
    end

    // a sequence that never completes counts as one failure
    initial begin
        #(PERIOD * 250000);
        failures++;
        $display("FAIL bench timeout at %0t", $time);
        $display("bench checks %0d failures %0d misses %0d", checks, failures, misses);
        $finish;
    end

endmodule
