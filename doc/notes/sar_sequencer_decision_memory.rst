SAR decisions that depended on the previous code
------------------------------------------------

In the 30-sample trim run of commit fccff84 at ss, 1.62 V, 85 C the sequencer
ended one code below the slow DAC sweep on 12 of the 28 dies in range. A SAR
step can move the code by up to 16 LSB, and the comparator then starts the
next step from the opposite rail. The step leaves 3.5 cycles before COMP is
sampled, and at a small overdrive the comparator had not yet left its previous
decision. The slow sweep approaches every code from one code below, so a die
whose trip lies near a code boundary got a different decision at that code
from the SAR than from the sweep.

The comparator bench now repeats that case with the input stepped about the
comparator's own trip: 40 mV (16 LSB at 2.5 mV) of one sign, then 0.25 mV
(0.1 LSB) of the other. The comparator decides within 3.5 us only for the
rising edge at ff, 1.98 V, -20 C.

=========  ==========  ===============  ===============
Corner     Trip        Rising decision  Falling decision
=========  ==========  ===============  ===============
tt         0.099 mV    3.82 us          4.45 us
ss_cold    0.080 mV    4.33 us          4.35 us
ss_hot     0.094 mV    4.34 us          5.21 us
ff_cold    0.114 mV    3.46 us          3.96 us
ff_hot     0.148 mV    3.69 us          5.05 us
=========  ==========  ===============  ===============

The figures come from ``signoff sim signoff/bisquarewake.toml comparator -j 2``
at commit 2b25220 (schematic netlists). The comparator was left as it is.

After the five SAR steps the sequencer now holds r - 1, r and r + 1 for 4 cycles
each and decides r and r + 1 again, each after a one-code step from below as in
the sweep. A result one code low is raised and a result one code high is
lowered. The check takes COMP on the rising edge that ends each step, 4.0 us
after the code changed, because the trim bench reads its sweep 3.9 us into each
code. A decision that comes within the 0.1 us between those two times still
differs from the sweep by one code, where a sample at 3.5 cycles would leave
0.4 us. The step at r - 1 costs 4 cycles and is needed because a result one
code high is otherwise kept (see the note on the calibration sequencer's
operation for the logic bench's figures).

A calibration now takes 60 to 61 cycles from the request to READY instead of
48, so the trim bench forces its sweeps from 173 us instead of 160 us and the
receive bench starts its pattern at 173 us instead of 160 us.

The trim bench at commit 2b25220 gives sar_error_lsb 0 on the nominal die at
tt and at ss, 1.62 V, 85 C, with READY high before the sweeps
(``signoff sim signoff/bisquarewake.toml trim --corner tt --samples 0 -j 1``
and the same at ss_hot). Over 30 mismatch samples at ss, 1.62 V, 85 C
(``--corner ss_hot --samples 30``) it gives 0 on 26 dies and 1 on two, and two
dies lie outside the DAC range. In both dies that end one code high, DOUT was
falling and stood at 0.79 V and 0.80 V at the sweep's reading, against 0.81 V
for VDD/2. The sweep reads DOUT against VDD/2, while the sequencer sees it
through the bench's adc_bridge, which changes COMP only below 0.3 VDD or above
0.7 VDD and keeps the previous value in between. A decision on a slow DOUT
edge therefore reaches the sequencer later than the sweep reads it.

Majority decisions and the sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each SAR decision is now a majority of 3 samples and each decision of the final
check a majority of 15, one a cycle (see the note on the calibration
sequencer's operation). The final check samples r and r + 1 from 4 to 18 us
after each one-code step, so its decision follows the comparator's state near
11 us, while the trim bench's sweep still reads each code once, 3.9 us after
its step. A die whose comparator decides between those two times ends one code
below the sweep (sar_error_lsb of -1), and its threshold code is the one that
the settled comparator gives. In the logic bench's comparator model with memory
this happens for trips 0.045 to 0.16 LSB below a code, which decide 3.9 to 11
us after the step. The transistor comparator decides 0.1 LSB within 3.5 to 5.2
us even after 16 LSB of the other sign, so its band is narrower, but it does
not vanish. The logic bench judges six such dies against the settled comparator
and the 68 others against the sweep.

The trim bench at tt and at ss, 1.62 V, 85 C gives sar_error_lsb 0 on the
nominal die, with the same threshold code, sweep trip code and floor margin as
before (20, 19 and 1.6567 LSB at tt, 16, 15 and 1.8348 LSB at ss_hot). No
mismatch run was made. Should sar_error_lsb have to stay 0 on every die, the
sweep with CAL high must read each code near the middle sample of the check,
about 11 us after its step, which adds about 71 us to each trim run.

A calibration now takes 98 to 99 cycles from the request to READY instead of
60 to 61. The trim bench forces its sweeps from 214 us instead of 176 us and
the receive bench starts its pattern at 211 us instead of 173 us, both with the
same time after READY as before. The reading of YR - YS during the calibration,
19.4 us after the MSB rises, still falls before the first sample at code 16.

The longer calibration adds 38 us to each trim and receive transient, while
the sequencer and the analog blocks are quiet. Run side by side with the bench
of commit 89c9db2 on the same machine, a trim die took 79.2 against 79.5
CPU-seconds at tt and 63.4 against 60.5 at ss, 85 C. The receive bench at tt
took 801 s of analysis at each of -55 and -50 dBm (1609 CPU-seconds in all)
and gave bits_correct 6 at both, with READY at 198.0 us and rx_current_ua
8.3086.

Final checks of 63 samples
~~~~~~~~~~~~~~~~~~~~~~~~~~

The final checks now take 63 samples each, from 4 to 66 us after each one-code
step, so their decisions follow the comparator's state near 35 us. The band of
trips that the sweep reads one code high widens accordingly. In the logic
bench's model a trip 0.02 LSB below a code decides about 20 us after the step,
so the 33 dies with such a trip, and the die 0.02 LSB above code 0, are judged
against the settled comparator. The 32 of them on which the sweep reads another
code are printed as listed misses, which do not fail the bench. A
calibration takes 194 to 195 cycles. The receive bench starts its pattern at
307 us, 12 us after READY as before. The trim bench starts from the operating
point with the supply up and requests calibration at 10 us, which more than
pays for the longer check.
