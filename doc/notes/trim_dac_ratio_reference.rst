DAC reference set by a ratio of resistors
-----------------------------------------

The first DAC reference lifted the unit gates above a diode by a current from VBP
units through a 1.5 MOhm res_high_po. The lift was the resistor's absolute value
times a current, and the unit current grows exponentially with it, so the LSB
moved 1.7 to 2 times between the resistor corners while the signal and the
no-input current did not. At ss, -20 C with res low the nominal die tripped at
code 32.2 and READY stayed low. The lift of about 2 n U_T also made the LSB fall
1.79 times from -20 C to 85 C, and multiplied the reference's errors, so the LSB
differed between dies by 4.4% and 6.4% sigma. The pedestal was a fixed current
from VBN, while the replica's excess over the detector rises from about 26 nA
at -20 C to 86 nA at 85 C, so the nominal die sat at 18.4 at tt and 21.4 at
ff, -20 C.

The reference is now built as follows.

* Two diode-connected nfets of W/L 240/4 in series, fed with about 250 nA from
  four VBP units, hold the node stack about 1.3 gate voltages above VSS. A
  second branch of four VBP units feeds the reference diode, 73 DAC units in
  parallel.
* A string of res_xhigh_po segments, 0.35 um wide, runs from stack through the
  unit gate, the diode and the pedestal tap to VSS (1400, 79, 25.8 and 1000 um).
  The unit gates stand above the diode by 79/1479 of stack minus diode, and the
  pedestal tap below it by 25.8/1025.8 of the diode voltage. Both are ratios of
  matched resistors times gate voltages, so the poly corner drops out.
* The currents into the diode from above and out of it below are both near
  50 nA, so the poly corner moves the diode's current by about 2%.
* The lift is proportional to a gate voltage that falls with temperature, so the
  unit current falls about 1.43 times from -20 C to 85 C, between the offset
  (1.26 times) and the signal (1.7 times). The lift is about 1 n U_T, so the
  reference's errors reach the LSB nearly one to one.
* The pedestal is 58 DAC units on the lower tap, cascoded into XS. Its gate
  stands below the diode, so its current rises with temperature, from about
  120 nA at -20 C to 150 nA at 85 C, as the replica's excess over the detector
  does. The diode, the pedestal and the DAC are all made of the same unit
  (W/L 2.2/4), so the transistor corner moves them together. In a DC run of the
  DAC alone at -20 C, a pedestal of four 30 um devices read 11% more against the
  unit at ss than at ff, from its width alone.

The diode and the pedestal are each drawn as one unit device with a multiplier,
which ngspice simulates as the separate units and in a third less time for the
whole receiver (see the note on the sign-off over its CPU budget).

The kit models the body of res_xhigh_po as a voltage-dependent resistor, which
ngspice turns into a silent behavioural source, so .noise leaves out the
string's thermal noise. By hand, the unit-gate tap sees about 0.7 MOhm
(107 nV/rtHz), filtered near 140 kHz by the units' gates, about 0.12 nA on 16
units at 80 nA. The pedestal tap sees 0.33 MOhm (73 nV/rtHz) on 3.8 uS, filtered
near 300 kHz by the pedestal's gates, about 0.19 nA. Together they add about
0.22 nA, or 0.02 nA to the total of 1.1 nA in quadrature. A 30 x 30 um MIM
capacitor on each tap would halve that, but it made every whole-receiver run 9%
slower (see the note on the sign-off over its CPU budget), so the taps carry
none.

Three cuts were measured with ``signoff sim signoff/bisquarewake.toml trim
--corner ss_cold,ss_hot --samples 30`` and the receive bench at ss, -20 C and
-50 dBm. Each change of the diode or pedestal count draws another set of 30 dies.

==============================  ===========  ===========  ===============================
Cut                             LSB, -20 C   LSB, 85 C    Result
==============================  ===========  ===========  ===============================
79 diode units, lift 84/1484    6.42 nA      4.40 nA      the gate's shift after the
                                                          longest run read 0.252 LSB at
                                                          ss, -20 C (budget 0.25)
80 units, lift 87/1487          6.54 nA      4.41 nA      one die at ss, 85 C at 29.7
                                                          codes, out of range
73 units, lift 79/1479          6.59 nA      4.61 nA      every die in range
==============================  ===========  ===========  ===============================

The last cut raised the hot LSB by 5% for the range at 85 C, which the offset
sigma of about 20 nA there fills to within 3.2 to 3.4 sigma, and kept the cold
LSB 15% below the 7.75 nA of the first reference.
