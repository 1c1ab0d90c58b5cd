Short DAC step at a major carry under the threshold
---------------------------------------------------

The threshold code was r + 1 + MARGIN, one DAC step above the trip code r + 1.
The threshold's height above the no-input level was therefore the step into the
threshold code plus the part between the no-input level and the trip, which can
be as small as the calibration offset of 0.15 LSB. At a major carry the step is
the upper bit less the sum of the lower bits. From 15 to 16 it was 0.875 LSB at
ss, -20 C and 0.887 LSB at ss, 85 C on the nominal die, and 0.45 to 1.50 LSB over
30 dies at -20 C. A die whose trip lay just above such a carry kept less than
1 LSB. Why the nominal MSB is 0.12 LSB light against the lower bits together
was not broken down. Its sixteen unit drains sit at 0.26 V behind their one
cascode of W 1 um, against 0.37 V for D0's (ss, 85 C, nominal die, read in a
scratch copy of the trim deck).

The trim bench did not show it, because it counted the margin in codes, as the
threshold code less the no-input level as a fractional code, which cannot fall
below one plus the offset whatever the DAC's steps are. The bench now reads the
margin as a current. YR - YS at the threshold code less the comparator's trip
is divided by the transimpedance that the cal-low sweep gives against the DAC's
current at each code, and that current comes from the five bits' currents read
on their cascodes. The LSB is the die's full scale over 31. From the same
currents and the offset between the cal-high and cal-low sweeps, the bench
also prints the least height that the die's steps leave at any trip code.

``signoff sim signoff/bisquarewake.toml trim`` with 30 samples at each slow
corner, on the earlier placement, read measured margins of 1.14 to 2.04 LSB at
-20 C and 1.16 to 2.16 LSB at 85 C. No die's trip happened to lie just above a
short carry. The least height at any trip code was 0.60 LSB (-20 C, sample 7)
and 0.74 LSB (85 C, sample 7), and 27 of the 60 dies were under 1 LSB.

The first LSB of the margin is now a current. One DAC unit stands beside the
eight in series, so CAL sinks 1.15 LSB from XS, and the threshold code is
r + MARGIN, the trip code itself at MARGIN 1. The trip is the lowest code whose
current reaches the no-input level plus one unit and the guard, so no DAC step
stands between the floor and the threshold. For an ideal DAC every threshold
code is the same as before. The same runs then read the margins at 1.155 to
2.241 LSB at -20 C and 1.162 to 2.161 LSB at 85 C, the least height at any trip
code at 1.117 to 1.243 LSB, and the signal at -55 dBm at least 0.538 LSB above
the threshold (85 C, sample 11). The clean-clone CI run at commit d4fa25a gave
the same figures.
