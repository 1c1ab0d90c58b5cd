VBP diode out of headroom at 1.62 V
-----------------------------------

With the pfet unit (W 2 um, L 16 um) connected as a plain diode and fed by an
nfet mirror leg, a copy of the unit carried 775 nA at ss, 1.62 V, -20 C and
841 nA at ss, 1.62 V, 85 C. The unit needs about 1.55 V of source-gate voltage
at 1 uA in the slow corner, so VBP sits near 73 mV and the nfet leg that feeds
it is in triode.

The unit's drain is now separate from VBP. An nfet source follower drives VBP
from the drain node, and a 4 pF capacitor from that node to VDD makes it the
dominant pole of the loop. The bias_gen bench reads 997 nA to 1010 nA in a copy
of the unit at the five corners (vbp_unit_na). With the loop opened at the
follower gate, the phase margin is 85 degrees with 1 pF on VBP, 77 degrees with
3 pF and 59 degrees with 10 pF, so a larger load on VBP needs a larger
capacitor. The follower adds a branch of 0.26 uA to 0.47 uA.
