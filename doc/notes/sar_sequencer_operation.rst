Calibration sequencer operation
-------------------------------

The sequencer (module sar_sequencer) finds the DAC code at which the comparator
trips and holds the threshold code a set margin above it. Every decision is a
majority of comparator samples taken one a cycle. It runs from CLK (1 MHz
nominal) and is reset by RST_N at any step.

+----------+-----------+--------------------------------------------------------+
| Port     | Direction | Function                                               |
+==========+===========+========================================================+
| CLK      | in        | clock                                                  |
+----------+-----------+--------------------------------------------------------+
| RST_N    | in        | asynchronous reset, active low                         |
+----------+-----------+--------------------------------------------------------+
| WAKE_CAL | in        | calibration request, rising edge                       |
+----------+-----------+--------------------------------------------------------+
| TEST     | in        | calibration request with the result on SO, rising edge |
+----------+-----------+--------------------------------------------------------+
| MARGIN   | in [2:0]  | static margin in LSB                                   |
+----------+-----------+--------------------------------------------------------+
| COMP     | in        | high while YR is below YS                              |
+----------+-----------+--------------------------------------------------------+
| CAL      | out       | gate held at bias, calibration offset on               |
+----------+-----------+--------------------------------------------------------+
| DAC      | out [4:0] | trim code                                              |
+----------+-----------+--------------------------------------------------------+
| READY    | out       | threshold code in range and applied                    |
+----------+-----------+--------------------------------------------------------+
| SO       | out       | result frame in test mode, low otherwise               |
+----------+-----------+--------------------------------------------------------+

+---------------+---------+----------------------------------------------------+
| Parameter     | Default | Function                                           |
+===============+=========+====================================================+
| SAR_SAMPLES   | 3       | comparator samples in each SAR decision, odd       |
+---------------+---------+----------------------------------------------------+
| FINAL_SAMPLES | 63      | comparator samples in each final check, odd        |
+---------------+---------+----------------------------------------------------+

Elaboration stops with an error when either parameter is even or below 1.

Sequence
~~~~~~~~

Each request pin passes through two flops on the free-running clock, and a third
flop detects its rising edge. A request is therefore seen three to four cycles
after the pin rises. A rising edge that arrives during a calibration is kept and
starts one more calibration once the running one is complete. A pin that stays
high starts nothing further. The synchronisers reset to high, so a pin that is
high when RST_N is released must go low and rise again before it starts a
calibration. When both pins rise together, the calibration runs in test mode.

The table gives the sequence in rising clock edges, counted from the edge at
which CAL rises, for the default parameters. Every calibration has the same
length.

+--------------------------------------------------+-----------+
| Event                                            | Edge      |
+==================================================+===========+
| CAL rises, READY falls, DAC = 16                 | 0         |
+--------------------------------------------------+-----------+
| samples of the first SAR decision, falling edges | 19.5 to   |
|                                                  | 21.5      |
+--------------------------------------------------+-----------+
| first SAR decision                               | 22        |
+--------------------------------------------------+-----------+
| further decisions, one every 6 cycles            | 28 to 46  |
+--------------------------------------------------+-----------+
| final check, DAC = r - 1                         | 46        |
+--------------------------------------------------+-----------+
| final check, DAC = r                             | 50        |
+--------------------------------------------------+-----------+
| samples at r, rising edges                       | 54 to 116 |
+--------------------------------------------------+-----------+
| DAC = r + 1                                      | 116       |
+--------------------------------------------------+-----------+
| decision at r                                    | 117       |
+--------------------------------------------------+-----------+
| samples at r + 1, rising edges                   | 120 to    |
|                                                  | 182       |
+--------------------------------------------------+-----------+
| decision at r + 1, CAL falls, threshold code on  | 183       |
| DAC, first bit of the SO frame                   |           |
+--------------------------------------------------+-----------+
| READY rises unless the flag is set               | 191       |
+--------------------------------------------------+-----------+

With S = SAR_SAMPLES and F = FINAL_SAMPLES, a SAR step lasts S + 3 cycles,
the final check 2F + 11 cycles, and CAL falls on edge 42 + 5S + 2F. A
calibration takes 194 to 195 cycles from the rise of the request pin to READY,
about 195 us at 1 MHz. The code under test is on DAC for the whole of each step,
and the 16-cycle wait already carries the first trial code 16.

Majority decisions
~~~~~~~~~~~~~~~~~~

Each decision counts the samples at which COMP is high (YR below YS) and takes
YR below YS when at least (N + 1) / 2 of its N samples say so. The count is
held in one register, votes (6 bits with the default parameters), which every
decision clears. The samples are 1 us apart at 1 MHz, longer than the
receiver's correlation time of about 0.3 to 0.5 us, so the noise of one sample
is nearly independent of the next. The detectors' flicker below about 20 kHz is
common to all samples of a calibration, and no majority removes it.

