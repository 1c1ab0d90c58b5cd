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
        ZERO,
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

    // comparator sample
    // COMP is taken on the falling edge half a cycle before the end of a step
    // and used on the next rising edge, which leaves 3.5 cycles of settling
    // and half a cycle for a metastable sample to resolve.
    always_ff @(negedge gated_clk or negedge RST_N)
        if (!RST_N)
            comp_sample <= 1'b0;
        else
            comp_sample <= COMP;

    // sar decision and threshold
    wire [4:0] result = comp_sample ? DAC : DAC & ~mask;
    wire       zero_trips = (state == ZERO) && !comp_sample;
    wire [4:0] raw = (state == ZERO) ? 5'd0 : result;
    wire [5:0] trip = zero_trips ? 6'd0 : {1'b0, raw} + 6'd1;
    wire [5:0] threshold = {1'b0, raw} + 6'd1 + {3'b000, MARGIN};
    wire       range_flag = zero_trips || raw == 5'd31 || threshold[5];
    wire       step_end = count == 4'd3;
    wire       finish = step_end && ((state == STEP && mask[0] && result != 5'd0) || state == ZERO);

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
                    end else if (step_end && result == 5'd0) begin
                        state <= ZERO;
                        count <= 4'd0;
                        DAC <= 5'd0;
                    end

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
