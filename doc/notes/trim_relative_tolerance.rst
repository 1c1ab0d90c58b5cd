Trim readings that moved with the run length
--------------------------------------------

At ss, 1.62 V, -20 C the trim bench's three readings of YR - YS at code 16
disagreed by 0.22 LSB, beyond its 0.05 LSB check. Code 16 lies at the
comparator's trip in that corner. A deck with the code held from power-up gave
-0.40 mV at 100 us when stopped at 101 us and -2.17 mV when stopped at 420 us.
ngspice accepts a node voltage within reltol times its value, 0.65 mV on the
TIA outputs with the default reltol of 1e-3, and YR - YS is the difference of
two such nodes.

The trim bench now runs with reltol=1e-4 (set in its own deck, since the other
benches do not need it and run far slower with it). The same two decks then both gave
-0.4017 mV, and the 101 us run took 13 s.
