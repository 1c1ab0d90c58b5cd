bisquarewake datasheet
======================

bisquarewake is a 2.45 GHz on-off-keyed wake-up receiver for SKY130, delivered as a hard macro. It receives
250 kb/s from a 1.62 V to 1.98 V supply over -20 C to 85 C. RFIN is DC-coupled to the gate of a common-source
nfet_01v8 detector in weak inversion, whose square-law current is compared with that of a 16-unit stacked
replica. Each detector drives a shunt-feedback TIA. A 5-transistor OTA comparator with a current-starved output
inverter gives DOUT. A 5-bit current-steering DAC in the replica path, above a pedestal, sets the threshold. It
is trimmed on each die by a successive-approximation sequencer, which places the threshold MARGIN LSBs above
the comparator's trip point. The DAC's units stand above a diode of the same units by a ratio of matched
resistors times gate voltages, so the LSB holds at the poly corners and falls about 1.43 times from -20 C to
85 C. The pedestal is made of the same units on a lower tap of that divider, so it rises with temperature as
the replica's excess over the detector does, and the nominal die trips near code 15 at every corner.

::

   antenna 25R - Cblock 22p - L (Q 35) - RFIN = G --+-- pad+ESD 75f (board)
                                                    +-- detector -- XS - TIA - YS --+
                          VB -- Rb -----------------+                               comparator - DOUT
                          VB -- Scal (CAL) ---------+                               |
                          VB ----------------- replica -- XR - TIA - YR ------------+
                                       pedestal, DAC[4:0], cal offset
   IBIAS - bias_gen - VB, VBN, VBP            sar_sequencer - CAL, DAC, READY, SO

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
62.0 fF to 64.9 fF at 2.45 GHz over the five corners (``benches/tune.sp``, run by ``signoff sim`` at each corner
at commit 97d138c, outside CI). The benches use 30.57 nH, 0.08 nH above the centre between the corners and kept at
every corner,
so each corner's figures include its own detuning. The inductor, with the board's own parasitics, must be
within 1% of that value. At Q 35 a further 1% error in the resonance costs about 0.5 dB of sensitivity, because
the detector's signal follows the square of the gate voltage.

The detector gate takes its bias from VB through Rb, a short MOS of 27 kOhm to 35 kOhm (nominal over the
corners). Rb rectifies the carrier, so during a mark the gate rises by about 1 mV at -50 dBm. With the board's
22 pF this rise settles in about a microsecond and adds to the detector's own conversion, nearly doubling the
baseband signal. The board capacitor must therefore stay near 22 pF, because a much larger one stretches the
rise over more than a bit.

Because RFIN is DC-coupled, a production tester must leave RFIN open or AC-coupled during the self-test.

Operation
---------

After VDD reaches its level the bias needs about 50 us to settle, and a calibration request must come at least
100 us after VDD is up. A rising edge of WAKE_CAL or TEST, seen through two flops, starts a calibration. CAL
closes the calibration switch, which holds the detector gate at its bias, and sinks a calibration offset of
0.15 LSB from the detector path. The sequencer then runs a 5-step SAR from the MSB. Each step is decided by
a majority of 3 comparator samples taken one clock cycle apart, 6 cycles a step. The result r and the code
above it are then decided once more, after one-code steps from below, each by a majority of 63 samples. The
threshold code r + 1 + MARGIN is applied, CAL opens, and READY rises 191 cycles after CAL rose (about 195 us
from the request pin at 1 MHz), unless the range flag is set. The range flag is raised when code 0 already trips,
when r is 31 or when the threshold code exceeds 31, and the previous code then stays in force.

In test mode the sequencer sends a start bit, the range flag and the trip code r + 1 (MSB first) on SO after
CAL opens. SO stays low in a WAKE_CAL calibration. RST_N returns the sequencer to idle at any step, and a
request that arrives during a calibration or a frame starts one more calibration once it is complete. The
timing in clock edges, the frame and the behaviour of each pin in each state are given in the note on the
calibration sequencer's operation.

The calibration must be repeated at least every 100 ms, because flicker noise and drift move the trip point.
MARGIN 1 is the setting for which the rows below are given. A larger margin lowers the false-wake rate and
costs sensitivity.

Current
-------