A majority of N independent samples errs about as often as one sample with
sqrt(pi / 2N) of its noise. The final checks take 63 samples, so the white part
of the decision noise (the band's noise less the part below 20 kHz, from the
model bench's .noise runs) is 0.1 LSB or less at three sigma at every corner.
The worst corner is ff, 85 C, where the white part is 0.21 LSB rms and needs 61
samples. The SAR steps keep 3 samples, because the final checks decide r and
r + 1 again.

In a SAR step COMP is sampled on the falling clock edges from 3.5 cycles after
the code changed, and each sample is counted on the next rising edge, which
gives a metastable sample half a cycle to resolve. The decision is taken on the
rising edge after the last sample, with that sample added. The first sample
leaves the TIAs 3.5 cycles (7 time constants) to settle after each code change.
A full two-flop synchroniser would have cost one cycle of settling in every
step or one cycle more per step.

The final check samples COMP on the rising edges from 4 cycles after the code
changed, and counts each sample one cycle later. The last sample at r is taken
on the edge that applies r + 1, so the decision at r comes on the next edge. The
decision at r + 1 is taken on the edge after its last sample, the same edge on
which CAL falls.

Result
~~~~~~

The raw result r is the largest code at which YR is below YS. The five SAR
steps give a first value of r, and a final check decides it again. The check
holds r - 1 for 4 cycles, r for F + 3 cycles and r + 1 until CAL falls, and
decides at r and at r + 1, so each of these decisions follows a one-code step
from below as in a slow DAC sweep. A decision taken after a large step can
still carry the comparator's previous decision (see the note on SAR decisions
that depend on the previous code).

+-----------------+---------------------+----------------+
| Decision at r   | Decision at r + 1   | Raw result     |
+=================+=====================+================+
| high            | low                 | r              |
+-----------------+---------------------+----------------+
| high            | high                | r + 1          |
+-----------------+---------------------+----------------+
| low             | either              | r - 1          |
+-----------------+---------------------+----------------+

At the ends of the range the check repeats a code. When the SAR gives 0, code 0
is held from the end of the SAR to the decision at r, and a low decision there
means that code 0 already trips. When the SAR gives 31, code 31 is held to the
end of the check and the decision at r + 1 is not used.

The threshold code is r + MARGIN, formed in 6 bits. The calibration offset
holds one LSB of current besides its guard, so the trip code r + 1 already
stands one LSB above the no-input level and is the threshold at MARGIN 1. The
range flag is set when the decision is already low at code 0, when r is 31, or
when the threshold code exceeds 31.

The sequencer keeps the last threshold code that was in range in its own
register. While CAL is high, DAC shows the trial codes. When CAL falls, DAC
shows the new threshold code, or after a flagged calibration the previous code
from that register (0 after reset), and READY stays low. RST_N clears the code,
CAL, READY and SO at once.

A calibration started by TEST sends a frame on SO during the 8 cycles between
the fall of CAL and the rise of READY. Each bit is driven from a rising edge
for one cycle and is best sampled on the falling edge. The trip code is the
smallest code at which the decision is low, that is r + 1, or 0 when code 0
already trips. SO is low at every other time, and stays low through a
calibration started by WAKE_CAL.

+-----+---------------------+
| Bit | Content             |
+=====+=====================+
| 1   | start bit, always 1 |
+-----+---------------------+
| 2   | range flag          |
+-----+---------------------+
| 3-8 | trip code, MSB first|
+-----+---------------------+

RST_N low during the frame clears SO, CAL, DAC and READY at once and returns
the sequencer to idle, and no calibration follows until a new request. A
request pin that rises during the frame does not disturb it. The request is
seen on the third rising edge after the pin rises and starts the next
calibration on the following edge once the sequencer is idle. A request seen
by the edge on which READY rises therefore raises CAL one cycle after READY,
so READY is high for one cycle, and a later one raises CAL three to four
cycles after the pin. The frame of the next calibration is sent only when that
calibration was started by TEST.

Clock gating
~~~~~~~~~~~~

Only the request synchronisers, the edge detectors and the pending request run
on the free-running clock. The rest runs on a clock gated by module clock_gate,
a latch and an AND gate in the structure of sky130_fd_sc_hd__dlclkp. The gate
closes in the cycle after READY and the SO frame are complete, and opens one
cycle after a request is seen.

Co-simulation models
~~~~~~~~~~~~~~~~~~~~

`make cosim` builds build/cosim/sar_cosim.so and build/cosim/trim_cosim.so for
d_cosim. Each model has one input vector and one output vector, and d_cosim
lists a vector from its top bit down, so the first pin of an instance is the
top bit.

