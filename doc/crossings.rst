Corner crossings
================

The sign-off judges the macro at five corners in which the poly resistors and MIM capacitors follow the
transistors (res and cap high at ss, low at ff) and the supply follows the process (1.62 V at ss, 1.98 V at
ff). The crossings take each block's shortest bench to the combinations that those corners leave out. They are
run once, outside CI, on the nominal die without mismatch.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - res and cap
   * - ss_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - -20 C
     - low
   * - ss_hot_rc_low
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_cold_rc_high
     - ff
     - 1.98 V
     - -20 C
     - high
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high

ss_cold is the sign-off's own ss_cold corner. CI judges it with 30 mismatch samples, and its figures of
record come from CI. It is repeated here on the nominal die so that every table is whole, and it serves as the
reference for the crossings with the same transistors.

Runs
----

``make crossings`` runs ``signoff sim benches/crossings.toml BENCH --corner C --samples 0 -j 1`` once for
each bench and crossing, two runs at a time, and keeps each run's printout, CPU time and files in
``build/crossings/BENCH/``. The configuration ``benches/crossings.toml`` holds the crossings, the sign-off's
library, SPICE settings and benches, and the sign-off's rows on these benches. The rows keep their limits but
drop their corner lists and sample counts, so that each is judged on the nominal die at every crossing. The
configuration stays outside ``signoff/`` because CI runs every configuration there.

The crossings were not run again after commit 97d138c changed the calibration offset, the final checks and
Rb's sizes. Every figure below comes from ``make crossings`` at commit c94bb36, with the top level's wire loads and the DAC
reference set by a ratio of resistors. det_core is the drawn core, extracted (capacitance only), and the other
blocks are their schematics. The noise bench is the sign-off's command bench (``benches/noise.py``), which takes
det_core's device names from the simulated netlist. The bare deck that this configuration ran before stopped on
the drawn core. The receive
bench is not run (about 16 CPU-minutes a run), so the whole-receiver rows and the receive current are not
covered at the crossings.

Every row is met at every crossing.

Results
-------

TIA and bias loops
~~~~~~~~~~~~~~~~~~

The TIA columns give the lower of the two paths. Every phase margin meets its row (at least 60 degrees).

.. list-table::
   :header-rows: 1

   * - Crossing
     - TIA, receiving (deg)
     - TIA, mid-scale (deg)
     - TIA, at the trip (deg)
     - Bias loop (deg)
   * - ss_cold
     - 86.4
     - 86.4
     - 86.5
     - 68.7
   * - ff_hot_low_supply
     - 87.5
     - 87.4
     - 87.4
     - 64.9
   * - ss_cold_rc_low
     - 86.7
     - 86.8
     - 86.7
     - 64.8
   * - ss_hot_rc_low
     - 87.4
     - 87.4
     - 87.4
     - 65.1
   * - ff_cold_rc_high
     - 86.4
     - 86.4
     - 86.5
     - 66.4
   * - ff_hot_rc_high
     - 87.2
     - 87.1
     - 87.2
     - 66.7

Detector core and input
~~~~~~~~~~~~~~~~~~~~~~~

The detector minus replica current at V_X (deficit_at_vx_na) meets its row (-110 nA to -15 nA) at every
crossing. The macro input capacitance (c_in_ff) stays within its budget of 65 fF, and the inductance that
would resonate with it and the pad's 75 fF stays near the 30.57 nH of the application circuit.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Detector minus replica (nA)
     - Input capacitance (fF)
     - Resonating inductance (nH)
   * - ss_cold
     - -25.4
     - 64.7
     - 30.21
   * - ff_hot_low_supply
     - -85.5
     - 61.8
     - 30.84
   * - ss_cold_rc_low
     - -25.4
     - 64.7
     - 30.21
   * - ss_hot_rc_low
     - -79.7
     - 62.0
     - 30.80
   * - ff_cold_rc_high
     - -30.8
     - 64.7
     - 30.21
   * - ff_hot_rc_high
     - -86.2
     - 61.9
     - 30.83

Noise
~~~~~

The total meets its row (at most 1.2 nA) at every crossing, on the drawn core and on the schematic core, and
the peaking near the trip meets its row (at most 3 dB). The DAC share leaves out the thermal noise of the
reference's res_xhigh_po string, which the kit's model does not make (see the note on the DAC reference set by
a ratio of resistors).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Noise, drawn core (nA)
     - Noise, schematic core (nA)
     - Bias share (nA)
     - DAC share (nA)
     - Peaking near the trip (dB)
   * - ss_cold
     - 1.120
     - 1.135
     - 0.223
     - 0.210
     - 0.05
   * - ff_hot_low_supply
     - 1.095
     - 1.095
     - 0.155
     - 0.214
     - 0.00
   * - ss_cold_rc_low
     - 1.136
     - 1.152
     - 0.239
     - 0.215
     - 0.04
   * - ss_hot_rc_low
     - 1.100
     - 1.110
     - 0.188
     - 0.213
     - 0.01
   * - ff_cold_rc_high
     - 1.130
     - 1.131
     - 0.150
     - 0.210
     - 0.00
   * - ff_hot_rc_high
     - 1.078
     - 1.079
     - 0.145
     - 0.206
     - 0.00

Comparator
~~~~~~~~~~

