bisquarewake datasheet
======================

bisquarewake is a 2.45 GHz on-off-keyed wake-up receiver for SKY130, delivered as a hard macro. It receives
250 kb/s from a 1.62 V to 1.98 V supply over -20 C to 85 C. RFIN is DC-coupled to the gate of a common-source
nfet_01v8 detector in weak inversion, whose square-law current is compared with that of a 16-unit stacked
replica. Each detector drives a shunt-feedback TIA. A 5-transistor OTA comparator with a current-starved output
inverter gives DOUT. A 5-bit current-steering DAC in the replica path, above a pedestal, sets the threshold. It
is trimmed on each die by a successive-approximation sequencer, which places the threshold MARGIN LSBs above
the no-input level, the first of them as a current during the calibration and the rest as codes. The DAC's units stand above a diode of the same units by a ratio of matched
resistors times gate voltages, so the LSB holds at the poly corners and falls about 1.43 times from -20 C to
85 C. The pedestal is made of the same units on a lower tap of that divider, so it rises with temperature as
the replica's excess over the detector does, and the nominal die trips near code 15 at every corner.

::

   antenna 25R - Cblock 22p - L (Q 35) - RFIN = G --+-- pad+ESD 75f (board)
                                                    +-- detector -- XS - TIA - YS --+
                          VB -- Rb -----------------+                               comparator - DOUT
                          VB -- Scal (CAL, limiter) +                               |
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
     - demodulated data, valid while READY is high, into at most 20 fF (the sequencer's input included)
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
62.5 fF to 65.4 fF at 2.45 GHz over the five corners, with a conductance of 30.0 uS to 38.6 uS
(``benches/tune.sp``, run by ``signoff sim`` at each corner at commit ecf4751, outside CI). The benches use
30.37 nH, the centre between the corners, kept at every corner, so each corner's figures include its own
detuning. The inductor, with the board's own parasitics, must be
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
100 us after VDD is up. A rising edge of WAKE_CAL or TEST, seen through two flops, starts a calibration. CAL closes
the calibration switch, which holds the detector gate at its bias, and sinks a calibration offset of 1.15 LSB from
the detector path: one DAC unit and a guard of 0.15 LSB, eight units in series. The sequencer then runs a 5-step
SAR from the MSB. Each step is decided by a majority of 3 comparator samples taken one clock cycle apart, 6 cycles
a step. The result r and the code above it are then decided once more, after one-code steps from below, each by a
majority of 63 samples. The threshold code r + MARGIN is applied, CAL opens, and READY rises 191 cycles after CAL
rose (about 195 us from the request pin at 1 MHz), unless the range flag is set. The range flag is raised when
code 0 already trips, when r is 31 or when the threshold code exceeds 31, and the previous code then stays in
force.

Because the offset holds one LSB, the trip code r + 1 already stands at least one LSB of current above the
no-input level and is the threshold at MARGIN 1, so no DAC step, short or long, stands between the floor and the
threshold. In test mode the sequencer sends a start bit, the range flag and the trip code r + 1 (MSB first) on SO
after CAL opens. On an ideal DAC the no-input level lies 1.15 to 2.15 LSB of current below the trip code. SO stays
low in a WAKE_CAL calibration. RST_N returns the sequencer to idle at any step, and a request that arrives during
a calibration or a frame starts one more calibration once it is complete. The timing in clock edges, the frame and
the behaviour of each pin in each state are given in the note on the calibration sequencer's operation.

The calibration must be repeated at least every 100 ms, because flicker noise and drift move the trip point.
MARGIN 1 is the setting for which the rows below are given. A larger margin lowers the false-wake rate and
costs sensitivity. MARGIN 0 gives the code below the trip code, which stands 0.15 to 1.15 LSB above the no-input
level on an ideal DAC and less where the step into the trip code is long, so it is not a receive setting.

DOUT follows the RF envelope by about the comparator's delay (1.6 to 1.7 us, see Model), so each bit is read
3.5 us after it starts at RFIN, as in the receive rows, and no earlier. A read at mid-bit errs.

Current
-------

At 1.8 V, 27 C, typical, the receive bench draws 12.99 uA from VDD and IBIAS together with CLK running, of which
the DAC's reference takes about 0.5 uA. VB's four detector units draw 3 uA more than the single unit before the
limiter; the rest of the 4.24 uA added since commit 97d138c, the limiter's among it, was not broken down.
The sequencer is simulated in d_cosim there and draws nothing, so its share is taken from the routed netlist.
With its clock gated after READY it draws 0.52 uA at 1 MHz (``flow/idle_power.tcl`` on the typical library, run
by the flow bench), for 13.51 uA in all.

Strong input
------------

A strong-signal limiter closes Scal once YS stands n U_T ln 2 (20 to 30 mV) above YR or XS falls more than
n U_T ln 3 below XR, and then clamps XS with about 190 times its sensor's excess, so that a strong mark neither
collapses XS nor leaves G's shift in the spaces after it. Scal's gate has 0.5 pF, which lets the loop settle
within a few cycles of a -20 dBm mark; with 0.25 pF it relaxed at about 1 MHz through the marks (see the notes on
the limiter and on its relaxation). CAL still closes Scal fully, and Scal's gate falls below 0.2 V 6.2 us after
CAL opens at ss, 85 C, before READY rises. The project row strong_input, the receive pattern 011000 at -20 dBm
at ss, 85 C after self-calibration, read 6 of 6 bits in the clean-clone CI run at commit d4fa25a, with DOUT at
15 mV at the decision of the first space after the marks and G - VB at -0.0, 2568.5, 1544.0, -2.5, -8.9 and 0.5 uV
at decisions 0 to 5. The receive deck does not print its code. The trim bench's nominal die at ss, 85 C calibrates
to code 17, 2.10 LSB of current above its floor, where on the circuit of commit 9de559e it took code 16, 1.08 LSB
above it (the trim bench at commit 86d964d). At commit 9de559e the first space after the marks read high (DOUT
1.29 V at its decision): G was back within about 12 uV of VB 0.5 us after the marks, but YS - YR needed about 2 us
to come back below the threshold and the comparator's first stage, at 0 V in a mark, about 1.7 us more. The
limiter did not change between the two runs, so a die whose threshold stands near its floor is not shown to read
that space, which the pending list holds.

``make strong`` runs the same pattern at -40, -30 and -20 dBm at every corner. It was last run at commit 9de559e,
before the calibration offset took its whole unit. Its own run there (``STRONG_JOBS=4``, at the lowest priority
beside the CI run) reached the receive bench's 90-minute limit on its first four runs, so each corner and power was
run by ``signoff sim signoff/bisquarewake.toml receive`` of the same bench at the same commit, and ss, 85 C at
-20 dBm is the CI run at that commit. The table gives the bits right, the bits in error (0 to 5 of the pattern
011000) and G - VB at each decision in uV. Every run but the CI row's read the pattern without an error.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power
     - Bits right
     - Bits in error
     - G - VB at decisions 0 to 5 (uV)
   * - tt
     - -40 dBm
     - 6 of 6
     - none
     - -0.0, 72.0, 2248.4, -2.4, -0.3, 0.0
   * - tt
     - -30 dBm
     - 6 of 6
     - none
     - -0.0, 42.6, 1177.0, -8.5, -0.5, -0.0
   * - tt
     - -20 dBm
     - 6 of 6
     - none
     - -0.0, 331.4, 470.1, -12.4, -1.4, -0.0
   * - ss, -20 C
     - -40 dBm
     - 6 of 6
     - none
     - -0.0, 3179.5, 1931.2, -0.9, -2.9, 0.6
   * - ss, -20 C
     - -30 dBm
     - 6 of 6
     - none
     - -0.0, 911.4, 889.8, -8.8, -3.2, 0.6
   * - ss, -20 C
     - -20 dBm
     - 6 of 6
     - none
     - -0.0, 2235.8, 2237.5, -6.3, -6.6, 0.7
   * - ss, 85 C
     - -40 dBm
     - 6 of 6
     - none
     - -0.0, 8041.9, 2791.6, 5.6, -5.3, 0.7
   * - ss, 85 C
     - -30 dBm
     - 6 of 6
     - none
     - -0.0, 172.9, 1255.3, -1.4, -6.6, 0.6
   * - ss, 85 C
     - -20 dBm
     - 5 of 6
     - 3
     - -0.0, 2474.3, 1537.6, -3.6, -9.6, 0.4
   * - ff, -20 C
     - -40 dBm
     - 6 of 6
     - none
     - -0.0, 53.8, 1563.4, -2.5, -0.1, -0.0
   * - ff, -20 C
     - -30 dBm
     - 6 of 6
     - none
     - -0.0, 1035.6, 1006.6, -9.9, -0.2, -0.0
   * - ff, -20 C
     - -20 dBm
     - 6 of 6
     - none
     - -0.0, 198.1, 365.7, -13.3, -0.4, -0.0
   * - ff, 85 C
     - -40 dBm
     - 6 of 6
     - none
     - -0.0, 223.9, 2488.6, 3.3, -0.1, -0.0
   * - ff, 85 C
     - -30 dBm
     - 6 of 6
     - none
     - -0.0, 2595.0, 1515.1, -7.0, -0.3, -0.0
   * - ff, 85 C
     - -20 dBm
     - 6 of 6
     - none
     - -0.0, 609.0, 599.9, -12.4, -0.9, -0.0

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
the gate. Both parts are fitted as a power law through the two powers. The shift's build-up in a mark and what
is left of it at a later decision are taken from the chain's own response to a carrier-free current step of
30 nA from VB into G, read at YS - YR from 10 ns to 4 us and after 14 us, so VB's diode and the TIA are
included. A mark is decided at the receive bench's sampling point, 3.5 us into the bit, less the comparator's
measured delay, so a bit that the comparator decides late counts as an error. A space carries what a settled
run of marks leaves at that instant.

Marks are judged at the highest trimmed threshold over dies: one LSB of quantisation, the calibration offset
(which holds the first LSB of MARGIN) and MARGIN's further codes, plus three sigmas of the calibration's decision
spread. Spaces, with that memory, are judged at the lowest: the offset and MARGIN's further codes less three
sigmas. A majority of 63 samples narrows the white part of
the noise by the square root of pi / 126, while the part below 20 kHz holds still through a calibration and is
not narrowed. With equal marks and spaces the raw error rate is

.. math::

   \mathrm{BER} = \tfrac{1}{2} Q\!\left(\frac{T_\mathrm{low} - m}{\sigma}\right)
   + \tfrac{1}{2} Q\!\left(\frac{s - T_\mathrm{high}}{\sigma}\right)

with T_low and T_high the lowest and highest thresholds above the no-input level, m the memory, s the signal at
the decision instant and sigma the noise in the band, all referred to the detector current. The sensitivity is the lowest input power at which the
BER falls to 1e-3. The noise is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in transient. The model's sensitivity is that of the nominal die. The spread of the signal over dies,
which follows Rb's mismatch, is carried by the yield sweep below.

The model's baseband step after a 0.2 us mark at -50 dBm is compared with the same step of the whole chain on
transistors (model_agreement).

The model states an error rate only up to -50 dBm, the power at which its step is compared with the
transistors; the upper end of the input range is the receive bench's (see Strong input). It prints the rate at
-55 and -50 dBm at each threshold, and the sensitivity judged as before, at the highest threshold alone, and at
the average threshold.

Results
-------

det_core is simulated extracted (capacitance only) and the other blocks from their schematics, with the top
level's estimated wire loads. Every figure comes from the sign-off in the clean-clone CI run at commit d4fa25a unless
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
   * - Sensitivity at BER 1e-3, marks at the highest and spaces at the lowest trimmed threshold
     - at most -55 dBm
     - not reached up to -50 dBm
     - not reached up to -50 dBm
     - tt, ss, 85 C, ff, 85 C
     - model
     - met only at ss, -20 C (-55.20 dBm) and ff, -20 C (-55.37 dBm), pending
   * - Sensitivity, stretch
     - at most -62 dBm
     - not reached up to -50 dBm
     - not reached up to -50 dBm
     - tt, ss, 85 C, ff, 85 C
     - model
     - not measured (stretch)
   * - Model against transistors, step at -50 dBm
     - within 1.5 dB
     - -0.91 dB
     - -1.01 dB
     - ff, 85 C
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
     - 12.99 uA
     -
     - tt
     - transistors
     - met
   * - Receive current, stretch
     - at most 8 uA
     - 12.99 uA
     -
     - tt
     - transistors
     - missed (stretch)
   * - Trimmed threshold above the no-input level in current, 30 dies
     - at least 1 LSB
     -
     - 1.15 LSB
     - ss, -20 C, die 30
     - transistors
     - met
   * - Signal at -55 dBm above the threshold, 30 dies
     - at least 0 LSB
     -
     - 0.54 LSB
     - ss, 85 C, die 11
     - transistors
     - met
   * - Sequencer code against a slow sweep, nominal die
     - within 1 LSB
     - 0 LSB
     - 0 LSB
     - all five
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
     - 64.0 deg
     - 60.9 deg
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
     - 44.2 ns
     -
     - slow library
     - flow
     - met
   * - Hold slack, 5% derate
     - at least 0 ns
     - 0.091 ns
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
   * - Receive pattern 011000 at -20 dBm after self-calibration
     - 6 bits
     -
     - 6 bits
     - ss, 85 C
     - met
   * - Detector minus replica current at V_X, drawn core alone
     - -110 to -15 nA
     - -53.1 nA
     - -25.4 nA
     - ss, -20 C
     - met
   * - Detector current under -50 dBm with Scal closed, 30 dies
     - within 0.25 LSB
     -
     - 0.060 LSB
     - ss, -20 C, die 10
     - met
   * - Gate shift from Scal's charge once READY is high, 30 dies
     - within 0.1 LSB
     -
     - -0.016 LSB
     - ss, 85 C, die 18
     - met
   * - Least threshold above the no-input level that each die's DAC steps and offset leave at any trip code,
       30 dies
     - at least 1 LSB
     -
     - 1.12 LSB
     - ss, -20 C, die 19
     - met
   * - No-input code of the nominal die
     - 14 to 16
     - 15.50
     - 14.46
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
     - 0.08 dB
     - ss, -20 C
     - met

The model's figures at each corner, from the same run. Sensitivity judges marks at the highest trimmed
threshold and spaces at the lowest; "not reached" means that the error rate stays above 1e-3 at every power up to
-50 dBm. At -50 dBm the spaces after a run of marks err a quarter to two fifths of the time at the lowest
threshold at every corner, so at ss, -20 C and ff, -20 C the error rate falls below 1e-3 near -55 dBm and rises
above it again before -50 dBm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sensitivity
     - Highest threshold alone
     - Average threshold
     - Signal at -55 dBm
     - LSB
     - Noise
     - Comparator delay
     - Step error
     - Spaces in error at -55 dBm, lowest threshold
     - The same at -50 dBm
     - Shift left at the decision
   * - tt
     - not reached
     - -54.77 dBm
     - -56.14 dBm
     - 17.2 nA
     - 5.36 nA
     - 1.09 nA
     - 1.73 us
     - -0.91 dB
     - 2.1e-3
     - 0.33
     - 16%
   * - ss, -20 C
     - -55.20 dBm
     - -55.22 dBm
     - -56.60 dBm
     - 22.4 nA
     - 6.58 nA
     - 1.10 nA
     - 1.59 us
     - -0.26 dB
     - 2.9e-4
     - 0.40
     - 18%
   * - ss, 85 C
     - not reached
     - -53.75 dBm
     - -55.13 dBm
     - 12.4 nA
     - 4.61 nA
     - 1.05 nA
     - 1.71 us
     - -0.54 dB
     - 5.6e-3
     - 0.32
     - 18%
   * - ff, -20 C
     - -55.37 dBm
     - -55.42 dBm
     - -56.78 dBm
     - 22.6 nA
     - 6.28 nA
     - 1.15 nA
     - 1.71 us
     - -0.81 dB
     - 7.1e-4
     - 0.37
     - 15%
   * - ff, 85 C
     - not reached
     - -54.05 dBm
     - -55.42 dBm
     - 12.7 nA
     - 4.45 nA
     - 1.09 nA
     - 1.70 us
     - -1.01 dB
     - 6.7e-3
     - 0.24
     - 15%

Over the 30 dies at ss, 1.62 V the settled -55 dBm signal is 18.8 to 24.4 nA at -20 C and 11.1 to 14.4 nA at 85 C.
The no-input level has a sigma of 4.05 codes (26.8 nA) at -20 C and 4.74 codes (21.9 nA) at 85 C, so the 15 codes
either side of the centre span 3.70 and 3.16 sigmas. The LSB, the DAC's full scale over 31, is 6.38 to 6.83 nA and
4.50 to 4.75 nA, and differs between dies by 1.7% and 1.4% sigma. Rb spreads from 29.1 kOhm to 47.3 kOhm and from
23.9 kOhm to 34.3 kOhm. The threshold stands 1.15 to 2.24 LSB and 1.16 to 2.16 LSB of current above the no-input
level, and the signal 0.85 to 2.14 LSB and 0.54 to 1.50 LSB above the threshold. The calibration offset, read from
the shift between the sweeps with CAL high and low, is 1.12 to 1.24 LSB, and no DAC step stands between it and the
threshold. The sequencer's code matches the slow sweep on 27 of 30 dies at -20 C and on 21 of 30 at 85 C. On the
others it ends one code below the sweep, because its final checks decide later after each code step than the sweep
reads.

Yield
-----

``make yield`` runs the model bench at the five corners and then draws 2000 dies at each slow corner, each with
its own no-input level, signal in LSB (both with the mean and sigma of the trim rows' 30 dies) and decision
error (from the model's spread). A die is dead when its threshold code leaves the DAC range. The figures below
come from ``make yield TRIM_RUNS=...`` with the trim dies of the clean-clone CI run at commit 97d138c and seed 1,
with the model of that commit, which judged marks and spaces at the highest threshold; it was not run again
with the model that judges spaces at the lowest.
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

The rows that are not met stand in ``signoff/pending`` with their reasons. Judged with spaces at the lowest
trimmed threshold, the sensitivity meets -55 dBm on the nominal die at ss, -20 C and ff, -20 C only, and at tt,
ss, 85 C and ff, 85 C the error rate reaches 1e-3 at no power up to -50 dBm, because 15% to 18% of Rb's shift is
left at the next decision against the tail's budget of 0.65 us at 85 C. Judged at the highest threshold alone it
misses by up to 1.25 dB at ss, 85 C, after eleven recorded attempts (design notes on the sensitivity at the slow
and hot corners, on the DAC reference set by a ratio of resistors, on the calibration offset and the threshold's
guard, and on Rb's spread over dies). At 85 C the -55 dBm signal at the decision instant is 2.5 to 2.7 LSB
against a highest threshold of about 2.5 LSB, so the row is out of reach with the 5-bit DAC. The receive pattern
at -20 dBm reads 6 of 6 bits at ss, 85 C, with the nominal die's threshold 2.10 LSB above its floor, and a die
calibrated nearer its floor is not shown to read it (see Strong input). Rb is still 36 of the 37 to 38 uS at RFIN, and the
macro input is 0.4 fF over its 65 fF. Rb's spread over dies is 0.54 to 0.60 of the earlier one rather than half,
because the input's capacitance budget binds. At 85 C the DAC range spans fewer offset sigmas than the 3.5 asked
of it, because a larger LSB there would leave the weakest die's signal below its threshold. The model puts 0.18%
to 0.54% of calibrations less than 1 LSB above the floor. The trim and receive benches' carrier runs were not
checked for their time step, a whole calibration under a -50 dBm pattern has not been run, and the clean-clone CI
run took 209.5 CPU-minutes against 200.
