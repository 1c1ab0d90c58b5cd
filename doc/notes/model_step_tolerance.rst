Whole-chain step and the simulator's tolerance
----------------------------------------------

A carrier costs about 165 CPU-seconds a microsecond in the whole receiver with
reltol 1e-4, and the model bench runs ten times in a sign-off. A 0.25 us mark
was tried with the default reltol of 1e-3, as the receive bench uses. The
transistors' step then read 9.90 mV at ss, -20 C against 10.88 mV with 1e-4, and
the model stood 1.72 dB above it, beyond the 1.5 dB that the specification
allows. The rectified current is a small part of the detector's, and the
looser tolerance loses part of it.

Every carrier run of the model bench keeps reltol 1e-4, and the mark was
shortened to 0.2 us to pay for it.
