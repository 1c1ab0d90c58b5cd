Rb's spread over dies
---------------------

The settled part of the detector signal follows Rb, because Rb shunts the tank
and sets the RF swing at G. In the clean-clone CI run at commit c94bb36 Rb
spread from 25.8 to 56.1 kOhm over 30 dies at ss, 1.62 V, -20 C, and the settled
-55 dBm signal from 18.2 to 25.3 nA. Rb was an nfet_01v8 of 4 um by 0.15 um with
a 1 um by 2.4 um reference. A minimum-length device carries the halo implant's
extra threshold mismatch, and Rb's weak-inversion conductance moves by that
mismatch over n U_T.

Halving the spread needs about four times Rb's area. Every micron of width adds
about 1 fF at G, against 0.3 fF left of the macro's 65 fF budget at ff, -20 C,
and a longer device at the same value moves toward moderate inversion, where it
rectifies less. Scratch decks (not kept in the project) of 30 copies of
gate_bias, each with its own bias_gen and reference, compared the following.

=============================  ================  ==============  ===================
Rb (W by L, um)                sigma over median macro input     rectification
                               of Rb, ss, -20 C  (worst corner)  curvature, ss, -20 C
=============================  ================  ==============  ===================
4 by 0.15 (earlier)            0.16              64.69 fF        0.60
3 by 0.25                      0.106             about 64.6 fF   0.56
3 by 0.28 (taken)              0.095             64.85 fF        0.55
3 by 0.33                      0.082             65.10 fF        0.53
4 by 0.30                      0.081             65.75 fF        0.58
1 by 0.5                       0.081             below today's   0.32
=============================  ================  ==============  ===================

The rectification curvature is minus the second derivative of Rb's current
over its first, times U_T, at zero drain voltage (1 for an ideal exponential).
Rb is now 3 um by 0.28 um, the largest area that keeps the macro within its
budget, and its reference is 1.25 um by 5.6 um. Over three seeds of 30 dies the
scratch decks give 0.59 of the earlier sigma at ss, -20 C and 0.56 at 85 C.

The reference's length sets Rb's value. A longer reference raises Rb's gate and
lowers Rb. The first cut sized it for typical and lost signal at the slow
corners, and the second one went the wrong way. The third puts Rb at 35 kOhm at
ss, -20 C, where the gate's shift after the receive bench's two marks is
largest in LSB, as before.

=============  ==========  ==============  ==============  ==============
Corner         Rb earlier  Rb, reference   Rb, reference   Rb, reference
               (kOhm)      6.4 um          7.1 um          5.6 um (taken)
=============  ==========  ==============  ==============  ==============
tt             24.3        25.0            22.7            28.2
ss, -20 C      35.5        31.9            29.4            35.3
ss, 85 C       29.8        24.7            22.5            27.6
ff, -20 C      17.4        27.4            24.9            30.8
ff, 85 C       21.2        23.9            21.6            27.0
=============  ==========  ==============  ==============  ==============

The values are the model bench's. Rb now varies 1.3 times over the corners
instead of 2.0. Its temperature slope is steeper than before, so at ss, 85 C it
sits 7% below the earlier value while ff, -20 C sits 77% above it. At ss,
1.62 V, -20 C Rb's gate is at 1.364 V, which leaves the four feed units
0.256 V, and they give 208 nA.

The trim bench on 30 dies at each slow corner (``signoff sim
signoff/bisquarewake.toml trim``, with the calibration offset of eight units
and final checks of 63 samples, before and after the change) gives:

=========================  ======================  ======================
Figure                     ss, -20 C               ss, 85 C
                           before / after          before / after
=========================  ======================  ======================
Rb                         25.8 to 56.1 kOhm /     23.2 to 42.3 kOhm /
                           29.0 to 47.2 kOhm       23.9 to 34.3 kOhm
settled -55 dBm signal     18.2 to 25.7 nA /       11.2 to 15.5 nA /
                           17.9 to 23.2 nA         10.7 to 13.7 nA
signal in LSB              2.80 to 3.89 /          2.45 to 3.35 /
                           2.75 to 3.52            2.33 to 2.97
lowest signal margin       0.675 LSB / 0.654 LSB   0.569 LSB / 0.206 LSB
=========================  ======================  ======================

Rb's range over dies is 0.60 of the earlier one at -20 C and 0.54 at 85 C, and
the signal's range 5.3 nA at -20 C against 7.5 nA. The weakest die's signal did
not rise, because the mean signal fell by 5% at -20 C with the lower curvature,
and by 8% at 85 C, where Rb is also lower. The lowest signal margin at 85 C
fell to 0.206 LSB, on the die with the lowest Rb. The macro input reads 61.99
to 64.88 fF over the corners with the taken sizes (the tune bench), so the
series inductor's centre moves from 30.57 nH to 30.49 nH, and the board keeps
30.57 nH.

The receive bench at ss, -20 C reads 6 of 6 bits at -50 dBm and -55 dBm, with
the gate's shift after the two marks at 0.2476 LSB, against 0.2474 LSB with the
earlier Rb.
