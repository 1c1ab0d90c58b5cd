Single-loop break with the comparator partly saturated
------------------------------------------------------

The tia bench breaks one loop at a time and holds the other TIA's input gate at
AC ground. At tt, with code 16 and CAL asserted, YR sits 1.1 mV below YS, the
comparator output rests at 1.66 V and its first stage is still in its linear
range. In that state the signal loop shows a phase of -277 degrees at
crossover and the replica loop 43 degrees. With the comparator held exactly at
its trip point, and while receiving at code 0, both loops show 86 to 88 degrees
at every corner.

A closed-loop transient of the same state at tt (2 nA for 0.5 us into XS, both
loops closed) settles within about 6 us without ringing, both 1.1 mV from the
trip point and at it. That run was made outside the benches and only at tt. The two TIAs are coupled through the comparator's gain in this
state, so a break in one loop leaves the other path open and the single-loop
figure does not describe the circuit. The bench prints the case as
phase_margin_mid_code_deg. It is not resolved; a loop-gain method that breaks
both loops together is needed to give a figure for it.
