Trim signal from Rb's settled shift
-----------------------------------

The trim bench read the -55 dBm signal from 50 carrier cycles, which hold only
the detector's direct conversion. With Rb short, its rectified current moves G
against VB within about a microsecond and roughly doubles the signal, so the
bench read less than half of it. A carrier of several microseconds in every
sample would cost about a minute of CPU per microsecond.

The bench now adds the settled part from the same short run. While G still sits
at its quiet level, Rb's rectified current can only flow through the board's
22 pF, so a zero-volt source in series with that capacitor reads it. G settles
when it has moved by that current over Rb's conductance, and the detector's gm
turns the move into current. VB's own move reaches the replica too and drops
out. Rb's conductance and the detector's gm are the devices' own values in the
quiet window before the carrier, so each mismatch sample carries its own Rb.

The first form of the estimate read the current through the capacitor 10 to 60
cycles into the carrier and left VB out. It came within 4% at tt but read 11%
high at ss, 85 C, because the tank rings up over about 11 cycles and moves the
gates' charge meanwhile, and because Rb's current first pulls VB down, which
takes the replica with it. The bench now reads 60 to 160 cycles into the
carrier and adds the detector's gm times VB's move. Over windows from 20 to 1470
cycles into the carrier that estimate stayed within 0.2 nA of 16.8 nA at tt.

Three runs with a carrier of 4.6 us on the nominal die (drawn core, the DAC of
the note on the switch kick) checked it against YR - YS 3.45 us into the
carrier, where the receiver samples its bits:

==========  =========  ==========  ==========
Corner      3.45 us    4.45 us     estimate
==========  =========  ==========  ==========
tt          2.76 LSB   2.79 LSB    2.48 LSB
ss, 85 C    2.10 LSB   2.14 LSB    2.11 LSB
ss, -20 C   2.11 LSB   2.15 LSB    2.13 LSB
==========  =========  ==========  ==========

At the two corners where the trim rows are judged the estimate agrees within 1%.
At tt it reads 10% low, so the figure errs on the safe side there. The runs were
made by hand from the trim bench's own decks, with the stop time moved and
measures added, and each took about 15 CPU-minutes.
