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

    logic [7:0] sequenced;

    sar_cosim sequencer (
        .din(din[14:7]),
        .dout(sequenced)
    );

    wire       force_on = din[6];
    wire       force_cal = din[5];
    wire [4:0] force_code = din[4:0];

    assign dout = force_on ? {force_cal, force_code, sequenced[1:0]} : sequenced;

endmodule
