Dummy gate loading the RF input
-------------------------------

With the dummy's gate driven only by the CAL inverter, the gate_bias bench read
a parallel resistance of 56 kOhm to 58 kOhm at G at 2.45 GHz, which would load
the 7.4 kOhm tank by 13%. The dummy is on in normal operation, and its channel
capacitance of about 6 fF reached ground through the output resistance of the
inverter, which is of the same order as its reactance.

A 0.2 pF capacitor (cap_mim_m3_1, 10 um by 10 um) now grounds CAL_N at RF. The
bench reads 396 kOhm to 648 kOhm at the five corners (rp_g_kohm). Of what
remains, Rb accounts for about 600 kOhm at 2.45 GHz and the other devices
about 1.7 MOhm. The charge injection measured with the capacitor in place
stays below 0.01 mV at G (injection_mv).

The gate bias described here was replaced by a short Rb and a small lvt Scal without a dummy, as the
note on Rb's rectified shift settled within a bit describes.
