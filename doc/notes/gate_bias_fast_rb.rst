Rb's rectified shift settled within a bit
-----------------------------------------

With a weak-inversion MOS between G and VB, the carrier drives a DC current
through Rb, and the board capacitor lets G rise until that current is gone.
The settled rise depends on the RF swing and on how the device is biased, but
not on Rb's value, which only sets how fast G gets there. The first gate bias
had Rb near 1 MOhm, so with the board's 22 pF the rise took 23 us to build and
to decay, and every space after a mark read high (see the note on spaces read
high after a mark).

Rb is now short. It is an nfet_01v8 of 4 um by 0.15 um, with its gate held by
a diode-connected 1 um by 2.4 um device that carries 250 nA from four VBP
units in series. A quarter-size copy of the VB diode takes the 250 nA back
from VB, so the detector current density is unchanged. The bootstrap
capacitors are gone, and a 3 um by 3 um MIM holds Rb's gate to VB at RF.

The first short Rb had a reference of Rb's own length, 0.5 um by 0.15 um. Its
nominal values were right (27 kOhm at typical), but the 30 mismatch samples of
the trim bench at ss, 85 C showed the detector's 60-cycle conversion spread
from 1.6 nA to 7.2 nA, where the first gate bias had given 6.6 nA to 7.4 nA.
A scratch deck (not kept) of thirty dies of Rb and its bias alone, at the same
corner, gave 3.7 kOhm to 72 kOhm. The reference's 0.075 um2 of gate carries about 13 mV of threshold
mismatch, and a die with Rb near 4 kOhm shunts most of the tank's 5 kOhm. With
a 1 um by 2.4 um reference the same deck gives 19 kOhm to 38 kOhm over thirty
dies at ss, 85 C, and the rest of the spread is Rb's own. Its nominal Rb reads 21.5 kOhm at typical,
31.7 kOhm and 27.6 kOhm at ss (-20 C and 85 C) and 13.8 kOhm and 19.0 kOhm at
ff. A short reference had put ss lowest and ff highest, because drain-induced
barrier lowering raises the reference's current at its 0.7 V drain but not
Rb's, and a long reference turns that round. A reference of 1.25 um by 2.4 um
(28 kOhm at typical, 43 kOhm at ss, -20 C) was tried first: the receive bench
at ss, -20 C still read 6 of 6 bits at -50 dBm, but DOUT stood at only 0.65 V at
the sampling point of the space after the two marks, with G 118 uV above its
quiet level, so Rb was made a quarter lower.

Rb's gate sits near 1.35 V at ss, 1.62 V, -20 C, which leaves the four VBP
units that feed the reference only 0.27 V. The top unit's drain voltage there
is 0.10 V against a saturation voltage of 0.23 V, so the feed gives 213 nA where
it gives 240 nA at typical (234 nA at ss, 85 C), read from operating points of
the same scratch deck. Rb is then about a tenth higher at the lowest supply,
which the corner values above include. A feed that keeps its current at 1.62 V
would need a low-overdrive pfet mirror instead of VBP units.

The charge for the board capacitor flows through VB, whose diode adds about
30 kOhm in series, so G settles with about (Rb + 1/gm) times 22 pF, or 1.1 us at
typical. The replica gates sit on the same VB, so about half of the rise
appears at once as a dip of VB under the replica, and the differential step
follows the envelope faster than G itself.

``benches/gate_bias.sp`` (front end with the board, a 5 us mark at -50 dBm,
run by hand at typical) gives:

==========================================  ==========
Figure                                      Value
==========================================  ==========
Rb                                          21.4 kOhm
Scal closed                                 671 Ohm
capacitance at G (gate_bias alone)          5.9 fF
RF at G, peak                               12.9 mV
rise of G against VB at the end of the mark 0.91 mV
detector current rise                       43.9 nA
step of YR - YS                             19.4 mV
step left 3.5 us after the mark             1.1 %
==========================================  ==========

Scratch runs of the same front end with the first reference, not kept,
compared three gate biases at -50 dBm. The first gate bias gave a 12.4 mV step. Rb of 4 um gave 19.8 mV with
2.1 % left at the next sampling point, and Rb of 2.8 um (42 kOhm) gave 20.8 mV
with 3.8 % left, so the narrower one was dropped. About half of the detector
current rise is now Rb's settled shift and half the direct conversion. Rb's
conductance shunts the tank, which costs about a fifth of the direct
conversion, most at ff where Rb is lowest.

Scal is an nfet_01v8_lvt of 1.5 um by 0.15 um (677 Ohm at typical, 1.3 kOhm
at ss, 1.62 V), because VB sits near 0.58 V at ss, -20 C and leaves a standard
device little overdrive. The dummy and its inverter are removed. The charge
that Scal injects when CAL falls now decays with G's 1.1 us, well before
READY rises 8 us later. The gate_bias block dropped from 17.9 fF to 5.9 fF at G
at typical, and the macro input reads 62.7 fF to 65.8 fF over the corners, so
the series inductor is now 30.3 nH, centred between the corners' values of
30.0 nH and 30.6 nH.

In the receive bench at typical the whole receiver reads 6 of 6 bits at -55 dBm
and at -50 dBm. At the sampling point of the space after the pattern's two
marks, G stands 13 uV (-55 dBm) and 33 uV (-50 dBm) above VB, against its level
before the pattern. At -50 dBm every corner reads 6 of 6 bits, with G 11 uV
(ff, -20 C) to 65 uV (ss, -20 C) above its quiet level at that point.

A rerun of the receive deck at ss, 1.62 V, -20 C, -50 dBm with the gate, VB
and both TIA outputs saved shows how close the spaces are. YR - YS sits 3.9 mV
above the trip before the pattern (1.4 LSB of 2.76 mV) and swings to -25 mV to
-28 mV in a mark. DOUT rises 0.7 us after a mark starts but falls 2.8 us to
2.9 us after it ends, only 0.6 us before the space is sampled. At that sampling
point after the two marks, YR - YS is 3.0 mV, so about 0.9 mV (0.3 LSB) of the
mark is still there, and G stands about 0.09 mV above VB. That is above the
0.25 LSB that the plan allows for memory, though the bit reads right. The bias
had settled by 50 us, and CAL ran from 103 us to 139 us with READY at 147 us.

The trim bench still reads the detector signal from a 60-cycle carrier, which
holds only the direct conversion, so its signal figures are about half the
settled signal. Rb's mean drain current cannot stand in for the rectified
current, because ngspice reports a BSIM4 device's drain current in its own
forward direction, and Rb's drain and source change places every half-cycle. A
trial of that read 185 nA at -55 dBm, where a few nA were expected.

Rb was later made 3 um by 0.28 um with a 1.25 um by 5.6 um reference, which
narrows its spread over dies (see the note on Rb's spread over dies).
