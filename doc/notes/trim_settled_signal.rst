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

At tt, with the earlier DAC, a run with an 8 us carrier settled YR - YS by
8.36 mV, 5.14 LSB, of which 97.7% was there 3.5 us into the carrier, where the
receiver samples its bits. The estimate from the short run gave 4.95 LSB, 4%
below the settled value and 2% below the value at the sampling point. The
direct part alone was 7.54 nA of the 18.9 nA.
