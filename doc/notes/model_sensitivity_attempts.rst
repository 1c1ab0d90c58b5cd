Sensitivity at the slow and hot corners
---------------------------------------

The model puts the nominal die at -54.43 dBm at ss, -20 C, -54.16 dBm at ss,
85 C and -54.40 dBm at ff, 85 C at its highest trimmed threshold, against the
-55 dBm that the specification asks for (clean-clone CI run at commit 4df076e).
Three changes were tried on it. Each was measured with the model bench by
`signoff sim signoff/bisquarewake.toml model` at ss, -20 C and ss, 85 C.

========================================  ==========  ==========  ==================
Change                                    ss, -20 C   ss, 85 C    below 1 LSB, 85 C
========================================  ==========  ==========  ==================
one comparator sample a final check       -54.19 dBm  -53.78 dBm  1.26%
majority of 15 samples (kept)             -54.43 dBm  -54.16 dBm  0.088%
majority of 41 samples                    -54.45 dBm  -54.20 dBm  0.050%
15 samples, calibration offset units at   -54.55 dBm  -54.29 dBm  0.55%
L 8, 0.19 to 0.21 LSB
========================================  ==========  ==========  ==================

The last column is the model's share of calibrations that leave the threshold
less than one LSB above the no-input level. The first row is the model on the
same runs with a single sample, as the sequencer decided before. The majority
of 15 was kept. A majority of 41 gains 0.04 dB, because the detectors' flicker
below 20 kHz holds still through a calibration and sets most of the decision
spread, and it would add 52 us to every calibration and trim run. A smaller
calibration offset gains 0.13 dB but puts 0.55% of calibrations below one LSB
above the floor, so the offset stays at four units of L 4.

The DAC reference was then rebuilt (see the note on the DAC reference set by a
ratio of resistors), after the top level's wire loads were put back. Each step
was measured with ``signoff sim signoff/bisquarewake.toml model`` at the five
corners and the trim bench on 30 dies at each slow corner. The first three rows
keep the simulator's own time step in the model's carrier runs, and the last
limits it to a hundredth of a carrier period (see the note on the time step of
the carrier runs).

=========================  =======  =======  =======  =======  =======  =============  =============
Change                     tt       ss       ss       ff       ff       Lowest floor   Lowest signal
                                    -20 C    85 C     -20 C    85 C     margin (LSB)   margin (LSB)
                                                                        cold / hot     cold / hot
=========================  =======  =======  =======  =======  =======  =============  =============
wire loads                 -55.21   -54.36   -54.07   -55.33   -54.59   1.38 / 1.26    0.04 / 0.49
ratio reference, 6.42 nA   -55.02   -55.03   -53.90   -54.93   -53.80   1.38 / 1.29    0.91 / 0.69
ratio reference, 6.54 nA   -55.00   -54.88   -53.98   -54.84   -53.79   1.28 / -       0.69 / -
ratio reference, 6.59 nA   -54.87   -55.05   -53.86   -54.84   -53.63   1.28 / 1.32    0.99 / 0.46
same, 4.1 ps carrier step  -54.58   -55.29   -53.95   -54.36   -53.56
=========================  =======  =======  =======  =======  =======  =============  =============

Sensitivities are in dBm on the nominal die, and the LSB named is that at ss,
-20 C. At 6.54 nA one die at ss, 85 C lay out of the DAC range, so that corner's
margins were not judged. The smaller cold LSB moved ss, -20 C by 0.7 dB, and it
is the one corner that now meets -55 dBm. The ff corners lost 0.4 to 0.8 dB,
because the LSB no longer shrinks with the low poly corner there, and ss, 85 C
lost 0.1 to 0.2 dB to a hot LSB 6% larger, which the range at 85 C needs.

The clean-clone CI run at commit c94bb36 gave the last row's figures, with
-53.56 dBm at ff, 85 C the worst. Three more changes followed, each measured in
the same way (the trim bench at the slow corners with 30 dies each).

=========================  =======  =======  =======  =======  =======  =============  =============
Change                     tt       ss       ss       ff       ff       Lowest floor   Lowest signal
                                    -20 C    85 C     -20 C    85 C     margin (LSB)   margin (LSB)
                                                                        cold / hot     cold / hot
=========================  =======  =======  =======  =======  =======  =============  =============
offset of 8 units and      -54.82   -55.55   -54.21   -54.59   -53.80   1.148 / 1.149  0.675 / 0.569
checks of 63 samples
Rb 3 by 0.28 um,           -54.74   -55.19   -53.74   -55.42   -53.99
reference 6.4 um long
same, reference 7.1 um     -54.55   -55.05   -53.58   -55.24   -53.79
same, reference 5.6 um     -54.94   -55.33   -53.91   -55.58   -54.20   1.231 / 1.122  0.654 / 0.206
(kept)
=========================  =======  =======  =======  =======  =======  =============  =============

The first row takes the calibration offset from 0.29 to 0.15 LSB (see the note
on the calibration offset and the threshold's guard) and the final checks from
15 to 63 samples, which brings the highest threshold from 2.59 to 2.72 LSB down
to 2.43 to 2.54 LSB and gains 0.2 to 0.3 dB at every corner. The other three
rows narrow Rb's spread over dies (see the note on Rb's spread over dies). The
model's nominal die follows Rb's nominal value, which the reference's length
sets, and the kept sizes move the ff corners up by 0.4 to 1.0 dB and ss, 85 C
down by 0.3 dB. Trim runs were made only for the first and the last row.

The row stays pending with its figure at the worst corner, -53.91 dBm at ss,
85 C, in these runs. The threshold's placement leaves no way to reach -55 dBm at
the hot corners. The threshold must stand at least 1 LSB above the floor, its
code is quantised to 1 LSB, and the guard and three sigmas of the calibration's
decision spread add about 0.5 LSB, so the highest threshold is about 2.5 LSB.
The LSB cannot shrink at 85 C, because the 15 codes either side of the centre
already span only 3.2 to 3.5 offset sigmas there. At ff, 85 C the -55 dBm signal
at the decision instant is 2.7 LSB (12.1 nA against 4.45 nA), which leaves
0.2 LSB for the 2.9 noise sigmas (0.7 LSB) that a raw error rate of 1e-3 needs.
The earlier sizes left 2.5 LSB of signal there, below the threshold itself.
Reaching -55 dBm at 85 C would take 20% to 30% more signal in LSB, a finer DAC
step near the threshold or a smaller threshold band, none of which the
specification's 5-bit DAC and 1 LSB floor leave room for.
