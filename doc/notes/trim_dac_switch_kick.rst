DAC switch edges kicking the unit gate
--------------------------------------

The trim bench's three readings of YR - YS at code 16 disagreed by 0.04 to
0.085 LSB, and the third one, taken 6 us after the code stepped from 31 to 16
and CAL rose, was always the outlier. A run at tt that recorded the bias nodes
around that step showed VB, VBN and VBP within 0.1 mV, while the DAC's shared
unit gate jumped by 3.6 mV and recovered with a time constant of about 2 us.
The gate sits behind the 1.5 to 1.7 MOhm lift resistor and the reference diode,
about 2.3 MOhm, and carries about 1 pF of unit gates. The switch edges move the
unit drains, and the units' gate-drain capacitance carries that charge onto the
gate. A 3.6 mV jump is a 10% error on every unit, so YR - YS was still 0.07 mV
(0.045 LSB) away 6 us later. The same tail, 0.2 to 0.3 LSB after a 16-code
step at the sampling point 3.5 us into a SAR step, adds to the comparator's own
memory.

Each binary group now has an nfet cascode (W 1 um, L 0.5 um) between its units
and its two steering switches, with the cascodes' gates on a node filtered from
VBN by a res_high_po of about 1 MOhm and 2 pF of MIM. After the same step the
gate moved by 0.04 mV, YR - YS was within 0.01 LSB 3 us later, and the bench's
spread of the three readings fell to 0.002 LSB at tt, 0.015 LSB at ss, -20 C
and 0.015 LSB at ss, 85 C (nominal dies, `signoff sim ... trim --samples 0`).
The filter keeps the switch charge off VBN, which also sets the pedestal.
