Pedestal sunk from XS
---------------------

The stacked replica carries 26 nA to 86 nA more than the detector, so YR sits
above YS at code 0 and no sink into XR can bring the zero-offset trip code to
mid-scale. The pedestal is therefore a sink from XS, a string of three nfets
(L 20 um) on VBN whose common width sets its value. At W 1 um it sank 124 nA
and gave trip codes of 8.8 to 14.1. At W 1.15 um it sinks 143 nA to 151 nA,
and the trim_dac_trip bench (receiver held at bias, CAL asserted, no mismatch)
gives these trip codes.

========  =========  ===============
Corner    Trip code  YS at trip (V)
========  =========  ===============
tt        16.4       0.598
ss_cold   14.1       0.663
ss_hot    13.6       0.575
ff_cold   17.6       0.612
ff_hot    14.9       0.522
========  =========  ===============

The sink draws its current from the TIA load through R_f, so it adds no supply
current, but it raises YS by about 75 mV. The comparator decides 0.75 mV within
2.3 us with its inputs at 0.7 V at ss, 1.62 V, -20 C.
