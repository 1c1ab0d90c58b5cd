DAC scale and pedestal for the settled signal
---------------------------------------------

Once the trim bench read Rb's settled shift, the -55 dBm signal on the nominal
die was 5.1 to 5.4 LSB of the earlier DAC, twice the 2.5 LSB that the LSB was
sized for, and the pedestal then put the no-input code at 17.7 at tt and 11.8
at ss, 85 C. The DAC was rescaled and the pedestal reset in four steps, each
judged on the nominal die at the five corners with `signoff sim
signoff/bisquarewake.toml trim --corner C --samples 0`.

==================================  =====  ======  =======  ======  =======
No-input code                       tt     ss hot  ss cold  ff hot  ff cold
==================================  =====  ======  =======  ======  =======
unit 3/4, lift 1310 um, ped. 1.4    17.9   15.4    16.0     17.0    20.1
unit 2.2/4, lift 1500, ped. 1.27    16.4   13.8    14.1     15.2    18.4
same, ped. 1.31                     17.3   14.8    14.7     16.5    19.2
diode 231, lift 1580, ped. 1.085    16.9   12.5    14.7     14.0    20.2
same, ped. 1.13, Scal 1.8 um        18.4   14.2    15.8     16.0    21.4
==================================  =====  ======  =======  ======  =======

The lift is the length of the res_high_po between the reference diode and the
unit gate, and the pedestal is the width of its three L 20 um sinks. The third
step put the signal at 2.19 and 2.13 LSB at ss at the two ends, but the
threshold's worst placement above the floor (MARGIN, one code, the 0.29 LSB
calibration offset and the comparator's lag at a small overdrive) reached 2.3
to 2.5 LSB, so the fourth step widened the reference diode from 143 to 231 um to
put the signal near 3 LSB. The pedestal is a fixed current from VBN, while the
replica's excess over the detector rises from 26 nA at -20 C to 86 nA at 85 C
and the LSB falls with temperature, so no single width centres every corner.
The last step (commit efa8bf0) centres the two slow corners, where the trim rows
are judged over 30 dies, and leaves tt at 18.4 and ff at -20 C at 21.4, against
the project row's 14 to 16. Over 30 dies the no-input code spans 7.4 to 25.2 at
ss, 85 C and 10.9 to 23.7 at ss, -20 C, so every die lies within the DAC range. A pedestal that copies the
excess would need a second stacked replica and a second detector, which would
add their own mismatch to the offset, so it was not built.
