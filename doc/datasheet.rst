bisquarewake datasheet
======================

bisquarewake is a 2.45 GHz on-off-keyed wake-up receiver for SKY130, delivered as a hard macro. RFIN is
DC-coupled to the gate of a common-source nfet_01v8 detector in weak inversion, whose square-law current is
compared with that of a 16-unit stacked replica. Each detector drives a shunt-feedback TIA. A 5-transistor OTA
comparator with a current-starved output inverter gives DOUT. A 5-bit current-steering DAC in the replica path,
above a pedestal, sets the threshold. It is trimmed on each die by a successive-approximation sequencer, which
places the threshold MARGIN LSBs above the comparator's trip point.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - RFIN
     - in
     - RF from the pad, DC-coupled to the detector gate (biased near 0.5 V inside)
   * - IBIAS
     - in
     - 1 uA reference current into the macro
   * - CLK
     - in
     - sequencer clock, 1 MHz nominal
   * - RST_N
     - in
     - asynchronous reset, active low
   * - WAKE_CAL
     - in
     - calibration request, rising edge
   * - TEST
     - in
     - production self-test request, rising edge
   * - MARGIN[2:0]
     - in
     - static threshold margin in LSB, 1 by default
   * - DOUT
     - out
     - demodulated data, valid while READY is high
   * - READY
     - out
     - calibration finished with the code in range, receiver listening
   * - SO
     - out
     - start bit, range flag and trip code in test mode

Application
-----------

The board places a 22 pF DC-block capacitor and a series inductor of Q 35 between the antenna and RFIN. The
inductor resonates with the pad and ESD capacitance (75 fF) and the macro's own input capacitance, which is
62.7 fF to 65.8 fF at 2.45 GHz over the five corners (64.2 fF at typical, ``benches/tune.sp``). The benches use
30.3 nH, centred between the values that the corners call for (30.0 nH to 30.6 nH) and kept at every corner.
Because RFIN is DC-coupled, a production tester must leave RFIN open or AC-coupled during the self-test.

The detector gate takes its bias from VB through Rb, a short MOS whose nominal value is 14 kOhm to 32 kOhm
over the corners. Rb rectifies the carrier, so during a mark the gate rises by about 1 mV at -50 dBm. With the
board's 22 pF this rise settles in about 1.1 us at typical and adds to the detector's own conversion, nearly
doubling the baseband signal. The board capacitor must therefore stay near 22 pF, because a much larger one
stretches the rise over more than a bit.

Operation
---------

After VDD reaches its level the bias needs about 50 us to settle. A calibration request must come at least
100 us after VDD is up. A rising edge of WAKE_CAL or TEST starts a calibration, which takes about 61 clock
cycles up to READY. CAL closes the calibration switch, which holds the detector gate at its bias, and sinks a
quarter-LSB calibration offset from the detector path. The sequencer then runs a 5-step SAR from the MSB with 4
cycles a step, decides its result r and the code above it once more after one-code steps, and applies the
threshold code r + 1 + MARGIN. READY rises 8 cycles after CAL opens, unless the range flag is set. The calibration must be repeated at least every 100 ms, because flicker noise and drift move the
trip point.

The sequencer's timing, its range flag and its test-mode frame are described in the note on the calibration
sequencer's operation.

Results
-------

det_core is simulated extracted (capacitance only) and the other blocks from their schematics. The figures come
from the sign-off in the clean-clone CI run at commit d94ea52, and the README carries the whole table of rows. In
brief, the receiver recovers the 6-bit pattern at -50 dBm at all five corners and at -55 dBm at typical, after
its own calibration. The receive current is 8.31 uA at 1.8 V, 27 C, and the TIA phase margin is at least 86.6
degrees at every corner. The trim rows are met on 30 dies at each slow corner. The sensitivity, which needs the
model, and the no-input code of the nominal die stand in ``signoff/pending``.

Current at 1.8 V, 27 C, typical, with CLK running, from the receive bench (VDD and IBIAS together): 8.31 uA. The
sequencer is simulated in d_cosim and draws no current there, so its share (0.2 uA in the plan) is not in this
figure.
