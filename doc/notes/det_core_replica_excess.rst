Replica current above the detector current
------------------------------------------

The stacked replica carries more current than the detector, not less. The
det_core bench holds both drains at one voltage with VB from bias_gen and
prints the detector current less the replica current.

========  ================  ==================  ===================
Corner    At 0.42 V (nA)    V_X at 1 uA (V)     At V_X (nA)
========  ================  ==================  ===================
tt        -65.8             0.513               -53.6
ss_cold   -47.8             0.569               -26.2
ss_hot    -88.1             0.479               -81.3
ff_cold   -48.4             0.538               -30.7
ff_hot    -89.5             0.448               -86.2
========  ================  ==================  ===================

V_X is the gate voltage at which a TIA input device carries 1 uA with its drain
at the same voltage. A single device of 0.775 um length gains about 25% of
current as its drain goes from 0.1 V to 1.2 V (the drain-induced threshold
shift of its pocket implant), while the lower devices of each stack sit at
10 mV to 45 mV and the stack current is nearly flat. The two curves cross
near 1 V of drain.

This is not corrected in det_core. A sink into XR adds to the replica path, so
it cannot move the zero-offset trip code up to mid-scale. Putting code 16 at
zero offset needs the replica excess plus 16 LSB sunk from XS instead, about
150 nA at every corner (148 nA to 157 nA).
