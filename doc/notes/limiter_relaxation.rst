The limiter relaxes at about 1 MHz in a -20 dBm mark
-----------------------------------------------------

The clean-clone CI run at commit ecf4751 read 4 of the 6 bits of the
strong-input pattern (011000) at ss, 85 C and -20 dBm. Scratch decks of the
receiver at that commit (not kept) were run from the operating point with the
code held at 16, the code that the trim bench gives the nominal die at
ss, 85 C, the same pattern at 4 us a bit, and each bit read 3.5 us after it
starts, as the receive bench does.

=====================  ==========  ==================================  ======================
Corner, power          Bits right  What was read wrong                 G - VB at the decisions
                                                                       of bits 1, 2 and 3
=====================  ==========  ==================================  ======================
ss, 85 C, -20 dBm      4 of 6      the first mark low, the first       53.9, 11.7, 0.075 mV
                                   space after the marks high
tt, -20 dBm            5 of 6      the first space after the marks     9.3, 5.4, -0.021 mV
                                   high
ss, 85 C, -40 dBm      6 of 6      none; DOUT at 0.52 V at the first   0.043, 1.88, 0.005 mV
                                   space's decision, against 0.9 V
=====================  ==========  ==================================  ======================

Read every 0.1 us at ss, 85 C and -20 dBm, one cycle of the mark runs as
follows. Within 0.1 us of the carrier, Rb pulls G 198 mV above VB with charge
taken from VB, which falls to 0.335 V (quiet 0.487 V), and XS collapses to
5 mV. The clamp's gate climbs at about 1 V/us, and Scal's gate reaches 1.55 V
0.6 us into the mark. Scal then pours G's charge into VB, which overshoots to
0.535 V. XS recovers and passes XR by 60 mV, because the clamp's mirrors,
running at tens of nA by then, take about 0.2 us to let its gate go, and that
current drives YS 510 mV below YR. The YS sensor then discharges Scal's gate to
about 1.2 V, where Scal conducts weakly and rectifies the carrier itself, so G
climbs back to 100 mV above VB and XS collapses again. The cycle takes about
1.1 us and lasts the whole mark, so DOUT at a mark's decision depends on the
phase of the cycle. At typical the cycle is about 1 us.

After the last mark Scal's gate falls to 0.04 V within 2 us. G - VB is 0.7 mV
1.5 us after the mark and falls with about 0.9 us, and YS - YR stands above the
threshold from 1.3 to 3.1 us after the mark. The comparator's first stage
sits 25 mV above the output inverter's trip in a space (0.57 against 0.545 V
at ss, 85 C) and at 0 V in a mark, and it takes 1.5 to 2 us after its input
returns to cross that trip, so DOUT is still high at the next decision.

Attempts on the strong-input row after the CI run, each in the same scratch
decks:

=========================================  ==========================================
Change                                     Result
=========================================  ==========================================
The replica's gate on a node of its own,   No better: 4 of 6 at ss, 85 C, -20 dBm,
held at VB's quiet level by an ideal       5 of 6 at typical, -20 dBm, and 5 of 6 at
source                                     ss, 85 C, -40 dBm (the first space after
                                           the marks high, DOUT 1.35 V). The cycle
                                           does not run through the replica.
The same, and Scal's gate driven by CAL    4 of 6 at ss, 85 C and 2 of 6 at typical,
alone (no drive from the limiter)          both at -20 dBm: G stays 165 mV above VB
                                           through the marks and 6.6 mV above it at
                                           the first space's decision.
The replica's gate fed from VB through     3 of 6 at typical, -20 dBm: the node
an nfet of 0.42 by 20 um on RB_GATE, with  drifted 2.6 mV below VB during the marks
1.8 pF and a switch closed by CAL          and stood 1.4 mV below it in the spaces
                                           after them, which reads as a mark. At
                                           ss, 85 C its operating point failed;
                                           with two of 0.42 by 8 um in series it
                                           read 2 of 6 there, the node 2.7 mV
                                           below VB.
=========================================  ==========================================

=========================================  ==========================================
About 1 pF on Scal's gate (22 by 22 um),   The loop settles after one cycle of a
four times the earlier 0.25 pF             -20 dBm mark: G stays 1.5 mV above VB, XS
                                           20 mV below XR and YS - YR at 124 mV
                                           through the marks at ss, 85 C. 5 of 6 at
                                           ss, 85 C and at typical, -20 dBm (the
                                           first space after the marks high), 6 of 6
                                           at ss, 85 C, -40 dBm with DOUT at 0.03 V
                                           at the first space's decision, 5 of 6 at
                                           typical, -40 dBm. Scal's gate reaches
                                           0.2 V only 11.3 us after CAL opens at
                                           ss, 85 C, after READY.
About 0.5 pF (16 by 16 um), kept           The loop settles within three cycles. 5 of
                                           6 at ss, 85 C and at typical, -20 dBm,
                                           each with the first space after the marks
                                           high. Scal's gate falls to 0.8 V 3.4 us
                                           and to 0.2 V 6.2 us after CAL opens at
                                           ss, 85 C, within the 8 us before READY.
=========================================  ==========================================

With the loop settled, a -20 dBm mark leaves G within 12 uV of VB 0.5 us after
it ends, and what is left is the TIA and the comparator. YS - YR comes down
from 124 mV and crosses the threshold about 2 us after the mark at ss, 85 C, and
the comparator's first stage then needs a further 1.7 us to cross its output
inverter's trip, so DOUT falls about 3.8 us after the mark, 0.3 us after the
decision. A smaller swing of YS - YR in a strong mark, or a first stage that
does not fall to 0 V, is the next step.

The typical decks hold the code at 16, which is the nominal die's code at
ss, 85 C; at typical the threshold then stands 0.84 mV above the quiet level
instead of about 2.4 mV, which makes the comparator slower there than after a
calibration. The strong-input row stays in the pending list with these figures.
