Carrier phase in the model bench
--------------------------------

The first model bench switched the carrier on 25 ns into its runs, a quarter of
a carrier cycle from a zero crossing, and took the conversion from a block run
of the detectors, their gate bias and the bias generator with the TIA nodes
held by sources. At ss, -20 C it read 30.4 nA of settled signal at -55 dBm where
the trim bench reads 21.8 nA, and the sensitivity came out 1.3 to 1.6 dB better
than it is.

A carrier that starts off a zero crossing leaves an offset current in the tank's
inductor, which decays over about 11 cycles. The window 60 to 160 cycles into
the carrier still averaged part of it, and the board current, which stands for
Rb's rectified current, read twice its value (18.3 nA against 9.5 nA). The
trim bench starts its carrier on a whole microsecond, a zero crossing, so it
never saw this. The model bench now starts the carrier 60 cycles into the run.

With the phase right, the block run still read Rb's share of the signal up to
25% below the whole receiver (14.7 nA against 17.7 nA at tt, 15.4 nA against
18.4 nA at ff, -20 C), while the trim bench's estimate from the whole receiver
agrees with long carrier runs. The conversion is therefore read early in the
whole receiver's own carrier runs, at -55 dBm and at the start of the -50 dBm
mark, and the settled signal at -55 dBm now matches the trim bench's nominal
die within 2% at every corner.

These runs were made with `signoff sim signoff/bisquarewake.toml model` at the
five corners, outside CI, and compared with the trim bench's nominal dies of
the clean-clone CI run at commit 8664ec9.