At 1.8 V, 27 C, typical, the receive bench draws 8.75 uA from VDD and IBIAS together with CLK running, of which
the DAC's reference takes about 0.5 uA. The sequencer is simulated in d_cosim there and draws nothing, so its
share is taken from the routed netlist. With its clock gated after READY it draws 0.52 uA at 1 MHz
(``flow/idle_power.tcl`` on the typical library, run by the flow bench), for 9.27 uA in all.

Model
-----

The error and noise model (``model/receiver.py``) turns block simulations at each corner into the bit error
rate against input power. Its parameters come from the ``model`` bench, which runs the receiver with the core
extracted and the other blocks as schematics, the code and the calibration pins held.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - comparator trip, LSB and calibration offset
     - DC sweeps of a test current drawn from XS, at codes 16 and 24 and with CAL high
   * - transimpedance and TIA pole
     - AC run at the highest trimmed threshold
   * - TIA step and comparator delay
     - a baseband step of the test current from the highest threshold to the signal at the sensitivity
   * - noise in the band, and its part below 20 kHz
     - .noise from 10 Hz to 500 kHz and to 20 kHz at the highest threshold (an estimate)
   * - detector conversion, RF gain and Rb
     - the first 160 carrier cycles at -55 dBm and at -50 dBm, as in the trim bench, with the largest time step a
       hundredth of a carrier period

The signal under a carrier is the detector's own conversion, which steps at once, plus Rb's rectified shift of
the gate, which settles with Rb and the board capacitor. Both parts are fitted as a power law through the two
powers and pass the TIA. A mark is decided at the receive bench's sampling point, 3.5 us into the bit, less
the comparator's measured delay, so a bit that the comparator decides late counts as an error. A space carries
what a settled run of marks leaves at that instant.

The threshold is taken at its highest over dies: one LSB of quantisation, MARGIN and the calibration offset,
plus three sigmas of the calibration's decision spread. A majority of 63 samples narrows the white part of the
noise by the square root of pi / 126, while the part below 20 kHz holds still through a calibration and is not
narrowed. With equal marks and spaces the raw error rate is

.. math::

   \mathrm{BER} = \tfrac{1}{2} Q\!\left(\frac{T - m}{\sigma}\right) + \tfrac{1}{2} Q\!\left(\frac{s - T}{\sigma}\right)

with T the threshold above the no-input level, m the memory, s the signal at the decision instant and sigma the
noise in the band, all referred to the detector current. The sensitivity is the lowest input power at which the
BER falls to 1e-3. The noise is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in transient. The model's sensitivity is that of the nominal die. The spread of the signal over dies,
which follows Rb's mismatch, is carried by the yield sweep below.

The model's baseband step after a 0.2 us mark at -50 dBm is compared with the same step of the whole chain on
transistors (model_agreement).

At ss, 85 C the model's error rate rises again above about -47 dBm, to 1.9e-8 at -47 dBm, 1.9e-5 at -46 dBm and
7.7e-3 at -45 dBm, and at ss, -20 C to 5.9e-5 and at tt to 2.7e-4 at -45 dBm. After a long run of strong marks Rb's shift and the TIA's
tail still stand near the threshold at the next space's decision instant, which the model takes 1.6 to 1.8 us
before the sampling point, as for a mark. The receive bench's two marks at -50 dBm are decided correctly at every
corner, and no longer run of strong marks is simulated on transistors. The upper end of the input range is
therefore about -45.5 dBm at ss, 85 C in the model, and is not a row of the specification.

Results
-------

