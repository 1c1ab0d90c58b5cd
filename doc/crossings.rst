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

Every figure below comes from ``make crossings`` at commit 024a1f0, unless another command is named.
det_core is the drawn core, extracted (capacitance only), and the other blocks are their schematics. The
receive bench is not run (about 16 CPU-minutes a run), so the whole-receiver rows and the receive current are
not covered at the crossings.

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
     - 86.6
     - 85.3
     - 86.8
     - 69.2
   * - ff_hot_low_supply
     - 87.6
     - 87.4
     - 87.5
     - 66.5
   * - ss_cold_rc_low
     - 86.9
     - 87.0
     - 87.1
     - 65.9
   * - ss_hot_rc_low
     - 87.6
     - 87.5
     - 87.6
     - 66.2
   * - ff_cold_rc_high
     - 86.6
     - 86.2
     - 86.7
     - 67.4
   * - ff_hot_rc_high
     - 87.3
     - 86.8
     - 87.3
     - 67.7

Detector core and input
~~~~~~~~~~~~~~~~~~~~~~~

The detector minus replica current at V_X (deficit_at_vx_na) meets its row (-110 nA to -15 nA) at every
crossing. The macro input capacitance (c_in_ff) stays within its budget of 65 fF. The inductance that would
resonate with it and the pad's 75 fF spans 30.25 nH to 30.89 nH, the same span as at the sign-off's five
corners, about the 30.57 nH of the application circuit.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Detector minus replica (nA)
     - Input capacitance (fF)
     - Resonating inductance (nH)
   * - ss_cold
     - -25.4
     - 64.47
     - 30.26
   * - ff_hot_low_supply
     - -85.5
     - 61.63
     - 30.89
   * - ss_cold_rc_low
     - -25.4
     - 64.47
     - 30.26
   * - ss_hot_rc_low
     - -79.7
     - 61.76
     - 30.86
   * - ff_cold_rc_high
     - -30.8
     - 64.52
     - 30.25
   * - ff_hot_rc_high
     - -86.2
     - 61.67
     - 30.88

Noise
~~~~~

At commit 024a1f0 the noise bench stopped on the drawn core at every crossing, and at the sign-off's corners
as well, because its breakdown summed the detector and replica devices by their schematic names, which the
extracted core renumbers (ngspice reported 76 errors such as ``Error: RHS "group +
onoise_total.m.xrx.xcore.xmdet.msky130_fd_pr__nfet_01v8" invalid``). The bench now takes det_core's device
names from the simulated netlist (``benches/noise.py``) and runs on the drawn core in the sign-off; the
crossings were not rerun for it. The figures below come from the same bench on the schematic core
(``--schematic``), which ``make crossings`` ran as well. The total meets its row (at most 1.2 nA) at every crossing, with 0.01 nA to spare at ff_cold_rc_high. At
ff_cold_rc_high the bias share is 0.304 nA, just above its budget of 0.3 nA (bisquarewake architecture,
Budgets). The peaking near the trip meets its row (at most 3 dB).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Noise, 10 Hz to 500 kHz (nA)
     - Bias share (nA)
     - DAC share (nA)
     - Peaking near the trip (dB)
   * - ss_cold
     - 1.156
     - 0.272
     - 0.274
     - 0.56
   * - ff_hot_low_supply
     - 1.085
     - 0.159
     - 0.156
     - 0
   * - ss_cold_rc_low
     - 1.147
     - 0.247
     - 0.179
     - 0.38
   * - ss_hot_rc_low
     - 1.098
     - 0.192
     - 0.141
     - 0
   * - ff_cold_rc_high
     - 1.190
     - 0.304
     - 0.362
     - 0
   * - ff_hot_rc_high
     - 1.079
     - 0.174
     - 0.208
     - 0

Comparator
~~~~~~~~~~

The comparator contains no poly resistor or MIM capacitor, so ss_cold_rc_low gives exactly the figures of
ss_cold, and ss_hot_rc_low those of the sign-off's ss_hot (run for comparison, see Trim below). The
decision at 0.75 mV comes within 3.11 us at every crossing, ahead of the receiver's sampling point 3.45 us into
a bit. After 40 mV of the other sign, a decision at 0.25 mV comes within the 3.5 us of a SAR step only on the
rising edge at ff_cold_rc_high, as at the sign-off's corners (see the note on SAR decisions that depended on the
previous code). The sequencer's final decisions of r and r + 1 after one-code steps stand in for it, and
sar_error_lsb is 0 at every crossing where the trim bench ran.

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
     - 2.91
     - 1.46
     - 1.83
     - 3.69
     - 5.05

Trim
~~~~

