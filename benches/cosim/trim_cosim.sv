// Trim bench only. With FORCE high, CAL and DAC come from FORCE_CAL and
// FORCE_CODE while the sequencer keeps running, so one netlist serves both
// the calibration and a slow DAC sweep.
//   din:  CLK RST_N WAKE_CAL TEST MARGIN[2] MARGIN[1] MARGIN[0] COMP
//         FORCE FORCE_CAL FORCE_CODE[4] .. FORCE_CODE[0]
//   dout: CAL DAC[4] DAC[3] DAC[2] DAC[1] DAC[0] READY SO
// din[14] and dout[7] are the first pins of the d_cosim instance.
module trim_cosim (
    input  logic [14:0] din,
    output logic [7:0]  dout
);

    logic       cal;
    logic [4:0] code;
    logic       ready;
    logic       serial;

    sar_sequencer sequencer (
        .CLK(din[14]),
        .RST_N(din[13]),
        .WAKE_CAL(din[12]),
        .TEST(din[11]),
        .MARGIN(din[10:8]),
        .COMP(din[7]),
        .CAL(cal),
        .DAC(code),
        .READY(ready),
        .SO(serial)
    );

    wire       force_on = din[6];
    wire       force_cal = din[5];
    wire [4:0] force_code = din[4:0];

    assign dout = force_on ? {force_cal, force_code, ready, serial} : {cal, code, ready, serial};

endmodule
