// Trim bench only. With FORCE high, CAL and DAC come from FORCE_CAL and
// FORCE_CODE while the sequencer keeps running, so one netlist serves both
// the calibration and a slow DAC sweep. With FORCE_WINDOW high as well,
// FORCE_CODE counts from the lowest code of a window around the trip code
// that the calibration found.
//   din:  CLK RST_N WAKE_CAL TEST MARGIN[2] MARGIN[1] MARGIN[0] COMP
//         FORCE FORCE_WINDOW FORCE_CAL FORCE_CODE[4] .. FORCE_CODE[0]
//   dout: CAL DAC[4] DAC[3] DAC[2] DAC[1] DAC[0] READY SO
// din[15] and dout[7] are the first pins of the d_cosim instance.
module trim_cosim (
    input  logic [15:0] din,
    output logic [7:0]  dout
);

    // window of WINDOW codes from BELOW under the trip code r + 1, which
    // stands MARGIN - 1 codes under the threshold code
    localparam int WINDOW = 10;
    localparam int BELOW = 6;

    logic [7:0] sequenced;
    logic [4:0] held;
    int lowest;

    sar_cosim sequencer (
        .din(din[15:8]),
        .dout(sequenced)
    );

    wire       force_on = din[7];
    wire       force_window = din[6];
    wire       force_cal = din[5];
    wire [4:0] force_code = din[4:0];
    wire [2:0] margin = din[11:9];

    // threshold code r + MARGIN as forcing starts
    always_ff @(posedge force_on) held <= sequenced[6:2];

    // the window stays inside the dac range
    always_comb begin
        lowest = int'(held) - int'(margin) + 1 - BELOW;
        if (lowest < 0) lowest = 0;
        if (lowest > 32 - WINDOW) lowest = 32 - WINDOW;
    end

    wire [4:0] code = force_window ? 5'(lowest) + force_code : force_code;

    assign dout = force_on ? {force_cal, code, sequenced[1:0]} : sequenced;

endmodule
