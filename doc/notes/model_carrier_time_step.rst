Time step of the carrier runs
-----------------------------

With the top level's wire loads and the rebuilt DAC reference, the model's
baseband step at ff, -20 C stood 1.50 dB below the whole chain's, at the limit of
the agreement row. The S TIA's output in the -50 dBm mark was 26% above the
response that its own baseband step gives to the detector current that the same
run measured, while the R TIA's matched its input. The detector current enters
the TIA's 6.7 pF input capacitor together with about a microampere of carrier,
and the simulator integrated that current with an error.

The -50 dBm run alone was repeated at ff, -20 C, with the first cut of the rebuilt
DAC reference (80 diode units), and a limit on the largest time
step (``tran 2n 225n 0 MAX``), from the model bench's own deck with the sign-off's
start-up file.

=================  =========================  ======================
Largest step       Whole chain's step (mV)    Detector current (nA)
=================  =========================  ======================
20 ns              8.77                       34.7
8 ps               8.59                       34.4
4 ps               8.03                       33.5
2 ps               7.71                       32.9
1 ps               7.54                       32.6
8 ps, Gear         7.98                       32.7
2 ps, Gear         7.61                       32.7
=================  =========================  ======================

With 20 ns the simulator chooses its own steps, as the bench did before.
The detector current is averaged over the last 50 carrier periods of the mark.
The model bench now limits its carrier runs to a hundredth of a carrier period
(4.1 ps), which costs about 1.7 CPU-minutes a run. The step still falls by 4% from
4 ps to 2 ps and by 2% more at 1 ps, so at ff, -20 C the transistors' figure
stands about 6% (0.5 dB) above the 1 ps one, and the agreement row carries that
uncertainty. The trim bench's
short carrier run and the receive bench keep the simulator's own step (with
reltol 1e-4 and 1e-3), and were not checked for this.

The error does not take one sign. With the final DAC reference, ``signoff sim
signoff/bisquarewake.toml model`` at the five corners, once with the simulator's
own step and once with a hundredth of a period, gives these figures.

=========  ==========================  ==========================  ==============
Corner     Transistors' step (mV)      Step agreement (dB)         Sensitivity
           own step / 4.1 ps           own step / 4.1 ps           (dBm)
=========  ==========================  ==========================  ==============
tt         6.29 / 6.62                 -0.60 / -0.94               -54.87 / -54.58
ss_cold    8.53 / 8.93                 -0.20 / -0.41               -55.05 / -55.29
ss_hot     4.08 / 4.28                 -0.24 / -0.63               -53.86 / -53.95
ff_cold    8.76 / 8.05                 -1.50 / -0.73               -54.84 / -54.36
ff_hot     3.94 / 4.02                 -0.57 / -0.75               -53.63 / -53.56
=========  ==========================  ==========================  ==============
