Spaces read high after a mark
-----------------------------

With the calibration working (threshold code 19, READY at 147 us, YR - YS
3.0 mV above the trip and DOUT low before the pattern), the receive bench at
typical still read 3 of 6 bits at -55 dBm and at -50 dBm. The first mark is
detected, and every later bit, spaces included, reads high. A run of the
receive deck to the second mark, with the gate and the TIA outputs saved, shows
why. After the 4 us mark the detector gate sits 0.31 mV above VB and decays
with a time constant of about 26 us, which is Rb times the board's 22 pF. That
offset is worth about 8 nA of detector current, so YR - YS stays near zero
through the following space and DOUT stays high.

Charging 22 pF by 0.31 mV in 4 us takes about 1.7 nA of rectified current into
the gate. That is the size expected from an uncompensated weak-inversion MOS
resistor at 9 mV of RF (its conductance times v squared over 4 U_T), although
the gate_bias bench, with Rb's gate taking a share of the RF, gave only 0.05 mV
of final shift. The whole receiver and that bench therefore disagree on Rb's
rectification, and the cause of the disagreement is not found yet.

Three attempts on the row failed before the cause was fixed: the tank damping
by the time step, the calibration during bias start-up, and Rb's bootstrapped
gate. The fourth made Rb fast enough that its shift settles within a bit and
counts as signal, described in the note on Rb's rectified shift settled within
a bit. With it the receive bench reads 6 of 6 bits at typical.
