Marks read low and spaces high above -40 dBm
--------------------------------------------

The whole receiver read every bit at -50 dBm but failed near its own
transmitter. Scratch decks of the receiver at commit 42d5881 (not kept), with
the code held at the nominal die's threshold and three 4 us marks followed by
spaces, were read node by node at typical and at ss, 85 C. Three slow nodes
were found.

=====================================  ===========  ===========  =============
Node in a mark, then 3.5 us into the   tt, -30 dBm  tt, -20 dBm  ss, 85 C,
following space                                                  -20 dBm
=====================================  ===========  ===========  =============
XS in the mark (quiet 0.50 V)          23 mV        3 mV         4 mV
YS - YR in the mark                    -62 mV       -2 mV        -144 mV
G - VB in the mark                     35 mV        132 mV       141 mV
VB early in the mark (quiet 0.52 V)    0.53 V       0.34 V       0.48 V
G - VB in the next space               1.3 mV       6.7 mV       6.8 mV
XS in the next space                   0.34 V       0.11 V       0.11 V
=====================================  ===========  ===========  =============

The detector's current in a strong mark exceeds what the TIA's pfet supply and
R_f can carry, so XS collapses. The TIA input device turns off, and YS falls
to XS plus the load current times R_f, about 0.52 V, below its quiet level.
The output is then inverted for the whole mark. After the mark the TIA's
6.7 pF at XS recharges from near 0 V for about 3 us, and YS stands high at the
next decision.

Rb turns into a peak detector. It charges G on every negative half-cycle and
discharges it with no more than its forward current, so G rises 35 mV at
-30 dBm and 132 mV at -20 dBm. That charge comes from VB, the replica's gate,
through Rb, and VB falls by up to 180 mV at the start of a -20 dBm mark. After
the mark G's charge leaves through VB's diode, whose 36 to 42 kOhm leave a
tail of about 1.3 us in G - VB, so every microvolt left of a 100 mV shift
counts. The detector current rises 4% to 20% in the next space.

The comparator's output stage needs about 2 us after its input returns to
decide against a small overdrive, so a space is read right only if YS - YR is
back below the threshold about 1.5 us after the mark ends.

The mend tried is a strong-signal limiter, described in the note on the
limiter, and VB drawn as four detector units at four times the current, which
shortens G's tail through VB. In a deck with one 4 us mark at ss, 85 C and
-20 dBm, the limiter's cycle ran for about 3 us (DOUT fell to 0 V 2 us into the
mark) and died out before the mark's decision, and the next space read low; in
decks with the receive bench's two marks it relaxes at about 1 MHz through the
whole run of marks, and the CI run at commit
ecf4751 read 4 of 6 bits at ss, 85 C and -20 dBm (see the note on the
limiter's relaxation). The receive bench's strong_input row and ``make
strong`` show the pattern at -40, -30 and -20 dBm.
