Capacitance at G above its budget
---------------------------------

The gate_bias bench reads 12.5 fF to 14.4 fF at G at 2.45 GHz over the five
corners (c_g_ff), where the RF budget allows about 7 fF (Scal 3 fF, Rb 4 fF).
Runs at typical with one device removed at a time attribute 6.6 fF to the
dummy, 3.4 fF to Scal and 1 fF to 2 fF to Rb. The dummy is on in normal
operation, so its whole channel capacitance appears at G.

The dummy is kept. Without it, opening Scal with 22 pF on G moves G by
-0.20 mV at typical, about 5 nA of detector current or 0.9 LSB, and the step
decays with Rb and the board capacitor over about 22 us. With it the step is
below 0.01 mV. The budget is not met and the overrun is left for the RF
budget.

The gate bias described here was replaced by a short Rb and a small lvt Scal without a dummy, as the
note on Rb's rectified shift settled within a bit describes.
