Comparator offset above its share of the budget
-----------------------------------------------

A 30-sample mismatch run at tt with inputs at 0.6 V gives an input offset of
5.0 mV sigma, which is 10 nA at the detector current through R_f. The offset
budget allows 3 nA for everything outside the detector pair. The low-threshold
pair dominates (its threshold mismatch is 10.9 mV um per device, 3.9 mV for
W 8 um, L 1 um), followed by the nfet mirror.

The offset is static and calibration removes it, but it widens the spread that
the trim range must cover (26 nA of detector offset becomes 28 nA at 27 C). A
pair of W 16 um, L 2 um with a mirror of W 4 um, L 4 um gives 3.1 mV, but its
decision at 0.75 mV takes 5 us to 8 us. A pair of W 24 um, L 1 um gives 4.4 mV
and loses the rising decision at 0.4 V input at ff, 1.98 V, 85 C. Neither is
used, and the shortfall stays open.
