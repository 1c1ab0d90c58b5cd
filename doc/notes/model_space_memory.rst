Memory in the spaces judged at the lowest threshold
----------------------------------------------------

The model judged marks and spaces at the highest trimmed threshold, where the
memory of earlier marks hardly matters, and it took the build-up and decay of
Rb's shift of G as one pole of the board capacitor over Rb's conductance
(0.61 us at ss, 85 C). G's charge leaves through Rb and then through VB's
diode, whose 36 to 42 kOhm are in series, and a die whose threshold lies at the
lowest placement sees that memory at the next space's decision.

A first change took the pole as the board capacitor times Rb plus VB's
impedance, read by an AC test current into VB (1.49 us at ss, 85 C). A pole
does not describe the two nodes: VB moves with G at first and then carries the
charge away through its diode, and the replica's gate is VB, so part of the
move is common to both paths. The model bench now drives a carrier-free
current step of 30 nA from VB into G, the direction of Rb's rectified current,
at the highest trimmed threshold, and reads YS - YR at 88 times from 10 ns to
4 us and after 14 us. The shift's build-up in a mark and what is left of it
at the next decision are taken from that response, TIA included. G - VB from
the same run gives the share of the shift that the trim bench's early carrier
window already holds.

Marks are judged at the highest trimmed threshold and spaces, with that
memory, at the lowest, (MARGIN plus the calibration offset) LSB less three
sigmas of the decision spread. The model states an error rate only up to
-50 dBm, the power at which its step is compared with the transistors, and
prints the rate at -55 and -50 dBm at each threshold.

On the circuit of commit 42d5881 at ss, 85 C (the model bench run by hand, not
in CI) 17% of the shift was left at the decision 1.75 us after the mark, the
comparator's delay taken from the 3.5 us sampling point. Spaces after -50 dBm
marks then err 0.29 of the time at the lowest threshold (0.80 LSB), and the
error rate does not reach 1e-3 at any power up to -50 dBm, so the sensitivity
row has no figure there. The tail's budget of 0.65 us at 85 C in the gate bias
(design review DR56) is what removes this memory, and it is listed in the
pending list.

In the clean-clone CI run at commit 9de559e, with the limiter and VB's four
units, 15% (ff, 85 C) to 18% (ss, 85 C) of the shift is left at the decision.
The error rate reaches 1e-3 at no power up to -50 dBm at tt, ss, 85 C and
ff, 85 C, and at ss, -20 C and ff, -20 C it falls below 1e-3 near -55 dBm
(-55.21 and -55.37 dBm) and rises above it again before -50 dBm, where the
spaces err 0.25 to 0.41 of the time at the lowest threshold at every corner.
The receive bench's nominal dies, whose thresholds stand above the lowest
placement, read the three spaces after two -50 dBm marks at every corner in the same
run.
