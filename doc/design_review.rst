Design review
=============

The plan was read by reviewers who had no part in it. They worked cases through it by hand and by arithmetic from
the kit's models; nothing was simulated at that stage. A second reading of the plan and the specification added
DR13 to DR17. Each finding below names the failing case, its severity, the fix, and the bench or run that covers it.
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
     - The raw result r is the largest code with YR below YS, and the threshold code is r + 1 + MARGIN in 6 bits.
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
       decays with the gate's 1.1 us before READY. The 300 Ohm row stays unmet and listed.
     - ``receive`` prints scal_ohm at each corner. The run of ``trim`` with a -50 dBm pattern during calibration is
       not built yet.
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
     - DC-coupled input, the 16-unit replica and non-detector offsets below 3 nA raise the ratio to about 0.51.
       The ss_hot rows remain at risk by about 1 dB of signal current.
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
     - Not built yet. The sequencer decides each step on one sample. Listed as pending.
   * - DR14
     - The sensitivity row would average BER over a uniform threshold, so it passes while about a fifth of the dies
       (threshold above 8.75 nA at 85 C) exceed 1e-3.
     - high
     - Compute sensitivity_dbm at the highest trimmed threshold (MARGIN plus the calibration offset plus one LSB)
       and print the average over dies only as information.
     - ``model`` (not built yet). Listed as pending.
   * - DR15
     - The comparator is too slow at small overdrive. At 85 C a -55 dBm signal leaves 0.75 mV over the highest
       threshold, and from a rail the OTA moves its output too little within a 4 us bit.
     - high
     - Budget the comparator delay at the smallest required overdrive and measure it on transistors at each
       corner. The model counts late bits as errors.
     - ``benches/comparator.sp`` measures the delay at 0.75 mV and 2 mV at each corner (outside CI). ``receive``
       runs -55 dBm at typical only. The model part is not built yet.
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
