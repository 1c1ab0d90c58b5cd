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

The row stays pending with its best figure, -54.16 dBm at ss, 85 C. The levers
that remain are the DAC reference's slope and centre, which set the LSB against
the offset spread, and Rb's spread over dies. None of them is built yet.
