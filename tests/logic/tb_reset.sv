`timescale 1ns / 1ps

module tb_reset;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       WAKE_CAL = 1'b0;
    logic       TEST = 1'b0;
    logic [2:0] MARGIN = 3'd1;
    logic       CAL;
    logic [4:0] DAC;
    logic       READY;
    logic       SO;
    logic       run_clock = 1'b0;

    // comparator stand-in, trip between codes 9 and 10
    wire COMP = DAC < 5'd10;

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

    always #500 if (run_clock) CLK = ~CLK;

    int samples = 0;
    logic [7:0] unknown = 8'd0;

    task automatic sample();
        logic [7:0] outputs;

        outputs = {CAL, DAC, READY, SO};
        samples++;
        for (int i = 0; i < 8; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
        if (^outputs === 1'bx)
            $display("unknown at %0t: CAL %b DAC %b READY %b SO %b", $time, CAL, DAC, READY, SO);
    endtask

    task automatic run(input int n);
        repeat (n) begin
            @(negedge CLK);
            sample();
        end
    endtask

    initial begin
        // reset applied before any clock edge
        // RST_N starts high and falls, because the asynchronous reset of a
        // flop model acts on an edge and not on a level held from time zero.
        #1 RST_N = 1'b0;
        #1 sample();

        run_clock = 1'b1;
        run(5);

        RST_N = 1'b1;
        run(10);

        // a calibration in each mode
        WAKE_CAL = 1'b1;
        run(110);
        WAKE_CAL = 1'b0;
        TEST = 1'b1;
        run(110);
        TEST = 1'b0;
        run(10);

        // reset again, during the sar
        WAKE_CAL = 1'b1;
        run(40);
        #100 RST_N = 1'b0;
        #1 sample();
        run(3);
        RST_N = 1'b1;
        run(10);

        $display("reset samples %0d unknown bits %08b", samples, unknown);
        $display("reset unknowns %0d", $countones(unknown));
        $finish;
    end

endmodule