det_core is simulated extracted (capacitance only) and the other blocks from their schematics, with the top
level's estimated wire loads. Every figure comes from the sign-off in the clean-clone CI run at commit 97d138c unless
its row says otherwise, and the worst corner is named. The trim rows hold 30 mismatch samples at each slow corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst
     - Where
     - Source
     - Status
   * - Sensitivity at BER 1e-3, highest trimmed threshold
     - at most -55 dBm
     - -54.94 dBm
     - -53.91 dBm
     - ss, 85 C
     - model
     - met only at ss, -20 C, ff, -20 C, pending
   * - Sensitivity, stretch
     - at most -62 dBm
     - -54.94 dBm
     - -53.91 dBm
     - ss, 85 C
     - model
     - missed (stretch)
   * - Model against transistors, step at -50 dBm
     - within 1.5 dB
     - -0.93 dB
     - -0.93 dB
     - tt
     - model and transistors
     - met
   * - 6-bit pattern at -55 dBm, typical
     - 6 bits
     - 6 bits
     -
     - tt
     - transistors
     - met
   * - 6-bit pattern at -50 dBm, every corner
     - 6 bits
     - 6 bits
     - 6 bits
     - all five
     - transistors
     - met
   * - Receive current, 1.8 V, 27 C
     - at most 15 uA
     - 8.75 uA
     -
     - tt
     - transistors
     - met
   * - Receive current, stretch
     - at most 8 uA
     - 8.75 uA
     -
     - tt
     - transistors
     - missed (stretch)
   * - Trimmed threshold above the no-input level, 30 dies
     - at least 1 LSB
     -
     - 1.12 LSB
     - ss, 85 C, die 15
     - transistors
     - met
   * - Signal at -55 dBm above the threshold, 30 dies
     - at least 0 LSB
     -
     - 0.21 LSB
     - ss, 85 C, die 16
     - transistors
     - met
   * - Sequencer code against a slow sweep
     - within 1 LSB
     - 0 LSB
     - -1 LSB
     - ss, 85 C
     - transistors
     - met
   * - TIA phase margin
     - at least 60 deg
     - 86.9 deg
     - 86.4 deg
     - ss, -20 C
     - transistors
     - met
   * - Bias loop phase margin
     - at least 60 deg
     - 65.4 deg
     - 62.3 deg
     - ff, -20 C
     - transistors
     - met
   * - Logic bench failures
     - 0
     - 0
     -
     -
     - logic
     - met
   * - Unknown outputs after reset
     - 0
     - 0
     -
     -
     - logic
     - met
   * - Route violations
     - 0
     - 0
     -
     -
     - flow
     - met
   * - Setup slack, 5% derate
     - at least 0 ns
     - 44.1 ns
     -
     - slow library
     - flow
     - met
   * - Hold slack, 5% derate
     - at least 0 ns
     - 0.093 ns
     -
     - fast library
     - flow
     - met

.. list-table:: Project rows
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst
     - Where
     - Status
   * - Detector minus replica current at V_X, drawn core alone
     - -110 to -15 nA
     - -53.1 nA
     - -25.4 nA
     - ss, -20 C
     - met
   * - Detector current under -50 dBm with Scal closed, 30 dies
     - within 0.25 LSB
     -
     - 0.21 LSB
     - ss, -20 C, die 10
     - met
   * - Gate shift from Scal's charge once READY is high, 30 dies
     - within 0.1 LSB
     -
     - -0.001 LSB
     - ss, 85 C, die 3
     - met
   * - No-input code of the nominal die
     - 14 to 16
     - 15.48 
     - 14.52 
     - ss, -20 C
     - met
   * - Noise referred to the detector current, 10 Hz to 500 kHz (.noise, an estimate)
     - at most 1.2 nA
     - 1.12 nA
     - 1.17 nA
     - ff, -20 C
     - met
   * - Transimpedance peaking just above the trip
     - at most 3 dB
     - 0.00 dB
     - 0.05 dB
     - ss, -20 C
     - met

The model's figures at each corner, from the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sensitivity
     - Average die
     - Signal at -55 dBm
     - LSB
     - Noise
     - Comparator delay
     - Step error
   * - tt
     - -54.94 dBm
     - -56.32 dBm
     - 17.2 nA
     - 5.36 nA
     - 1.10 nA
     - 1.75 us
     - -0.93 dB
   * - ss, -20 C
     - -55.33 dBm
     - -56.73 dBm
     - 22.0 nA
     - 6.58 nA
     - 1.10 nA
     - 1.59 us
     - -0.23 dB
   * - ss, 85 C
     - -53.91 dBm
     - -55.30 dBm
     - 12.4 nA
     - 4.61 nA
     - 1.05 nA
     - 1.75 us
     - -0.50 dB
   * - ff, -20 C
     - -55.58 dBm
     - -56.96 dBm
     - 22.5 nA
     - 6.28 nA
     - 1.15 nA
     - 1.70 us
     - -0.89 dB
   * - ff, 85 C
     - -54.20 dBm
     - -55.62 dBm
     - 12.8 nA
     - 4.45 nA
     - 1.09 nA
     - 1.78 us
     - -0.77 dB