The trim bench meets every row at ss_cold and misses at least one row at each of the other crossings. Missed
rows are marked with an asterisk.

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
     - 2.16
     - 0.68
     - 0
     - 15.84
     - 2.84
     - 7.73
     - 21.9
     - 0.216
   * - ff_hot_low_supply
     - 2.41
     - 1.14
     - 0
     - 16.59 *
     - 3.55
     - 3.16
     - 11.2
     - 0.136
   * - ss_cold_rc_low
     - failed
     - failed
     - failed
     - failed (32.19)
     - failed (5.76)
     - failed (3.80)
     - failed (21.9)
     - failed (0.438)
   * - ss_hot_rc_low
     - 2.43
     - 2.85
     - 0
     - 24.57 *
     - 5.28
     - 2.51
     - 13.2
     - 0.382 *
   * - ff_cold_rc_high
     - 2.02
     - -0.32 *
     - 0
     - 9.98 *
     - 1.70
     - 11.27
     - 19.2
     - 0.021
   * - ff_hot_rc_high
     - 2.12
     - -0.18 *
     - 0
     - 8.88 *
     - 1.94
     - 5.83
     - 11.3
     - 0.037

scal_injection_lsb is below 0.003 LSB wherever the bench ran (row within 0.1 LSB).

The DAC's LSB follows the poly resistor corner. The unit gate stands above its diode by a current through a
res_high_po (see the note on LSB tracking of the detector signal), and the unit current grows exponentially
with that offset. The signal and the no-input level in current do not follow it, so the trip code moves
inversely with the LSB. The sign-off's ss_hot and ff_hot, run for comparison at the same commit with
``signoff sim signoff/bisquarewake.toml comparator trim --corner ss_hot,ff_hot --samples 0 -j 2``, show the
same transistors with the other passives.

.. list-table::
   :header-rows: 1

   * - Transistors
     - res and cap
     - LSB (nA)
     - Signal (nA)
     - No-input code
     - No-input level (nA above code 0)
   * - ss, 1.62 V, -20 C
     - high (ss_cold)
     - 7.73
     - 21.9
     - 15.84
     - 122
   * - ss, 1.62 V, -20 C
     - low (ss_cold_rc_low)
     - 3.80
     - 21.9
     - 32.19
     - 122
   * - ss, 1.62 V, 85 C
     - high (ss_hot)
     - 4.33
     - 13.2
     - 14.18
     - 61
   * - ss, 1.62 V, 85 C
     - low (ss_hot_rc_low)
     - 2.51
     - 13.2
     - 24.57
     - 62
   * - ff, 1.98 V, 85 C
     - low (ff_hot)
     - 3.23
     - 11.1
     - 15.96
     - 52
   * - ff, 1.98 V, 85 C
     - high (ff_hot_rc_high)
     - 5.83
     - 11.3
     - 8.88
     - 52

With res low the no-input code rises beyond the row, and at ss_cold_rc_low beyond the DAC's range. With res
high it falls to 10.0 and 8.9 at ff. The signal in LSB moves the same way, from 1.70 to 5.76 against a budget
of 2.4 to 2.6 (bisquarewake architecture, Budgets). With res high it falls below the threshold's 2.0 to 2.1 LSB
above the floor, so trim_below_signal misses at ff_cold_rc_high and ff_hot_rc_high. Scal's carrier current is
the same in nA at both resistor corners (1.67 nA at ss and -20 C, 0.96 nA and 0.97 nA at ss and 85 C), so
scal_carrier misses its 0.25 LSB at ss_hot_rc_low only because the LSB is smaller. At ff_hot_low_supply the
passives are those of the sign-off's ff_hot, and the low supply alone raises the no-input code from 15.96 to
16.59, which misses no_input_code by 0.59 code.

At ss_cold_rc_low the trim bench stops. The comparator never flips in either sweep. With CAL low YR - YS
climbs from -43.9 mV at code 0 to -1.71 mV at code 31 in steps of about 1.36 mV, while the servo finds the
trip at -0.077 mV, and DOUT stays between 1.58 V and 1.62 V at every code. VB is 0.576 V. The sequencer's raw
result is 31, so it raises the range flag, keeps its reset code 0 and holds READY low. The measures that need
READY then fail, and the bench stops on those lines of the ngspice log::

   Error: measure  tready  when(WHEN) : out of interval
   Error: measure  gateready  avg(TRIG) : bad syntax, cannot evaluate right hand side of from=vexprint4

and prints ``trim bench failed: ngspice failed (exit 0)`` with no figures. The figures in parentheses in the
table are computed from that run's log by the bench's own formulas, without scal_injection_lsb. They are not
judged, and the run counts as failed.

CPU time
--------

The time of each run includes about 2 s of the sign-off tool's own work (the extraction of the drawn core).
The whole of ``make crossings`` took 29.9 CPU-minutes and 15.4 minutes with two runs at a time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU seconds per run
   * - trim
     - 6
     - 74 to 78
   * - tia
     - 6
     - 64 to 83
   * - noise, drawn core (void)
     - 6
     - 22 to 90
   * - noise, schematic core
     - 6
     - 28 to 78
   * - comparator
     - 6
     - 8 to 14
   * - bias
     - 6
     - 2.9 to 3.3
   * - tune
     - 6
     - 2.3 to 2.6
   * - det_core
     - 6
     - 2.0 to 2.2
