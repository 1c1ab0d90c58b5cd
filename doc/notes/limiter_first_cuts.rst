Strong-signal limiter
---------------------

The limiter closes Scal in a strong mark and keeps XS from collapsing, so that
a strong mark leaves neither G's shift nor a saturated TIA in the spaces after
it. It has three parts.

- A pfet pair on YS and YR. The YR side's current, mirrored twice, charges
  Scal's gate, and two copies of the YS side's current discharge it, so Scal's
  gate rises once YS stands n U_T ln 2 above YR (20 to 30 mV) and falls
  otherwise. Its capacitor sets how fast Scal closes and how long Scal stays
  closed after the mark, while G's charge leaves through VB: 0.25 pF in this
  cut, 0.5 pF since (see the note on the limiter's relaxation).
- A pfet pair on XS and XR. Once XS falls more than n U_T ln 3 below XR, the
  excess of the XS side's current, through a diode to XS, drives a clamp that
  mirrors it about 190 times into XS. Without an overload the clamp's gate sits
  at 0 V and the clamp carries nothing.
- A quarter of the clamp's current also charges Scal's gate, which closes Scal
  within tens of nanoseconds of an overload.

CAL still closes Scal fully. VB is now four detector units at four times the
current, which quarters its impedance and shortens the tail of G's shift.

Several cuts failed before this one, each in scratch decks of the whole
receiver with the code held at the nominal die's threshold (not kept).

=====================================  ==========================================
Cut                                    What failed
=====================================  ==========================================
Scal driven by the YS sensor alone,    The loop through the TIA oscillated with
0.1 pF on its gate, a fixed-gate       a period near 1.5 us, so G's shift at the
follower clamp on XS                   end of a mark landed anywhere from 0.1 to
                                       7 mV. At ss, 85 C and -20 dBm the spaces
                                       read high on 0.1 to 0.15 mV of G.
A clamp from VDD into XS with its      YS cannot rise above XS plus the load
gate on YS                             current times R_f, about 0.5 V above XS,
                                       so the clamp never conducted enough and
                                       XS still collapsed at -30 dBm.
Fixed-gate follower clamp with 16 to   Its conductance took 6% of the
32 nA at the quiet level               transimpedance at ff, -20 C, and the noise
                                       row read 1.201 nA against 1.2.
0.5 pF on Scal's gate                  Scal's gate climbed the 0.8 V below Scal's
                                       threshold at 0.22 V/us, so at ss, 85 C and
                                       -40 dBm Scal closed only at the end of the
                                       first mark and YS - YR reached 170 mV,
                                       from which the TIA and the comparator did
                                       not recover within the next bit.
Scal of 1.8 um                         At ss, 85 C and -20 dBm the detector still
                                       overloaded the TIA with Scal closed, and
                                       the space after the marks read high.
=====================================  ==========================================

Scal is now 3.6 um wide in two fingers that share the drain at G, which takes
a -20 dBm mark down by about 20 dB, and the YS sensor trips at n U_T ln 2. The
macro input reads 62.5 to 65.4 fF over the corners (tune bench), 0.4 fF above
the 65 fF budget at ff, -20 C, and the board's inductor moved to the new
centre, 30.37 nH. The loop through the YS sensor still overshoots: at typical
and -40 dBm Scal closes late in the first mark and takes YS - YR down to a few
millivolts before the mark ends.
