Calibration offset and the threshold's guard
--------------------------------------------

While CAL is high the DAC sinks a calibration offset from XS, so the trip that
the calibration finds lies that far above the no-input level. The threshold
code r + 1 + MARGIN then stands between 1 + offset and 2 + offset LSB above the
floor, less any decision error. The offset is the guard that keeps every die at
least 1 LSB above its floor when a decision errs low.

The offset was four DAC units in series, meant as a quarter of an LSB. In the
clean-clone CI run at commit c94bb36 the lowest floor margins over 30 dies were
1.28 LSB at ss, -20 C and 1.33 LSB at ss, 85 C. The trim bench reads YR - YS at
every code of its window twice on one die, once with CAL high and once with CAL
low, with the DAC held. The difference was 0.289 LSB (sigma 0.006 over the 30
dies) at ss, -20 C and 0.295 LSB (sigma 0.008) at ss, 85 C. The model bench's
DC sweeps, with CAL high and no carrier or switching, gave 0.287 and 0.297 LSB.
CAL therefore moves the trip by the offset current alone, and no other shift
(Scal's charge, the gate's settling) adds to it. The cause of the excess over a
quarter is the stack itself. In weak inversion a stack of n units carries about
1.15/n of one unit's current in this PDK, and a single device four times as
long carries 0.35 of it, because the threshold voltage falls with length.

The offset is now eight units in series. The model bench reads it at 0.147 to
0.154 LSB over the five corners (0.198 to 0.203 with six units, 0.167 to 0.175
with seven). The guard must cover the largest one-sided error of the final
checks, and with 63 samples a check the white part of the decision noise is
0.1 LSB or less at three sigma at every corner, to which the trim bench admits
0.05 LSB of disagreement between its parts.

====================  ==================  ==================  ==================
Figure                four units          eight units         eight units
                      (CI, c94bb36)       ss, -20 C           ss, 85 C
====================  ==================  ==================  ==================
offset (model, DC)    0.287 to 0.298 LSB  0.147 LSB           0.154 LSB
floor margin, 30      1.28 to 2.27 (cold) 1.148 to 2.123      1.149 to 2.094
dies                  1.33 to 2.24 (hot)
signal margin, 30     0.84 to 2.44 (cold) 0.675 to 2.408      0.569 to 1.921
dies                  0.40 to 1.88 (hot)
====================  ==================  ==================  ==================

The eight-unit columns come from ``signoff sim signoff/bisquarewake.toml trim``
at each slow corner with the final checks at 63 samples and the earlier Rb. The
extra units changed the mismatch draws of the DAC and the comparator, so those
dies are not the same as in the CI run, and the lowest signal margin at -20 C
fell for that reason while the threshold's band moved down by 0.14 LSB. With
Rb's later sizes (see the note on Rb's spread over dies) the floor margins read
1.231 to 2.134 LSB at -20 C and 1.122 to 2.132 LSB at 85 C.

On one of those 60 dies the trip that the calibration found lay below the
crossing of the CAL-high levels, by 0.017 LSB (sample 15 at 85 C, floor margin
1.122 LSB). The noiseless bench's one-sided error is therefore far within the
guard, which covers the noise that the transients do not carry.

The floor row is judged on noiseless transients. With noise, the calibration
also samples the detectors' flicker below about 20 kHz, which no majority
removes. The model counts the calibrations that leave the threshold less than
1 LSB above the floor (below_floor_ppm): 0.23% to 0.69% over the corners with
the eight-unit offset, against 0.007% to 0.09% with four units.

The eight units are now the guard beside one whole unit, and the threshold
code is r + MARGIN (see the note on the short DAC step at a major carry under
the threshold).