+-------------------------+-------------------------------------------------+
| Vector                  | Bits, first pin first                           |
+=========================+=================================================+
| sar_cosim din[7:0]      | CLK RST_N WAKE_CAL TEST MARGIN[2:0] COMP        |
+-------------------------+-------------------------------------------------+
| trim_cosim din[15:0]    | CLK RST_N WAKE_CAL TEST MARGIN[2:0] COMP FORCE  |
|                         | FORCE_WINDOW FORCE_CAL FORCE_CODE[4:0]          |
+-------------------------+-------------------------------------------------+
| dout[7:0] of both       | CAL DAC[4:0] READY SO                           |
+-------------------------+-------------------------------------------------+

trim_cosim belongs to the trim bench only. With FORCE high, CAL and DAC follow
FORCE_CAL and FORCE_CODE while the sequencer keeps running. With FORCE_WINDOW
high as well, FORCE_CODE counts from the lowest code of a 10-code window that
starts six codes below the trip code r + 1, clamped to the DAC range. Each
d_cosim instance in one deck needs its own irreversible value on its model
line.

Verification
~~~~~~~~~~~~

+---------------------------------+---------+--------------------------------+
| Check                           | Result  | Run                            |
+=================================+=========+================================+
| self-checking bench, Icarus and | 0 of    | `make logic`                   |
| Verilator (failures)            | 16579   |                                |
+---------------------------------+---------+--------------------------------+
| unknown outputs after reset,    | 0       | `make logic`                   |
| Icarus                          |         |                                |
+---------------------------------+---------+--------------------------------+
| generic cells after synthesis   | 410     | `make rtl`                     |
+---------------------------------+---------+--------------------------------+
| d_cosim smoke, threshold code   | 17      | `make cosim-smoke`             |
| at a trip level of 16.3 LSB     |         |                                |
+---------------------------------+---------+--------------------------------+

The figures were taken by those targets on the sequencer whose threshold code
is r + MARGIN. The self-checking bench models the TIA as a first-order lag
of 0.5 us and the comparator as a no-input level in LSB plus 1.25 LSB while CAL
is high. It covers a no-input level of 16.3 LSB with MARGIN 1 (threshold code
18), levels at both ends of the range with MARGIN 0 and 7, every code with
every margin, trip levels 0.05 LSB either side of each code, each request pin
raised in every state, RST_N during the SAR, held requests, a request while the
clock is gated, the length of every calibration, and the SO frame of every
calibration (SO low with CAL high and through a WAKE_CAL calibration).

The comparator model gives one sample a cycle. Cycle n of a calibration runs
from a quarter cycle before the n-th rising edge after CAL rises to a quarter
cycle before the next one, so it holds one falling edge, where a SAR step
samples, and one rising edge, where the final check samples, and the bench can
invert the comparator in any set of cycles. Eight patterns leave a majority of
a decision's samples intact: the first, the middle or the last sample, the
first or the last (N - 1) / 2 samples, every other sample, and (N - 1) / 2
samples together with the cycle before the first sample or the cycle after the
last. Each is applied to each SAR decision alone, to each final check alone,
and to all seven decisions at once, at levels of -0.6, 0.3, 16.3, 21.3, 30.8
and 31.3 LSB, and the result must be that of the undisturbed comparator. Two
patterns turn a majority, the first and the last (N + 1) / 2 samples. They are
applied to the MSB decision at 21.3 LSB, to the second SAR decision at 16.3
LSB and to each final check at 16.3 LSB, which the final check cannot mend, and
the result must follow the sequence with that one decision inverted.

For the SO frame, a request pin is raised at each bit of a test-mode frame
(both pins). The frame must arrive whole, CAL must rise as given under Result,
and the next calibration must run in the mode of the pin. RST_N is pulled low
at each bit of a frame, and SO, READY and DAC must be low at once and stay low,
with no calibration until the next request.

For 68 further dies the comparator model has memory. Its output is the sign of
a state that moves at 2.5 per us and LSB of overdrive and stops at -1 and 1, so
a decision at 0.1 LSB against the previous one takes 4 us. The trip with CAL
high lies 0.02 LSB either side of every code boundary from 0 to 32, and 0.17
LSB below codes 16 and 17. After each calibration (in test mode) the bench
sweeps the model alone from code 0 with CAL high, 4 us a code, and reads COMP
0.1 us before each code change, as the trim bench does. The threshold code,
flag and SO frame must follow from the first low code of that sweep. Six more
dies trip 0.05, 0.08 and 0.12 LSB below codes 16 and 17, where the model
decides 4.9 to 10 us after a one-code step, after the sweep's reading and
before the middle sample of a final check. These are judged against the
settled comparator, since the sweep reads them one code high (see the note on
SAR decisions that depend on the previous code).

Run in Icarus on altered copies of the sequencer, the bench fails 287 checks
when each SAR decision takes its last sample alone, 166 when the check at r
drops its first sample, and 70 when the check at r + 1 counts one sample taken
before its settling. The bench of commit 8032fc7 failed 32 of the memory dies
with the sequencer of commit 0fdddcf, 14 with a final check that has no step
at r - 1, and the two dies whose trip lies 0.17 LSB below a code with a final
check that takes COMP 3.5 cycles into its steps.
