Noise breakdown on the drawn core
---------------------------------

Once det_core was simulated extracted, the noise bench stopped at every corner.
Its breakdown summed the detector, replica and TIA input devices by their
schematic names (xmdet, xmrep_a1 and so on), and the extracted core names its
devices X0 to X48, so ngspice reported 76 errors such as ``RHS "group +
onoise_total.m.xrx.xcore.xmdet.msky130_fd_pr__nfet_01v8" invalid`` and the
sign-off's noise_budget and trip_peaking rows gave no value.

The bench is now ``benches/noise.py``, which runs ``benches/noise.sp`` after
rewriting its two device lists from the det_core subcircuit that is simulated:
every device gated by GS or GR, and every device gated by XS or XR. The deck still
runs by hand on the schematic. At tt the drawn core reads 1.11 nA, with 0.92 nA
from the detector pair (`signoff sim signoff/bisquarewake.toml noise --corner
tt`, commit eccba94).
