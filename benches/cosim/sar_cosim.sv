// d_cosim lists a vector from its top bit down, so din[7] is the first input
// of the instance and dout[7] the first output.
//   din:  CLK RST_N WAKE_CAL TEST MARGIN[2] MARGIN[1] MARGIN[0] COMP
//   dout: CAL DAC[4] DAC[3] DAC[2] DAC[1] DAC[0] READY SO
module sar_cosim (
    input  logic [7:0] din,
    output logic [7:0] dout
);

    logic       cal;
    logic [4:0] code;
    logic       ready;
    logic       serial;

    sar_sequencer sequencer (
        .CLK(din[7]),
        .RST_N(din[6]),
        .WAKE_CAL(din[5]),
        .TEST(din[4]),
        .MARGIN(din[3:1]),
        .COMP(din[0]),
        .CAL(cal),
        .DAC(code),
        .READY(ready),
        .SO(serial)
    );

    assign dout = {cal, code, ready, serial};

endmodule
