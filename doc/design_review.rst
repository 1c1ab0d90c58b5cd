Design review
=============

The plan was read by reviewers who had no part in it. They worked cases through it by hand and by arithmetic from
the kit's models; nothing was simulated at that stage. A second reading of the plan and the specification added
DR13 to DR17. The first whole-receiver sign-off (schematic netlists, five corners, 2 x 30 trim samples) was then
read in the same way, and its failing cases are DR18 to DR33. The corner crossings, run once outside CI, added DR34 to DR36, and a reading of the corners, the drawn core and the trim precision added DR37 to DR47. A reading of the model, the DAC reference and the worst die, with runs of the tune, receive and model decks, added DR48 to DR55, and a review of the proposed gate-bias change and the input-range budget added DR56 to DR60. The strong-signal limiter was then reviewed before it was built, by DC, AC and .noise decks of its blocks, which gave DR61 to DR67. A reading of the trim rows in current added DR68. Each finding below names the failing case, its severity, the fix, and the bench or run that covers it.
A finding whose bench is not built yet names the bench that will cover it, and stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Any resistance from the detector gate to an RF ground adds 4kTR noise in band and shunts the tank. With an
       on-chip coupling capacitor and a 0.5 pF gate node the best split reached only -54.9 dBm at 85 C, and a
       res_high_po bias resistor put up to 87 fF on the gate.
     - high
     - RFIN is DC-coupled to the gate, so the board's 22 pF DC-block capacitor is the gate node's baseband
       capacitance. Rb is a short MOS of 14 to 32 kOhm with about 4 fF at the gate, so its rectified shift of
       the gate settles within a bit and adds to the signal (first built as a 1 MOhm device, whose shift outlasted
       five bits).
     - ``noise`` prints the .noise breakdown at each corner, Rb's share among it (0.21 nA at ss, 85 C). R_f's
       share shows that the poly resistors make noise. ``receive`` prints the gate's shift after the pattern's
       longest run of marks.
   * - DR2
     - The stacked replica carries about 6% less current than the detector at the TIA input voltage, because the
       upper devices of each stack see less drain-induced barrier lowering. That is 8 to 9 LSB of systematic
       offset and leaves too little trim range on one side.
     - high
     - The pedestal carries the simulated difference, so a die without mismatch trips near mid-scale.
     - ``benches/det_core.sp`` prints the replica-to-detector difference at each corner; ``trim`` prints the trip
       code at each corner.
   * - DR3
     - The textbook SAR result is one code below the trip code. With a margin of 1 every die would sit 0 to 1 LSB
       above the floor, failing the floor row in every sample while the accuracy row still passed.
     - high
     - The raw result r is the largest code with YR below YS, and the threshold code is r + 1 + MARGIN in 6 bits
       (now r + MARGIN, with one LSB in the calibration offset, DR68).
     - ``logic``: a no-input level of 16.3 LSB gives code 18 with MARGIN 1. ``trim`` compares r + 1 with the slow
       sweep.
   * - DR4
     - With the threshold 1 to 2 LSB above the floor, a die whose trip lies just above a code boundary meets the
       floor row with no slack, and 0.05 LSB of comparator resolution or DNL fails it. A margin of 2 breaks the
       signal row at 85 C.
     - medium
     - A calibration offset of 0.25 LSB is sunk from XS while CAL is high, and the DAC unit current tracks the
       detector signal.
     - ``trim`` prints floor_margin_lsb from an interpolated no-input trip.
   * - DR5
     - Separate ngspice runs with different instance lists draw different mismatch, so the SAR code and the
       no-input level would come from different dies.
     - high
     - Every part of the trim bench runs in one transient on one netlist. Each part reads YR - YS at one fixed code
       with the gate held, and the bench fails when they differ by more than 0.05 LSB.
     - ``trim`` itself, and its unit tests.
   * - DR6
     - A minimum-size calibration switch leaves 29% of the RF on the gate, so a -50 dBm packet during calibration
       moves the trip code by one.
     - medium
     - First built below 300 Ohm with a half-size dummy, which cost 13 fF at the gate. Scal is now an lvt
       device of 0.68 kOhm at typical and 1.3 kOhm at ss, 1.62 V, with no dummy, because its injected charge
       decays with the gate's 1.1 us before READY. The 300 Ohm stand-in row is replaced by the rows of DR27.
     - The project rows scal_carrier and scal_injection (``trim`` at ss at both ends, 30 samples) hold what the
       300 Ohm stood for, and ``bias`` prints scal_ohm. A whole calibration under a -50 dBm pattern is not
       run, and stands in the pending list.
   * - DR7
     - Five SAR steps never test code 0. A die below range reads as in range, code 31 is flagged though valid, and
       a saturated margin is silent.
     - medium
     - A final compare at code 0, and a range flag (code 0 trips, r is 31, or the sum exceeds 31) that holds READY
       low and is sent on SO.
     - ``logic``: levels at codes 0, 1, 30, 31 and beyond, each with MARGIN 0 and 7.
   * - DR8
     - CAL followed the request levels, so a held request clamped the gate while READY was high. Toggles during a
       calibration and RST_N during the SAR were undefined, and the pins had no synchroniser.
     - medium
     - Calibration starts on a synchronised rising edge, always completes, restarts only after the pin was seen
       low, keeps READY low during CAL and keeps the previous code until a new one is complete.
     - ``logic``: each pin toggled in every state, RST_N during the SAR and the shift, a request held high.
   * - DR9
     - With the kit's slope factor and the conversion at this inversion coefficient the 85 C signal at -55 dBm is
       9.9 nA, and the ratio of signal to offset sigma was 0.36 where 0.5 to 0.6 is needed.
     - high
     - DC-coupled input, the 16-unit replica and non-detector offsets below 3 nA raised the ratio to about 0.3 in
       the first sign-off. Rb's settled shift, counted as signal (DR18, DR33), roughly doubles it.
     - ``trim`` at ss_hot and ss_cold with 30 samples runs in CI, met or pending. ``model`` (not built yet) will
       print i_s and the offset sigma at each corner.
   * - DR10
     - The detectors' flicker noise was missing from the noise budget.
     - medium
     - Flicker noise is in the budget, .noise is integrated from 10 Hz, and the datasheet asks for recalibration at
       least every 100 ms.
     - ``noise`` integrates from 10 Hz and prints the flicker share at each corner.
   * - DR11
     - A whole-receiver run on a 2.45 GHz carrier may take 8 to 15 minutes, the trim bench 2 to 3 minutes a sample.
     - medium
     - Short carrier runs, a time step bounded only by the carrier's own accuracy, and every bench timed once.
     - The README lists the CPU time of each bench. CI stays within its time.
   * - DR12
     - A free-running 1 MHz clock on about 20 flops draws about 0.75 uA, and a kit-size output inverter near its
       threshold draws microamps, so the 8 uA stretch goal is missed.
     - medium
     - The sequencer's clock is gated once READY rises, and the comparator's output inverter is long-channel and
       current-starved.
     - ``receive`` prints rx_current_ua at typical. The sequencer's own supply current is not simulated.
   * - DR13
     - One noisy comparison per SAR step can hide a trip 0.4 LSB past balance (7.6% at 85 C). All higher codes trip,
       so the threshold lands one code high, above the -55 dBm signal, in about 1.4% of calibrations. Transients
       are noiseless, so no row shows it.
     - high
     - Decide each SAR step by a majority of spaced comparator samples, and carry the remaining decision noise
       into the model's threshold distribution.
     - ``logic``: a minority of flipped samples at every SAR step and final check leaves the result, and a flipped
       majority turns it. ``model``: the final checks' residual spread, with the detectors' flicker below 20 kHz
       that no majority removes, widens the highest threshold. With 3 samples a step and 15 a final check the
       model puts 0.09% of calibrations below 1 LSB above the floor at ss, 85 C.
   * - DR14
     - The sensitivity row would average BER over a uniform threshold, so it passes while about a fifth of the dies
       (threshold above 8.75 nA at 85 C) exceed 1e-3.
     - high
     - Compute sensitivity_dbm at the highest trimmed threshold (MARGIN plus the calibration offset plus one LSB,
       widened by three sigmas of the calibration's decision spread) and print the average over dies only as
       information.
     - ``model`` prints sensitivity_dbm at the highest threshold and sensitivity_average_dbm beside it at every
       corner.
   * - DR15
     - The comparator is too slow at small overdrive. At 85 C a -55 dBm signal leaves 0.75 mV over the highest
       threshold, and from a rail the OTA moves its output too little within a 4 us bit.
     - high
     - Budget the comparator delay at the smallest required overdrive and measure it on transistors at each
       corner. The model counts late bits as errors.
     - ``benches/comparator.sp`` measures the delay at 0.75 mV and 2 mV at each corner (outside CI). ``model``
       steps the test current at XS from the highest threshold to the signal at the sensitivity, times DOUT
       against the crossing on the transistors at every corner (1.4 to 1.7 us), and takes the signal at the
       sampling point less that delay, so a late bit counts as an error.
   * - DR16
     - The trim margins had no defined no-input level. Counted in codes, or with the sweep taken with CAL high, a die
       that misses the signal passes both trim rows.
     - medium
     - The no-input level is the interpolated DAC injection at which the comparator flips with CAL low and no
       carrier. Both margins are measured from it, and the CAL-high sweep serves only the accuracy row.
     - ``trim``, and its unit tests with a known die.
   * - DR17
     - Gating the whole sequencer clock at READY also stops the request synchronisers, so the next calibration
       request is never seen and READY stays high with a stale threshold.
     - high
     - The request synchronisers and edge detection run on the free-running clock. Only the rest is gated, after
       READY and any SO frame, and a request ungates it.
     - ``logic``: a second calibration after READY is seen and completes.
   * - DR18
     - Rb, a single MOS pseudo-resistor, rectifies the carrier. With 1 MOhm and the board's 22 pF the rise of G
       outlasted a 4 us mark by five bits, so every bit after the first mark read high.
     - high
     - Rb is a short nfet of 14 to 32 kOhm biased from a long reference, so that the shift settles in about 1 us and
       adds to the signal. G's shift in the space after the pattern's longest run of marks is printed in LSB.
     - ``receive`` prints gate_shift_lsb at each corner; receive_typical and ook_pattern.
   * - DR19
     - The pedestal was fixed while the replica's excess over the detector moves from 26 nA at -20 C to 86 nA at 85
       C, so the nominal die tripped at 11.9 at ss, 85 C and 16.4 at ss, -20 C.
     - high
     - The pedestal is now 58 DAC units on a tap of the reference's divider below the reference diode, so its
       current rises with temperature as the excess does (about 120 nA at -20 C to 150 nA at 85 C), and the
       transistor corner moves it with the DAC (see DR40).
     - The project row no_input_code (trim without mismatch at every corner).
   * - DR20
     - The LSB fell as 1/T squared while the signal fell 1.5 times, and differed between dies by 6.5 to 8.3% sigma.
     - high
     - The unit gates stand above a diode of 73 units by a ratio of matched resistors times a gate voltage (see
       DR34), a lift of about 1 n U_T, so the reference's errors reach the LSB nearly one to one. The LSB differs
       between dies by 1.5% sigma at ss, -20 C and 1.2% at ss, 85 C (budget 3%). An earlier
       lift of about 2 n U_T through a res_high_po gave 6.4% and 4.4%.
     - ``trim`` prints signal_lsb and lsb_na in every sample; trim_below_signal.
   * - DR21
     - The SAR ended one code below the slow sweep on up to a third of the dies. After a 16-code step the DAC's
       shared unit gate was still settling (the switch edges kicked it) and the comparator had not decided at small
       overdrive.
     - high
     - Cascodes keep the switch edges off the unit gate, and the sequencer decides r and r + 1 again after one-code
       steps, as the slow sweep does. The SAR agreed with the sweep on all 60 dies at ss. The comparator itself still
       takes 3.5 to 5.2 us at 0.1 LSB.
     - ``benches/comparator.sp`` with a 40 mV step then 0.25 mV of the other sign at each corner; ``trim``:
       sar_error_lsb in every sample.
   * - DR22
     - The no-input level was bracketed by decisions at DAC steps, which resolves about a third of an LSB.
     - medium
     - A servo of a small test current into XR, with the code held, dithers YR - YS about the comparator's trip with
       0.03 LSB per us of slew (0.13 to 0.27 LSB peak to peak), and its mean is the trip. A die out of the DAC range
       still prints its level.
     - ``trim`` (comparator_dither_lsb, no_input_trip_code) and its unit tests with known dies.
   * - DR23
     - The trim bench's readings at code 16 drifted by 0.05 to 0.085 LSB over 300 us, so most trim figures were not
       judged.
     - medium
     - The cause was the DAC switch kick on the unit gate, which recovered with about 2 us. The cascodes removed it
       and the spread of the three readings is now 0.002 to 0.015 LSB on the nominal dies. The tolerance stays 0.05
       LSB.
     - ``trim`` itself.
   * - DR24
     - The macro presented 76 fF at RFIN and gate_bias 16 fF.
     - high
     - gate_bias is a short Rb with two fingers sharing its diffusion at G and a 1.5 um lvt Scal without a dummy. The
       drawn core puts 2.7 fF of wiring on G. The inductor is 30.3 nH, centred between the corners.
     - ``tune`` prints the macro input capacitance and resonance at each corner (outside CI).
   * - DR25
     - VB's diode noise reached the replica gates unfiltered, 0.76 nA of 1.33 nA at ss, 85 C.
     - medium
     - VB now reaches G through Rb as well, so below G's corner its noise is common to both paths. The noise is 1.08
       to 1.15 nA at the five corners.
     - ``noise``: noise_budget at every corner.
   * - DR26
     - At a ratio of signal to offset near 0.4 the highest trimmed threshold lies at 0.9 of the -55 dBm signal at 85
       C, and sensitivity misses by 1 to 1.5 dB at ss, 85 C.
     - high
     - With the settled signal the ratio roughly doubled. The model judges the sensitivity at the highest trimmed
       threshold at every corner, on the nominal die. The spread of the signal over dies is carried by the yield
       sweep (``make yield``), outside CI.
     - ``model``: sensitivity_dbm at every corner; ``make yield`` at the slow corners.
   * - DR27
     - Scal below 300 Ohm cost 9 fF and its figure did not test what DR6 feared.
     - medium
     - Scal is sized by the detector current under a -50 dBm carrier with Scal closed (at most 0.25 LSB) and by its
       charge once READY is high (at most 0.1 LSB).
     - Project rows scal_carrier and scal_injection, from ``trim`` at ss at both ends with 30 samples; ``bias``
       prints scal_ohm.
   * - DR28
     - The ss, 85 C offset sigma counted only the dies in range, and the range was centred at 16 where MARGIN 1 needs
       15.
     - high
     - Every die prints its no-input level from the servo, in range or not. Over 30 dies the sigma is 4.73 codes
       (20.5 nA) at ss, 85 C and 3.35 codes (25.9 nA) at ss, -20 C, and all 60 dies lie in range. The settled signal
       is 11.3 to 15.7 nA and 18.3 to 25.9 nA, a ratio to the offset sigma of about 0.64 and 0.85.
     - ``trim`` at ss at both ends with 30 samples; the ratio from all 30 dies is in the README.
   * - DR29
     - A shift of G that outlasts a bit grows with the run of marks before it.
     - high
     - Rb's time constant with the board's 22 pF is about 1 us, so the shift follows the envelope and 97.7% of it is
       in place 3.5 us into a mark at tt.
     - ``receive`` prints the shift after the pattern's longest run. ``model`` takes the signal that a settled
       run of marks leaves at the next space's decision as a raise of the space level in its BER
       (memory_at_sensitivity_lsb).
   * - DR30
     - With VB filtered only to the replica gates, Scal tied G to raw VB during calibration, and at power-up the
       filtered gates lagged VB.
     - high
     - G, through Rb and Scal, and the replica gates take VB from one node, held by 3.3 pF of MIM, which settles by
       50 us, before the calibration at 100 us.
     - ``receive`` powers up and calibrates at 100 us at every corner. ``trim`` starts from the operating point
       with the supply up and calibrates at 10 us, and its fixed-code check catches an unsettled calibration.
   * - DR31
     - Scal is weakest at ss, 85 C and 1.62 V.
     - medium
     - The detector current with Scal closed under a 50-cycle -50 dBm carrier is a project row at ss at both ends.
     - Project row scal_carrier.
   * - DR32
     - A comparator that resolves 0.1 LSB after an opposite step still errs on dies within 0.1 LSB of a code
       boundary.
     - medium
     - The sequencer's final decisions of r and r + 1 are each taken after a one-code step from below, as in the slow
       sweep, and each is a majority of 63 samples spaced one clock cycle apart (DR44).
     - ``logic``: dies 0.02 LSB either side of a boundary with a comparator model that has memory; ``trim``:
       sar_error_lsb in every die.
   * - DR33
     - The gate_bias bench averaged 50 cycles with G forced and read a thirtieth of the shift that the whole receiver
       showed.
     - high
     - Rb is judged only with the board's 22 pF and microseconds of carrier. The trim bench's estimate of the settled
       signal from a short run was checked against an 8 us carrier at tt (4% low).
     - ``benches/gate_bias.sp`` (5 us mark, by hand); ``trim`` and ``receive``.
   * - DR34
     - The DAC unit's gate lift is a current from VBP units through a res_high_po, so the LSB moves by 1.7 to 2 times
       between the resistor corners while the signal and the no-input current do not. With the passives crossed
       against the transistors the nominal code lies from 8.9 to 32.2, beyond the range at ss, -20 C with res low,
       and the signal from 1.70 to 5.76 LSB.
     - high
     - Two stacked diodes and the reference diode, each fed from four VBP units, with a string of res_xhigh_po
       segments between them. The unit gates stand above the diode by 79/1479 of the voltage between the
       stack and the diode, a ratio of matched resistors times gate voltages, and the currents into and out of
       the diode through the string are near equal, so the poly corner cancels. The LSB now moves by at most
       2.8% between the resistor corners, and the nominal code by at most 0.27 code.
     - ``make crossings`` (outside CI) and the Corner crossings page.
   * - DR35
     - The noise bench summed the detector and replica devices by their schematic names, which the drawn core
       renumbers, so noise_budget and trip_peaking were not measured once the core was extracted.
     - high
     - ``benches/noise.py`` rewrites the deck's device lists from the det_core subcircuit that is simulated. The
       drawn core reads 1.11 nA at tt.
     - ``noise`` at every corner, and its unit tests with an extracted core.
   * - DR36
     - A die outside the DAC range stopped the trim bench on the failed READY measures, so it printed no no-input
       level.
     - medium
     - The measures that need READY run only when READY is high, so the bench prints every other figure and then
       fails the run.
     - ``trim`` at ss, -20 C with res low, and its unit tests with a die out of range.
   * - DR37
     - The top level's estimated wire loads were all removed when det_core was drawn, though YS and YR, the runs
       from the core to the TIAs and the DAC, and the bias nets lie outside the drawn core.
     - medium
     - ``spice/wake_rx.spice`` carries a load on every net outside the drawn core (12 to 30 fF, from a sketch of
       the macro, run length times 0.1 fF/um of metal2, the basis in one comment there). The DAC's gate and Rb's
       gate are ports of their blocks for it. The TIA bench carries the same loads on X and Y.
     - Every row, in CI. Before the DAC's reference was rebuilt, the loads moved the model's sensitivity by
       -0.1 to +0.2 dB and the step agreement at ff, -20 C from -1.27 dB to -1.50 dB.
   * - DR38
     - The trimmed threshold stood 1.38 to 2.39 LSB above the no-input level at ss, -20 C and 1.54 to 2.43 LSB at
       85 C, more than quantisation and the quarter-LSB calibration offset explain, and each 0.1 LSB costs about
       0.17 dB at the worst die.
     - high
     - On one die with the DAC held, CAL high moves YR - YS by 0.289 LSB at -20 C and 0.295 LSB at 85 C (30 dies,
       sigma below 0.01 LSB), which equals the DC offset current, so no other CAL-high shift exists. The four
       series units carried 1.15/4 of a unit in weak inversion. The offset is now eight units, 0.147 to
       0.154 LSB over the corners (see the note on the calibration offset and the threshold's guard).
     - ``trim``: floor_margin_lsb over 30 dies at both slow corners (1.231 and 1.122 LSB lowest); ``model``:
       sensitivity_dbm at the highest trimmed threshold.
   * - DR39
     - Rb spread from 25.8 to 56.1 kOhm over 30 dies at ss, -20 C, and the settled signal follows it, so the
       weakest die's signal stood 16% below the median.
     - high
     - Rb is 3 um by 0.28 um, the largest area that keeps the macro input within 65 fF (64.88 fF at ff, -20 C),
       with a 1.25 um by 5.6 um reference that holds 35 kOhm at ss, -20 C. Its range over 30 dies is 0.60 and
       0.54 of the earlier one at -20 C and 85 C, not half, because a longer or wider Rb costs either the
       capacitance budget or rectification (see the note on Rb's spread over dies). The gate's shift after the
       receive bench's two marks is 0.2476 LSB at ss, -20 C against 0.2474 LSB before.
     - ``trim``: rb_ohm and signal_na over 30 dies at both slow corners; ``receive`` at ss, -20 C; ``tune``
       at every corner (by hand).
   * - DR40
     - The nominal die's no-input code is 21.4 at ff, -20 C, and a die above 29.6 codes (about 0.6% of dies) never
       raises READY. The trim rows run only at ss, so no row of the sign-off sees it.
     - high
     - The LSB no longer follows the poly corner (DR34), which was most of the spread between ss and ff, and the
       pedestal follows the excess over temperature (DR19). The nominal die now lies from 14.50 to 15.48 at the
       five corners and from 14.50 to 14.84 at the crossings.
     - no_input_code at every corner; ``make range`` runs 30 dies at ff, -20 C outside CI and counts the dies out
       of range (Corner crossings page).
   * - DR41
     - The clean-clone CI took 189 of its 200 CPU-minutes before the model bench and its fault existed.
     - medium
     - The trim bench starts from the operating point and requests calibration at 10 us, which pays for the
       longer final checks. The model's carrier runs are short marks. In the clean-clone CI run at commit
       97d138c the receive runs took 75.2 CPU-minutes, the trim dies 75.4, the model 10.1, the flow 3.9 and the
       noise runs 2.5 (the README gives each bench), and ``.ci/run`` 172.2 in all.
     - ``.ci/run``'s CPU time in each closing note and in the README.
   * - DR42
     - The LSB falls 1.79 times from -20 C to 85 C while the offset sigma falls 1.26 times, so at -20 C the LSB is
       larger than the range needs, and every LSB of threshold spread costs signal there.
     - high
     - The lift is about 1 n U_T, so the LSB falls 1.43 times, from 6.59 nA at ss, -20 C (15% below the earlier
       7.75 nA) to 4.61 nA at ss, 85 C. The model's sensitivity of the nominal die at ss, -20 C moved from
       -54.36 to -55.05 dBm with the same carrier step (-55.29 dBm with the step at a hundredth of a carrier
       period), while ss, 85 C lost 0.2 dB and the ff corners 0.5 to 1.0 dB, where the LSB no longer shrinks
       with the low poly corner.
     - ``trim`` at both slow corners; ``model`` at every corner.
   * - DR43
     - A guard of 0.1 LSB against a decision error of either sign leaves no floor slack, and the band's top rises
       to 2.2 to 2.3 LSB.
     - high
     - The guard is 0.15 LSB, the white part of the decision noise at three sigma (0.1 LSB with 63 samples) and
       the 0.05 LSB that the trim bench's parts may disagree by. The band is 1.12 to 2.13 LSB over the 60 dies,
       and the model takes the highest threshold as 1 LSB, MARGIN, the offset and three sigmas of the decision
       spread with flicker, 2.43 to 2.54 LSB over the corners.
     - ``trim``: floor_margin_lsb on every die; ``model`` at the highest threshold.
   * - DR44
     - A majority of four samples a decision leaves 0.11 to 0.15 LSB of decision noise, and the detectors'
       flicker below 20 kHz stays fixed through a calibration.
     - high
     - The final checks of r and r + 1 are each a majority of 63 samples 1 us apart, sized from the model
       bench's .noise runs so that the white part is 0.1 LSB or less at three sigma at every corner (ff, 85 C
       needs 61). A calibration takes about 195 us. The model adds the decision spread, the flicker below
       20 kHz included, to the highest threshold (0.094 to 0.127 LSB sigma).
     - ``logic``: minority and majority upsets of a final check's 63 samples; ``model``: decision_spread_lsb and
       sensitivity_dbm.
   * - DR45
     - A ratio near 1.5 does not span equal offset sigmas; equal spans need 1.26 and would raise the memory and
       Scal figures at -20 C in LSB.
     - medium
     - The cold LSB sits at the smallest value that keeps the gate's shift after the receive bench's longest run
       within 0.25 LSB at ss, -20 C (0.247 LSB; 6.42 nA read 0.252 LSB), which is 15% below the earlier LSB.
       The 15 codes either side span 3.71 offset sigmas at -20 C but only 3.16 at 85 C (30 dies, clean-clone CI run at commit 97d138c). A span of 3.5
       at 85 C needs an LSB near 5 nA there, at which the lowest die's -55 dBm signal (10.7 nA) would be about
       2.1 LSB, below the threshold's worst placement of 2.3 LSB above the floor, so trim_below_signal would
       fail. The hot LSB was raised from 4.34 to 4.61 nA instead, and the shortfall is listed as pending.
     - ``trim`` at both slow corners; ``receive`` at ss, -20 C.
   * - DR46
     - Halving Rb's spread leaves at least 5.2 nA of the 7.6 nA signal range at -20 C.
     - medium
     - The settled -55 dBm signal spans 17.9 to 23.2 nA (5.3 nA) over 30 dies at ss, -20 C and 10.7 to 13.7 nA at
       85 C. Its mean fell by 5% and 8%, so the weakest die did not gain, and the lowest signal margin at 85 C is
       0.206 LSB.
     - ``trim``: signal_na and rb_ohm over 30 dies at both slow corners.
   * - DR47
     - Eleven CPU-minutes remained for the model at five corners and under its fault, and a whole-chain mark
       would take the total to 210 to 235 CPU-minutes.
     - medium
     - The model's conversion takes the trim bench's estimate of the settled part from a short run, and its fault
       is aimed at the DC detector bench. The model's five runs took 10.1 CPU-minutes in the clean-clone CI run at
       commit 97d138c, within the 172.2 of the whole run.
     - ``.ci/run``'s CPU time in each closing note.
   * - DR48
     - Rb shunts the input tank: it is 36 uS of the macro's 37 to 38 uS at RFIN, which lowers the gate's swing by
       14%, 1.3 dB of sensitivity.
     - high
     - Open. Rb several times higher with a smaller board capacitor, the macro's conductance at RFIN at most
       10 uS. Listed in the pending list.
     - ``tune`` with the conductance printed; ``model`` and ``trim`` at both slow corners.
   * - DR49
     - Rb sits in moderate inversion and rectifies at 0.55 of an exponential's curvature, and its spread moves the
       signal over dies.
     - high
     - Open, with DR48. Listed in the pending list.
     - ``gate_bias`` curvature; ``trim`` spreads over 30 dies.
   * - DR50
     - A smaller board capacitor raises Rb's kT/C noise at G.
     - medium
     - Open, with DR48. Listed in the pending list.
     - ``noise`` at every corner, Rb's share printed.
   * - DR51
     - A DC current into RFIN shifts G by the current times Rb once Scal opens, an offset that no calibration
       sees.
     - medium
     - Open. The largest tolerated leakage is not yet stated. Listed in the pending list.
     - A short row with a leakage source at RFIN.
   * - DR52
     - Neither circuit fault moves a figure of the model.
     - medium
     - Open until the sensitivity row is met. Listed in the pending list.
     - ``signoff run``: a fault row on spec:sensitivity.
   * - DR53
     - The upper end of the input range fails on transistors: spaces after strong marks read high from
       -40 dBm, and at typical and -30 dBm every mark reads low.
     - high
     - Measured on waveforms (see the note on marks read low and spaces high above -40 dBm): XS collapses and YS
       falls to XS plus the load current times R_f, G peak-detects 35 to 140 mV, VB dips up to 180 mV, and the
       TIA and the comparator need about 3 us to come back. A strong-signal limiter closes Scal in strong marks
       and clamps XS, and VB is four detector units. It takes the marks from inverted to read at typical, but
       the CI run at commit ecf4751 read 4 of 6 bits at ss, 85 C and -20 dBm, and with 0.5 pF on Scal's gate the
       CI run at commit 9de559e 5 of 6: open, listed in the pending list.
     - ``receive``: strong_input at -20 dBm at ss, 85 C in CI; ``make strong`` at -40, -30 and -20 dBm at every
       corner, with G - VB at each decision.
   * - DR54
     - Carrier figures depend on the time step: the receive deck's settled step reads 1.8 to 2.8 dB below the
       model bench's.
     - medium
     - Open. Listed in the pending list as the carrier time step.
     - Each carrier run against half the step and a tenth of the reltol.
   * - DR55
     - The clean-clone CI took 209.8 CPU-minutes in one run, leaving nothing for a strong-input row.
     - medium
     - The strong-input row runs at one corner. The trim bench's largest step outside its carrier runs is
       40 ns instead of 20 ns, which took 13% off a trim die and moved its margins by at most 0.005 LSB at ss,
       85 C. The closing CPU time is in the README.
     - ``.ci/run``'s CPU time.
   * - DR56
     - G's shift settles through Rb and VB's diode, about 1.4 us, not the 0.61 us that the model took, and the
       model judged spaces at the highest threshold only.
     - high
     - The model bench now measures the chain's response to Rb's rectified current, a carrier-free current step
       from VB into G read at YS - YR, and takes both the build-up of the shift in a mark and what is left of
       it at the next decision from that response, VB's impedance included. Marks are judged at the highest
       trimmed threshold and spaces, with that memory, at the lowest. VB is four detector units, which quarters
       its impedance. The tail's budget of 0.65 us at 85 C is not yet met (listed in the pending list).
     - ``model``: shift_left_at_decision, the error rates at -55 and -50 dBm at both thresholds, sensitivity_dbm.
   * - DR57
     - A weak-inversion Rb is a peak detector under strong input, so G's shift outlasts several bits whatever
       Rb's value.
     - high
     - The limiter closes Scal within about 0.6 us of an overload and whenever YS stands 20 to 30 mV above YR.
       In decks with two -20 dBm marks the loop relaxes at about 1 MHz and G swings from 2 to 200 mV above VB
       through the marks with 0.25 pF on Scal's gate (see the note on the limiter's relaxation); with 0.5 pF the
       loop settles and G is within about 12 uV of VB 0.5 us after the marks, but the first space still reads
       high at ss, 85 C. Open, listed in the pending list.
     - ``receive``: gate_bit0_uv to gate_bit5_uv at each decision; strong_input and ``make strong``.
   * - DR58
     - A curvature of 0.9 needs Rb near W/L 20, which takes the macro past 65 fF.
     - high
     - Open, with DR48. Listed in the pending list.
     - ``gate_bias`` curvature and capacitance; ``tune``.
   * - DR59
     - The tune deck resonates the inductor with the macro and the pad only, without the board capacitor.
     - medium
     - Open, with DR48. Listed in the pending list.
     - ``tune`` with the board.
   * - DR60
     - The noise row fails at ff, -20 C with a 4.7 pF board capacitor.
     - medium
     - Open, with DR48. Listed in the pending list.
     - ``noise`` at every corner.
   * - DR61
     - With a fixed-gate clamp, YS - YR folds over beyond about 1 uA of excess: once the TIA input device is
       off, YS follows XS down, and a sensor on YS - YR would open Scal at -20 dBm.
     - high
     - The overload is sensed at XS against XR ahead of the TIA, and a proportional clamp holds XS within about
       n U_T ln 3 of XR up to about 38 uA, so YS stays high.
     - ``receive`` at -20 dBm; ``make strong``.
   * - DR62
     - A sensor threshold of 61 to 83 mV leaves the memory of G's shift in the spaces from about -46 dBm to
       the threshold.
     - high
     - The YS pair runs in weak inversion with a trip at n U_T ln 2 (20 to 30 mV), and Scal stays closed for a
       few microseconds after a strong mark. The memory at -45 dBm with a slow tail is not removed (listed in
       the pending list).
     - ``make strong``; ``model`` shift_left_at_decision.
   * - DR63
     - The loop through Scal, the tank, the detector and the TIA has little phase margin near its threshold.
     - high
     - Not fixed. The overload path bypasses the TIA, but at -20 dBm the loop through the clamp and Scal relaxes
       at about 1 MHz through a run of marks, and at typical and -40 dBm it takes YS - YR to a few millivolts
       late in a mark (listed in the pending list).
     - ``make strong``.
   * - DR64
     - Eight more VBP gates take the VBP loop's phase margin below 60 deg at ff.
     - medium
     - Each limiter branch takes one narrow VBP device, and VB's three extra feed units are the only new
       columns.
     - ``bias``: bias_loop_phase_margin and vbp_gates.
   * - DR65
     - Scal's far end is VB, behind a 36 to 42 kOhm diode, so a late Scal moves G's charge into VB and the
       sensor can release and close again.
     - high
     - VB is four detector units (about 10 kOhm). G's charge still builds before Scal closes, and VB swings from
       0.335 to 0.535 V in a -20 dBm mark at ss, 85 C (see the note on the limiter's relaxation). A replica gate
       held at VB's quiet level did not mend the strong-input pattern. Open, listed in the pending list.
     - ``receive`` at -20 dBm with G - VB at each decision.
   * - DR66
     - ``benches/trim.py`` found Rb as the device from G to VB not gated by CAL, which a renamed Scal gate
       breaks.
     - low
     - Rb is found by its gate, RB_GATE.
     - The trim bench's unit tests.
   * - DR67
     - A strong-input row on the receive bench costs a whole carrier run.
     - low
     - The row runs at one corner, and every other corner runs outside CI in ``make strong``.
     - ``.ci/run``'s CPU time.
   * - DR68
     - The threshold, one DAC step above the trip code, stood 0.60 LSB above the floor at a short major carry.
     - high
     - The offset carries one unit besides its guard, and MARGIN 1 takes the trip code.
     - ``trim``: trim_above_floor_any_level.