The comparator contains no poly resistor or MIM capacitor, so ss_cold_rc_low gives the figures of ss_cold.
The decision at 0.75 mV comes well ahead of the receiver's sampling point 3.5 us into a bit at every
crossing. After 40 mV of the other sign a decision at 0.25 mV takes longer than the 3.5 us of a SAR step, as
at the sign-off's corners (see the note on SAR decisions that depended on the previous code). The sequencer's
final decisions of r and r + 1 after one-code steps stand in for it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - 0.75 mV rise (us)
     - 0.75 mV fall (us)
     - 2 mV rise (us)
     - 2 mV fall (us)
     - Recovery rise (us)
     - Recovery fall (us)
   * - ss_cold
     - 3.03
     - 2.60
     - 1.96
     - 1.64
     - 4.33
     - 4.35
   * - ff_hot_low_supply
     - 2.42
     - 2.98
     - 1.42
     - 1.86
     - 3.63
     - 5.09
   * - ss_cold_rc_low
     - 3.03
     - 2.60
     - 1.96
     - 1.64
     - 4.33
     - 4.35
   * - ss_hot_rc_low
     - 2.95
     - 3.10
     - 1.82
     - 1.94
     - 4.34
     - 5.21
   * - ff_cold_rc_high
     - 2.38
     - 2.32
     - 1.47
     - 1.47
     - 3.46
     - 3.96
   * - ff_hot_rc_high
     - 2.52
     - 2.90
     - 1.46
     - 1.83
     - 3.69
     - 5.05

Trim
~~~~

The trim bench meets every row at every crossing. The no-input code of the nominal die lies from 14.50 to
14.84, within the project row (14 to 16) and within 15 +- 2.

.. list-table::
   :header-rows: 1

   * - Crossing
     - floor_margin_lsb (at least 1)
     - signal_margin_lsb (at least 0)
     - sar_error_lsb (within 1)
     - no_input_trip_code (14 to 16)
     - signal_lsb
     - LSB (nA)
     - Signal (nA)
     - scal_carrier_lsb (within 0.25)
   * - ss_cold
     - 1.50
     - 1.74
     - 0
     - 14.50
     - 3.24
     - 6.56
     - 21.2
     - 0.178
   * - ff_hot_low_supply
     - 1.42
     - 1.19
     - -1
     - 14.58
     - 2.61
     - 4.41
     - 11.5
     - 0.071
   * - ss_cold_rc_low
     - 1.49
     - 1.89
     - 0
     - 14.51
     - 3.39
     - 6.38
     - 21.6
     - 0.184
   * - ss_hot_rc_low
     - 1.49
     - 1.42
     - -1
     - 14.51
     - 2.91
     - 4.50
     - 13.1
     - 0.157
   * - ff_cold_rc_high
     - 2.23
     - 0.77
     - 0
     - 14.77
     - 3.00
     - 6.42
     - 19.3
     - 0.026
   * - ff_hot_rc_high
     - 2.16
     - 0.45
     - 0
     - 14.84
     - 2.60
     - 4.54
     - 11.8
     - 0.037

The LSB no longer follows the poly resistor corner. The unit gates stand above the reference diode by a ratio
of matched res_xhigh_po segments times gate voltages, and the currents into and out of the diode through the
string are near equal. The sign-off's corners in the clean-clone CI run at commit c94bb36 show the same
transistors with the other passives.

.. list-table::
   :header-rows: 1

   * - Transistors
     - res and cap
     - LSB (nA)
     - Signal (nA)
     - No-input code
   * - ss, 1.62 V, -20 C
     - high (ss_cold)
     - 6.56
     - 21.2
     - 14.50
   * - ss, 1.62 V, -20 C
     - low (ss_cold_rc_low)
     - 6.38
     - 21.6
     - 14.51
   * - ss, 1.62 V, 85 C
     - high (ss_hot)
     - 4.60
     - 13.2
     - 14.77
   * - ss, 1.62 V, 85 C
     - low (ss_hot_rc_low)
     - 4.50
     - 13.1
     - 14.51
   * - ff, 1.98 V, -20 C
     - low (ff_cold)
     - 6.26
     - 19.2
     - 14.76
   * - ff, 1.98 V, -20 C
     - high (ff_cold_rc_high)
     - 6.42
     - 19.3
     - 14.77
   * - ff, 1.98 V, 85 C
     - low (ff_hot)
     - 4.45
     - 11.7
     - 14.57
   * - ff, 1.98 V, 85 C
     - high (ff_hot_rc_high)
     - 4.54
     - 11.8
     - 14.84

Dies out of range at ff, -20 C
------------------------------

The trim rows run only at ss, so ``make range`` runs the trim bench on 30 dies at ff, -20 C outside CI
(``signoff sim signoff/bisquarewake.toml trim --corner ff_cold --samples 30 -j 4``) and counts the dies whose
READY stayed low. At commit c94bb36 none of the 30 dies is out of range. Their no-input codes lie from 8.52 to
24.30, with a mean of 14.88 and a sigma of 4.30 codes. The run took 34.9 CPU-minutes and 9.6 minutes with four
runs at a time, on a machine shared with the crossings and the plots.

CPU time
--------

The time of each run includes about 2 s of the sign-off tool's own work (the extraction of the drawn core).
The runs shared the machine with other simulations, so no wall time is given. The whole of ``make crossings``
took 15.4 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU seconds per run
   * - trim
     - 6
     - 67 to 76
   * - tia
     - 6
     - 7 to 12
   * - noise
     - 6
     - 20 to 33
   * - noise_schematic
     - 6
     - 20 to 31
   * - comparator
     - 6
     - 9 to 16
   * - bias
     - 6
     - 3 to 3
   * - tune
     - 6
     - 3 to 3
   * - det_core
     - 6
     - 2 to 3
