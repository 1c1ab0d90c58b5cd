module sar_sequencer (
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

    typedef enum logic [2:0] {
        IDLE,
        WAIT,
        STEP,
        CHECK,
        SETTLE
    } state_t;

    state_t     state;
    logic       gated_clk;
    logic [1:0] wake_sync, test_sync;
    logic       wake_seen, test_seen;
    logic       pending, pending_test;
    logic [3:0] count;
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
    // COMP is taken on the falling edge half a cycle before the end of a SAR
    // step and used on the next rising edge, which leaves 3.5 cycles of
    // settling and half a cycle for a metastable sample to resolve.
    always_ff @(negedge gated_clk or negedge RST_N)
        if (!RST_N)
            comp_sample <= 1'b0;
        else
            comp_sample <= COMP;

    // The final check takes COMP on the rising edge that ends each of its
    // steps, 4 cycles after the code changed, and uses it one cycle later.
    always_ff @(posedge gated_clk or negedge RST_N)
        if (!RST_N)
            comp_end <= 1'b0;
        else
            comp_end <= COMP;

    // sar decision
    wire [4:0] result = comp_sample ? DAC : DAC & ~mask;
    wire       step_end = count == 4'd3;

    // final check
    // The comparator can still hold the decision of a large opposite step, so
    // r and r + 1 are decided again, each after a one-code step from below as
    // in the slow sweep. Code 0 or 31 is repeated at the ends of the range.
    wire [4:0] lower_code = sar_code == 5'd0 ? 5'd0 : sar_code - 5'd1;
    wire [4:0] upper_code = sar_code == 5'd31 ? 5'd31 : sar_code + 5'd1;
    wire       upper_below = comp_end && sar_code != 5'd31;
    wire       finish = state == CHECK && count == 4'd12;

    // threshold
    wire [4:0] raw = !below ? lower_code : upper_below ? upper_code : sar_code;
    wire       zero_trips = !below && sar_code == 5'd0;
    wire [5:0] trip = zero_trips ? 6'd0 : {1'b0, raw} + 6'd1;
    wire [5:0] threshold = {1'b0, raw} + 6'd1 + {3'b000, MARGIN};
    wire       range_flag = zero_trips || raw == 5'd31 || threshold[5];

    // sequence
    always_ff @(posedge gated_clk or negedge RST_N)
        if (!RST_N) begin
            state <= IDLE;
            count <= 4'd0;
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
            count <= count + 4'd1;
            frame <= frame << 1;

            case (state)
                IDLE:
                    if (start) begin
                        state <= WAIT;
                        count <= 4'd0;
                        CAL <= 1'b1;
                        READY <= 1'b0;
                        DAC <= 5'b10000;
                        mask <= 5'b10000;
                        test_mode <= pending_test;
                    end

                WAIT:
                    if (count == 4'd15) begin
                        state <= STEP;
                        count <= 4'd0;
                    end

                STEP:
                    if (step_end && !mask[0]) begin
                        count <= 4'd0;
                        DAC <= result | (mask >> 1);
                        mask <= mask >> 1;
                    end else if (step_end) begin
                        state <= CHECK;
                        count <= 4'd0;
                        sar_code <= result;
                        DAC <= result == 5'd0 ? 5'd0 : result - 5'd1;
                    end

                CHECK:
                    if (count == 4'd3)
                        DAC <= sar_code;
                    else if (count == 4'd7)
                        DAC <= upper_code;
                    else if (count == 4'd8)
                        below <= comp_end;

                SETTLE:
                    if (count == 4'd7) begin
                        state <= IDLE;
                        READY <= !flag;
                    end

                default:
                    ;
            endcase

            // result, with the previous code kept after a range flag
            if (finish) begin
                state <= SETTLE;
                count <= 4'd0;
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
