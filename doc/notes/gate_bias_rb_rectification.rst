Rectification in the bias resistor
----------------------------------

Rb is an nfet in weak inversion with its gate referred to VB, so its current
depends exponentially on the voltage at G and the carrier drives a DC current
through it. With the DC-blocking capacitor in series, G moves until that
current is gone. The gate_bias bench computes the shift from the current
averaged over 50 carrier cycles (rb_shift_55dbm_mv, rb_shift_50dbm_mv).

========  ===============  ===============
Corner    -55 dBm (mV)     -50 dBm (mV)
========  ===============  ===============
tt        0.36             1.09
ss_cold   0.44             1.33
ss_hot    0.33             1.01
ff_cold   0.37             1.15
ff_hot    0.29             0.89
========  ===============  ===============

G rises, so the shift adds to the detector output. At typical 0.36 mV is about
10 nA of detector current, against a direct conversion of 13.7 nA, but it
builds and decays with Rb times the board capacitance (22 us to 30 us). After
a long mark the receiver sees a slowly decaying excess in the following
spaces.

The first whole-receiver runs at typical showed it: after the first mark every
following bit read high. Rb's gate now takes about 0.28 of the RF on G, through
a 2 um by 2 um cap_mim_m3_1 from G and a 1.2 um by 1.2 um one to VSS. Rb then
conducts alike on both half-cycles. The gate_bias bench gives a shift of
0.049 mV at typical, 0.078 mV at ss -20 C and 0.059 mV at ss 85 C at -55 dBm,
where it was 0.36 to 0.44 mV. The capacitance at G rose from 13.5 fF to
16.9 fF at typical. The cancellation rests on the ratio of the MIM capacitors
to Rb's gate capacitance, so it is checked at each corner.

The gate bias described here was replaced by a short Rb and a small lvt Scal without a dummy, as the
note on Rb's rectified shift settled within a bit describes.
