Wiring capacitance at the detector gate
---------------------------------------

The first drawing of det_core (commit 5b02308) carried 4.12 fF of wiring on GS,
above the 3 fF that the top level estimates for it (cwrfin in wake_rx). Every
fF at GS takes signal from the detector, and the macro input is held to 65 fF
with 57 fF of detector gate. Most of it came from two places. The li and m1
strips over the source and drain contacts ran the whole 7.75 um of each finger,
0.065 um from the poly, and the m3 line from the gate to the top edge passed
between two units of the top row and over its gate, link and drain tracks.

The unit's diffusion contacts now cover only the middle 2 um of each finger. At
1 uA the diffusion beyond them (2.8 um at each end of a 0.29 um strip, at most
132 Ohm per square) drops at most about 0.12 mV at the far end of a source. GS
rises on m4, the top row's gate track is split at the centre, and the replica
drains are joined in the bottom row instead of the top one, so that only one
link track of stack A passes under GS.

The table gives the total capacitance on each net (to ground and to every other
net) in the netlist from ``signoff extract signoff/det_core.toml det_core``.

======  ===================  ===================
Net     5b02308 (fF)         3c38bd0 (fF)
======  ===================  ===================
GS      4.12                 2.70
XS      10.44                9.35
XR      20.55                15.59
YS      3.90                 3.91
YR      3.68                 3.69
GR      49.12                33.08
======  ===================  ===================

At 3c38bd0 GS couples 1.82 fF to VSS, 0.32 fF to XS, 0.31 fF to GR and
0.12 fF to XR.
