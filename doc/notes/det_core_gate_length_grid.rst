Detector gate length on the 5 nm grid
-------------------------------------

The first det_core unit was made with the kit's Magic generator for
nfet_01v8 (w 7.75, l 0.775, nf 2). The generator centres every finger on its
own origin, so a half-length of 0.3875 um falls between two points of the 5 nm
grid and is rounded up, and the poly came out 0.78 um wide. LVS still matched,
because it accepts sizes within 1%, but every detector and replica unit would
have been simulated and built 0.6% long.

The unit is now painted in layout/det_core.tcl with its finger edges on the
grid (-0.925, -0.15, 0.15 and 0.925 um), and Magic extracts l=0.775. The TIA
input pair (l 1 um) still comes from the generator.
