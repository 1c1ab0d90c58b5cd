Trim measure that hid the READY node
------------------------------------

When the measures that need READY were moved behind a test of READY, so that a
die out of the DAC range still prints its figures, the trim bench failed on
every die with ``measure tready when(WHEN) : out of interval``. The test read a
measure named ready, and ngspice then resolved ``v(ready)`` in the following
measures to that one-point vector instead of the node's waveform. The measure
is now named readyend.
