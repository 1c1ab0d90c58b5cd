Two d_cosim models in one ngspice run
-------------------------------------

The smoke deck crashed ngspice with a segmentation fault as soon as it held a
second d_cosim instance, after the warning "Duplicate value 1 in
cm_irreversible()". Every d_cosim instance takes a place in the call order from
its irreversible parameter, whose default is 1, and two instances with the same
value crash the run. The second model line in the deck now sets
irreversible=2. With that fixed, the trim_cosim instance stayed at code 0 and
never raised READY. d_cosim opens each library with RTLD_GLOBAL and vlnggen
names every Verilator model class Vlng, so the second library called the first
library's model. The cosim target now builds each model with hidden symbols and
exports Cosim_setup alone. `make cosim-smoke` runs both models in one deck and
prints threshold code 18 with READY high from each.

The smoke deck had not followed the FORCE_WINDOW input that the trim bench's
code window added to trim_cosim. Its trim_cosim instance listed 15 inputs
against the model's 16, so each forcing input reached the pin after its own,
the window was switched on, FORCE_CAL read low and the forced code was 21
instead of 5, and `make cosim-smoke` printed "cosim smoke failed" at commit
89c9db2. The deck now holds FORCE_WINDOW low and reads its results at 108 us
and 113 us, after the longer calibration with majority decisions.