Over the 30 dies at ss, 1.62 V the settled -55 dBm signal is 17.9 to 23.2 nA at -20 C and 10.7 to 13.7 nA at 85 C.
The no-input level has a sigma of 4.01 codes (26.5 nA) at -20 C and 4.72 codes (21.8 nA) at 85 C, so the 15 codes
either side of the centre span 3.71 and 3.16 sigmas. The LSB is 6.37 to 6.90 nA and 4.48 to 4.78 nA, and differs
between dies by 2.0% and 1.5% sigma. Rb spreads from 29.0 kOhm to 47.2 kOhm and from 23.9 kOhm to 34.3 kOhm. The
threshold stands 1.23 to 2.13 LSB and 1.12 to 2.13 LSB above the no-input level, and the signal 0.65 to 2.03 LSB
and 0.21 to 1.67 LSB above the threshold. The sequencer's code matches the slow sweep on 28 of 30 dies at -20 C and
on 24 of 30 at 85 C. On the others it ends one code below the sweep, because its final checks decide later after
each code step than the sweep reads.

Yield
-----

``make yield`` runs the model bench at the five corners and then draws 2000 dies at each slow corner, each with
its own no-input level, signal in LSB (both with the mean and sigma of the trim rows' 30 dies) and decision
error (from the model's spread). A die is dead when its threshold code leaves the DAC range. The figures below
come from ``make yield TRIM_RUNS=...`` with the trim dies of the clean-clone CI run at commit 97d138c and seed 1.
The worst drawn die reaches -54.60 dBm at -20 C and -53.41 dBm at 85 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Dead dies
     - Reaching -55 dBm
     - Median
     - 99th percentile
   * - ss, -20 C
     - 1 (0.05%)
     - 99.40%
     - -56.40 dBm
     - -55.13 dBm
   * - ss, 85 C
     - 5 (0.25%)
     - 62.70%
     - -55.23 dBm
     - -54.06 dBm

Plots
-----

Each plot is made by ``make plots`` (``doc/plots.py``) from the sign-off in the clean-clone CI run at commit
97d138c, and names its run in a footer. The receive and loop-gain plots rerun that run's decks with their
waveforms written.

.. figure:: ber.png

   Raw bit error rate against input power at the highest trimmed threshold, five corners (model).

.. figure:: trip_codes.png

   Threshold code, no-input level and -55 dBm level of the 30 trim dies at each slow corner (transistors).

.. figure:: receive_tt.png

   The receive transient at typical, -55 dBm: the carrier at RFIN, YR - YS and DOUT (transistors).

.. figure:: loop_gain.png

   Loop gains of both TIAs and of the bias generator's VBP loop at typical (transistors).

.. figure:: det_core_layout.png

   The drawn core: detector, replica and the TIA input devices.

Pending
-------

The rows that are not met stand in ``signoff/pending`` with their reasons. The sensitivity meets -55 dBm on the
nominal die at ss, -20 C and ff, -20 C and misses by up to 1.09 dB at ss, 85 C, after eleven recorded attempts
(design notes on the sensitivity at the slow and hot corners, on the DAC reference set by a ratio of resistors, on
the calibration offset and the threshold's guard, and on Rb's spread over dies). At 85 C the -55 dBm signal at the
decision instant is 2.5 to 2.7 LSB against a highest threshold of about 2.5 LSB, so the row is out of reach with
the 5-bit DAC. Rb's spread over dies is 0.54 to 0.60 of the earlier one rather than half, because the input's
capacitance budget binds. At 85 C the DAC range spans fewer offset sigmas than the 3.5 asked of it, because a
larger LSB there would leave the weakest die's signal below its threshold. The model's error rate rises again
above about -46 dBm at ss, 85 C (see Model), which no row covers, and it puts 0.23% to 0.70% of calibrations
less than 1 LSB above the floor. The trim and receive benches' carrier runs were not checked for their time step,
and a whole calibration under a -50 dBm pattern has not been run.
