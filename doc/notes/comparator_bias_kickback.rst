Comparator output stage kicks VBP
---------------------------------

At ss, 1.62 V, -20 C the trim bench's three readings of YR - YS at code 16
disagreed by 0.22 LSB (0.59 mV). A run that recorded the bias nodes at the three
reading times showed the comparator's filtered bias node moving by 36 mV, VBP
by 1.4 mV and the TIA outputs by about 0.5 mV, while VB, VBN and the DAC's
reference stayed within 0.25 mV. The output stage's six current-starving pfets
(W 2 um, L 16 um, about 1.5 pF of gate) sit between the switch and DOUT, so
their channel charge changes whenever DOUT switches. That charge is taken from
the comparator's bias node, which then recovers through its 1 MOhm filter
resistor from VBP for tens of microseconds. VBP also feeds every pfet supply
and load of the two TIAs. The noise bench's peaking just above the trip is the
same loop.

The comparator now makes its own bias and no longer has a VBP port. Fourteen
nfet_01v8 units (W 1 um, L 8 um) in series with their gates on VBN sink about
63 nA at tt from a diode-connected string of twelve pfet units (W 2 um,
L 16 um). Its node is the comparator's bias, which keeps the 5 pF capacitor to
VDD, and the 1 MOhm resistor has been removed. The six-unit strings carry about
twice the leg current, 127 nA each at tt. The port list is INP INN OUT VBN VDD
VSS. The output stage still switches, so the bias node is still kicked (12 mV
6 us after an edge), but it recovers through the leg alone and VBN, which
sees only the top sink device's overlap capacitance, moved by less than
0.08 mV. Note that the sink's top node sits at 0.35 V at tt and 0.14 V at ss,
1.62 V, -20 C, so the sink leaves saturation there and the leg falls to 56 nA.

The kick was measured on wake_rx at ss, 1.62 V, -20 C with code 16 and the gate
held, the detector current stepped 6 nA either side of the trip. Each figure is
the deviation from the value 198 us after the edge, so the TIAs' own settling
is included.

=========================  =============  =============
Reading                    1 MOhm to VBP  own bias leg
=========================  =============  =============
YR - YS, 6 us              0.15 mV        0.07 mV
YR - YS, 20 us             0.05 mV        0.006 mV
VBP, 6 us                  0.18 mV        0.10 mV
VBP, 20 us                 0.05 mV        0.02 mV
comparator bias, 6 us      12.9 mV        12.3 mV
comparator bias, 20 us     2.1 mV         6.7 mV
=========================  =============  =============

The largest of the two edges is given. The noise bench's
transimpedance_peaking_near_trip_db fell from 24.4 dB to 0.01 dB at tt and from
9.4 dB to 2.9 dB at ss, 1.62 V, -20 C. The residual peak at ss, -20 C lies near
140 kHz rather than 70 kHz and has not been traced. The tia bench gives 86.9
to 88.3 degrees at the five corners, and the comparator bench gives 2.1 us to
3.0 us at 0.75 mV and 1.3 us to 1.9 us at 2 mV (1.8 us to 2.4 us and 1.0 us to
1.5 us before, because the strings now carry 127 nA instead of 160 nA). The
comparator draws at most 0.44 uA at tt, the leg included.

The first version of the leg (fourteen sinks, twelve diode units and the 5 pF
capacitor) carried 63 nA into about 13 pF, so the bias node took a few hundred
microseconds to slew from VDD after power-up. The sequencer then calibrated
against a comparator that was still starting, and returned codes 0 to 5
against slow-sweep trip codes of 13 to 18. The leg is now four sinks feeding
three diode units, about 250 nA, and the capacitor is gone, so the node carries
only the strings' gates and slews within about 35 us. The six-unit strings
still carry about 125 nA each. The trim bench then gave sar_error_lsb 0 and
fixed-code spreads of 0.043 to 0.046 LSB at tt, ss -20 C and ss 85 C, and the
tia bench 86.9 to 87.9 degrees at the five corners. The comparator is estimated
(not simulated alone) to draw about 0.63 uA at tt, above its 0.5 uA share of
the current budget; the receive bench measures the whole macro.
