Scal resistance at the actual VB
--------------------------------

Scal (W 6 um, L 0.15 um, two fingers) measures 280 Ohm at ss, 1.62 V, -20 C
with VB and G held at 0.4 V, but 559 Ohm with VB from bias_gen, which is
0.576 V in that corner. At ss, 1.62 V, 85 C it measures 350 Ohm even at 0.4 V
and 433 Ohm at the bias point. The detector unit needs 0.576 V of gate voltage
at 1 uA in the slow cold corner, so the switch loses overdrive and gains body
effect.

The switch is not widened. Twice the width would add about 7 fF at G (switch
and dummy), and G is already above its budget. At 560 Ohm against the 7.4 kOhm
tank, about 8% of the RF stays on the gate during calibration. At -50 dBm that
is estimated (not simulated) at 0.25 nA of detector current, about 0.04 LSB.
The gate_bias bench prints both figures (scal_ohm and scal_ohm_vb_0v4).

The gate bias described here was replaced by a short Rb and a small lvt Scal without a dummy, as the
note on Rb's rectified shift settled within a bit describes.
