module clock_gate (
    input  CLK,
    input  GATE,
    output GCLK
);

    sky130_fd_sc_hd__dlclkp_1 gate_cell (
        .CLK(CLK),
        .GATE(GATE),
        .GCLK(GCLK)
    );

endmodule
