Calibration sequencer operation
-------------------------------

The sequencer (module sar_sequencer) finds the DAC code at which the comparator
trips and holds the threshold code a set margin above it. It runs from CLK
(1 MHz nominal) and is reset by RST_N at any step.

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
which CAL rises. Every calibration has the same length.

+---------------------------------------------+-----------+
| Event                                       | Edge      |
+=============================================+===========+
| CAL rises, READY falls, DAC = 16            | 0         |
+---------------------------------------------+-----------+
| first SAR decision                          | 20        |
+---------------------------------------------+-----------+
| further decisions, one every 4 cycles       | 24 to 36  |
+---------------------------------------------+-----------+
| final check, DAC = r - 1                    | 36        |
+---------------------------------------------+-----------+
| final check, DAC = r                        | 40        |
+---------------------------------------------+-----------+
| COMP taken at r, DAC = r + 1                | 44        |
+---------------------------------------------+-----------+
| COMP taken at r + 1                         | 48        |
+---------------------------------------------+-----------+
| CAL falls, threshold code on DAC            | 49        |
+---------------------------------------------+-----------+
| READY rises unless the flag is set          | 57        |
+---------------------------------------------+-----------+

A calibration takes 60 to 61 cycles from the rise of the request pin to READY,
about 61 us at 1 MHz. The code under test is on DAC for the whole of each step,
and the 16-cycle wait already carries the first trial code 16.

In the SAR steps COMP is sampled on the falling clock edge half a cycle before
each decision edge, and the decision register takes that sample on the rising
edge. This gives the TIAs 3.5 cycles (7 time constants) to settle after each
code change, and gives a metastable sample half a cycle to resolve. A full
two-flop synchroniser would have cost one cycle of settling in every step or
one cycle more per step. The final check samples COMP on the rising edge that
ends its step, 4 cycles after the code changed, and uses the sample one cycle
later.

Result
~~~~~~

The raw result r is the largest code at which COMP is high. The five SAR steps
give a first value of r, and a final check decides it again. The check holds
r - 1, r and r + 1 for 4 cycles each and takes COMP at r and at r + 1, so each
of these decisions follows a one-code step from below as in a slow DAC sweep.
A decision taken after a large step can still carry the comparator's previous
decision (see the note on SAR decisions that depend on the previous code).

+------------+----------------+----------------+
| COMP at r  | COMP at r + 1  | Raw result     |
+============+================+================+
| high       | low            | r              |
+------------+----------------+----------------+
| high       | high           | r + 1          |
+------------+----------------+----------------+
| low        | either         | r - 1          |
+------------+----------------+----------------+

At the ends of the range the check repeats a code. When the SAR gives 0, code 0
is held for 8 cycles and COMP low there means that code 0 already trips. When
the SAR gives 31, code 31 is held for 8 cycles and the decision at r + 1 is not
used.

The threshold code is r + 1 + MARGIN, formed in 6 bits. The range flag is set
when COMP is already low at code 0, when r is 31, or when the threshold code
exceeds 31. Note that r = 31 always gives a sum above 31, so the second
condition never acts alone.

The sequencer keeps the last threshold code that was in range in its own
register. While CAL is high, DAC shows the trial codes. When CAL falls, DAC
shows the new threshold code, or after a flagged calibration the previous code
from that register (0 after reset), and READY stays low. RST_N clears the code,
CAL, READY and SO at once.

A calibration started by TEST sends a frame on SO during the 8 cycles between
the fall of CAL and the rise of READY. Each bit is driven from a rising edge
for one cycle and is best sampled on the falling edge. The trip code is the
smallest code at which COMP is low, that is r + 1, or 0 when code 0 already
trips.

+-----+---------------------+
| Bit | Content             |
+=====+=====================+
| 1   | start bit, always 1 |
+-----+---------------------+
| 2   | range flag          |
+-----+---------------------+
| 3-8 | trip code, MSB first|
+-----+---------------------+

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
| trim_cosim din[14:0]    | CLK RST_N WAKE_CAL TEST MARGIN[2:0] COMP FORCE  |
|                         | FORCE_CAL FORCE_CODE[4:0]                       |
+-------------------------+-------------------------------------------------+
| dout[7:0] of both       | CAL DAC[4:0] READY SO                           |
+-------------------------+-------------------------------------------------+

trim_cosim belongs to the trim bench only. With FORCE high, CAL and DAC follow
FORCE_CAL and FORCE_CODE while the sequencer keeps running. Each d_cosim
instance in one deck needs its own irreversible value on its model line.

Verification
~~~~~~~~~~~~

+---------------------------------+---------+--------------------------------+
| Check                           | Result  | Run                            |
+=================================+=========+================================+
| self-checking bench, Icarus and | 0       | `make logic`                   |
| Verilator (failures)            |         |                                |
+---------------------------------+---------+--------------------------------+
| unknown outputs after reset,    | 0       | `make logic`                   |
| Icarus                          |         |                                |
+---------------------------------+---------+--------------------------------+
| generic cells after synthesis   | 298     | `make rtl`                     |
+---------------------------------+---------+--------------------------------+
| d_cosim smoke, threshold code   | 18      | `make cosim-smoke`             |
| at a trip level of 16.3 LSB     |         |                                |
+---------------------------------+---------+--------------------------------+

The figures are from commit 8032fc7. The self-checking bench models the TIA as
a first-order lag of 0.5 us and the comparator as a no-input level in LSB plus
0.25 LSB while CAL is high. It covers a no-input level of 16.3 LSB with MARGIN
1 (threshold code 18), levels at both ends of the range with MARGIN 0 and 7,
every code with every margin, trip levels 0.05 LSB either side of each code,
each request pin raised in every state, RST_N during the SAR and during the SO
frame, held requests, a request while the clock is gated, and the SO frame of
every test-mode calibration.

For 68 further dies the comparator model has memory. Its output is the sign of
a state that moves at 2.5 per us and LSB of overdrive and stops at -1 and 1, so
a decision at 0.1 LSB against the previous one takes 4 us. The trip with CAL
high lies 0.02 LSB either side of every code boundary from 0 to 32, and 0.17
LSB below codes 16 and 17. After each calibration (in test mode) the bench
sweeps the model alone from code 0 with CAL high, 4 us a code, and reads COMP
0.1 us before each code change, as the trim bench does. The threshold code,
flag and SO frame must follow from the first low code of that sweep. Run in
Icarus on other versions of the sequencer, the bench of commit 8032fc7 fails
32 of these dies with the sequencer of commit 0fdddcf, 14 with a final check
that has no step at r - 1, and the two dies whose trip lies 0.17 LSB below a
code with a final check that takes COMP 3.5 cycles into its steps.
