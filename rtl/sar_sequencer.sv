module sar_sequencer #(
    parameter int SAR_SAMPLES = 3,
    parameter int FINAL_SAMPLES = 63
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       WAKE_CAL,
    input  logic       TEST,
    input  logic [2:0] MARGIN,
    input  logic       COMP,
    output logic       CAL,
    output logic [4:0] DAC,
    output logic       READY,
    output logic       SO
);

    if (SAR_SAMPLES < 1 || SAR_SAMPLES % 2 == 0 || FINAL_SAMPLES < 1 || FINAL_SAMPLES % 2 == 0) begin : odd_samples
        $error("SAR_SAMPLES and FINAL_SAMPLES must be odd and at least 1");
    end

    function automatic int larger(input int a, input int b);
        return a > b ? a : b;
    endfunction

    // step lengths
    // count is 0 in the cycle after the edge that applies a step's code, and
    // the step ends on the edge at which count reaches its last value.
    localparam int WAIT_LAST = 15;
    localparam int SAR_LAST = SAR_SAMPLES + 2;
    localparam int CHECK_LAST = FINAL_SAMPLES + 2;
    localparam int FINAL_LAST = FINAL_SAMPLES + 3;
    localparam int COUNT_WIDTH = $clog2(larger(WAIT_LAST, larger(SAR_LAST, FINAL_LAST)) + 1);
    localparam int VOTE_WIDTH = $clog2(larger(SAR_SAMPLES, FINAL_SAMPLES) + 1);

    typedef logic [COUNT_WIDTH-1:0] count_t;
    typedef logic [VOTE_WIDTH-1:0] votes_t;

    localparam count_t WAIT_END = count_t'(WAIT_LAST);
    localparam count_t SAR_END = count_t'(SAR_LAST);
    localparam count_t CHECK_END = count_t'(CHECK_LAST);
    localparam count_t FINAL_END = count_t'(FINAL_LAST);
    localparam votes_t SAR_MAJORITY = votes_t'((SAR_SAMPLES + 1) / 2);
    localparam votes_t FINAL_MAJORITY = votes_t'((FINAL_SAMPLES + 1) / 2);

    typedef enum logic [2:0] {
        IDLE,
        WAIT,
        STEP,
        APPROACH,
        CHECK,
        CHECK_NEXT,
        SETTLE
    } state_t;

    state_t     state;
    logic       gated_clk;
    logic [1:0] wake_sync, test_sync;
    logic       wake_seen, test_seen;
    logic       pending, pending_test;
    count_t     count;
    votes_t     votes;
    logic [4:0] mask;
    logic [4:0] code;
    logic       test_mode;
    logic       flag;
    logic       comp_sample;
    logic       comp_end;
    logic [4:0] sar_code;
    logic       below;
    logic [7:0] frame;

    // request edges, on the free-running clock
    // The synchronisers reset high, so a pin held high through reset must be
    // seen low before it can start a calibration.
    wire wake_rise = wake_sync[1] & ~wake_seen;
    wire test_rise = test_sync[1] & ~test_seen;
    wire start = pending & (state == IDLE);

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            wake_sync <= 2'b11;
            test_sync <= 2'b11;
            wake_seen <= 1'b1;
            test_seen <= 1'b1;
            pending <= 1'b0;
            pending_test <= 1'b0;
        end else begin
            wake_sync <= {wake_sync[0], WAKE_CAL};
            test_sync <= {test_sync[0], TEST};
            wake_seen <= wake_sync[1];
            test_seen <= test_sync[1];

            // a request seen during a calibration waits for its end
            if (wake_rise || test_rise) begin
                pending <= 1'b1;
                pending_test <= test_rise || (pending_test && !start);
            end else if (start) begin
                pending <= 1'b0;
                pending_test <= 1'b0;
            end
        end

    // clock gate
    // The gate opens one cycle after a request is latched, so start is seen
    // by both clock domains on the same edge.
    clock_gate gate (
        .CLK(CLK),
        .GATE(pending || state != IDLE),
        .GCLK(gated_clk)
    );

    // comparator samples
    // A SAR step takes COMP on the falling edges from 3.5 cycles after the
    // code changed and counts each sample on the next rising edge, which
    // leaves half a cycle for a metastable sample to resolve.
    always_ff @(negedge gated_clk or negedge RST_N)
        if (!RST_N)
            comp_sample <= 1'b0;
        else
            comp_sample <= COMP;

    // The final check takes COMP on the rising edges from 4 cycles after the
    // code changed and counts each sample one cycle later.
    always_ff @(posedge gated_clk or negedge RST_N)
        if (!RST_N)
            comp_end <= 1'b0;
        else
            comp_end <= COMP;

    // majority decisions
    // votes counts the samples with YR below YS before the last one, which
    // is added as the decision is taken.
    votes_t sar_votes, final_votes;
    assign sar_votes = votes + votes_t'(comp_sample);
    assign final_votes = votes + votes_t'(comp_end);
    wire sar_below = sar_votes >= SAR_MAJORITY;
    wire final_below = final_votes >= FINAL_MAJORITY;

    // sar decision
    wire [4:0] result = sar_below ? DAC : DAC & ~mask;
    wire       step_end = count == SAR_END;

    // final check
    // The comparator can still hold the decision of a large opposite step, so
    // r and r + 1 are decided again, each after a one-code step from below as
    // in the slow sweep. Code 0 or 31 is repeated at the ends of the range.
    wire [4:0] lower_code = sar_code == 5'd0 ? 5'd0 : sar_code - 5'd1;
    wire [4:0] upper_code = sar_code == 5'd31 ? 5'd31 : sar_code + 5'd1;
    wire       upper_below = final_below && sar_code != 5'd31;
    wire       finish = state == CHECK_NEXT && count == FINAL_END;

    // threshold
    // The calibration offset holds one LSB of current besides its guard, so
    // the trip code r + 1 already stands one LSB above the no-input level and
    // MARGIN adds MARGIN - 1 codes to it.
    wire [4:0] raw = !below ? lower_code : upper_below ? upper_code : sar_code;
    wire       zero_trips = !below && sar_code == 5'd0;
    wire [5:0] trip = zero_trips ? 6'd0 : {1'b0, raw} + 6'd1;
    wire [5:0] threshold = {1'b0, raw} + {3'b000, MARGIN};
    wire       range_flag = zero_trips || raw == 5'd31 || threshold[5];

    // sequence
    always_ff @(posedge gated_clk or negedge RST_N)
        if (!RST_N) begin
            state <= IDLE;
            count <= '0;
            votes <= '0;
            mask <= 5'd0;
            DAC <= 5'd0;
            code <= 5'd0;
            CAL <= 1'b0;
            READY <= 1'b0;
            sar_code <= 5'd0;
            below <= 1'b0;
            flag <= 1'b0;
            test_mode <= 1'b0;
            frame <= 8'd0;
        end else begin
            count <= count + 1'b1;
            frame <= frame << 1;

            case (state)
                IDLE:
                    if (start) begin
                        state <= WAIT;
                        count <= '0;
                        votes <= '0;
                        CAL <= 1'b1;
                        READY <= 1'b0;
                        DAC <= 5'b10000;
                        mask <= 5'b10000;
                        test_mode <= pending_test;
                    end

                WAIT:
                    if (count == WAIT_END) begin
                        state <= STEP;
                        count <= '0;
                    end

                STEP:
                    if (step_end) begin
                        count <= '0;
                        votes <= '0;
                        if (!mask[0]) begin
                            DAC <= result | (mask >> 1);
                            mask <= mask >> 1;
                        end else begin
                            state <= APPROACH;
                            sar_code <= result;
                            DAC <= result == 5'd0 ? 5'd0 : result - 5'd1;
                        end
                    end else if (count >= 3) begin
                        votes <= sar_votes;
                    end

                APPROACH:
                    if (count == 3) begin
                        state <= CHECK;
                        count <= '0;
                        DAC <= sar_code;
                    end

                CHECK: begin
                    if (count >= 4)
                        votes <= final_votes;
                    if (count == CHECK_END) begin
                        state <= CHECK_NEXT;
                        count <= '0;
                        DAC <= upper_code;
                    end
                end

                // the last sample at r arrives as r + 1 is applied
                CHECK_NEXT:
                    if (count == 0) begin
                        below <= final_below;
                        votes <= '0;
                    end else if (count >= 4) begin
                        votes <= final_votes;
                    end

                SETTLE:
                    if (count == 7) begin
                        state <= IDLE;
                        READY <= !flag;
                    end

                default:
                    ;
            endcase

            // result, with the previous code kept after a range flag
            if (finish) begin
                state <= SETTLE;
                count <= '0;
                votes <= '0;
                CAL <= 1'b0;
                flag <= range_flag;
                DAC <= range_flag ? code : threshold[4:0];
                if (!range_flag)
                    code <= threshold[4:0];
                frame <= test_mode ? {1'b1, range_flag, trip} : 8'd0;
            end
        end

    assign SO = frame[7];

endmodule
