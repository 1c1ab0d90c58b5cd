Systematic step error of the M-2M ladder
----------------------------------------

The first DAC divided one weak-inversion current in an M-2M ladder of W 8 um,
L 2 um devices. Without mismatch its smallest step (from code 15 to 16) was
0.55 LSB at tt and 0.37 LSB at ss and ff at 85 C, because the lower bits came
out heavy. The error did not depend on the drain voltage of the legs, and
devices of L 8 um made it worse (a step of 0.04 LSB at ff, 1.98 V, 85 C, with
bit 0 at 1.14 LSB and bit 4 at 15.5 LSB), so the ladder departs from an ideal
divider in the models.

Each bit is now made of parallel unit devices (W 1 um, L 4 um) on one gate
node, 16, 8, 4, 2 and 1 of them, and the calibration offset is four units in
series. The trim_dac bench gives a step error below 0.003 LSB at the five
corners.
