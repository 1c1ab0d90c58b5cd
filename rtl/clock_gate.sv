module clock_gate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

    logic enable;

    always_latch
        if (!CLK)
            enable = GATE;

    assign GCLK = CLK & enable;

endmodule
