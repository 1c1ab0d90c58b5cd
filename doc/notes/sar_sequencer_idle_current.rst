Sequencer idle current
----------------------

The sequencer runs in d_cosim in the receiver's benches and draws nothing
there, so its current is taken from the routed layout. The flow's own power
report uses default switching activities at the slow and fast libraries and
does not describe the sequencer at rest. ``flow/idle_power.tcl`` reads the
routed database and its extracted parasitics with the typical library
(sky130_fd_sc_hd__tt_025C_1v80), runs CLK at 1 MHz through the built clock
tree, holds every other input still with RST_N high, and gives the clock gate's
output no switching. ``benches/flow.py`` runs it after the flow and prints the
total power over 1.8 V as idle_current_ua.

+-----------------------------------+-----------------+-----------------+
| Part                              | Kit tree        | Small buffers   |
+===================================+=================+=================+
| free-running clock tree           | 1.87 uW         | 0.59 uW         |
+-----------------------------------+-----------------+-----------------+
| eight flops on the free-running   | 0.32 uW         | 0.32 uW         |
| clock                             |                 |                 |
+-----------------------------------+-----------------+-----------------+
| clock gate cell and leakage       | 0.03 uW         | 0.03 uW         |
+-----------------------------------+-----------------+-----------------+
| total                             | 2.22 uW         | 0.94 uW         |
+-----------------------------------+-----------------+-----------------+
| idle current at 1.8 V             | 1.233 uA        | 0.523 uA        |
+-----------------------------------+-----------------+-----------------+

On the first run the clock tree builder used clkbuf_16 for every buffer. Nine
of them switch while the sequencer is idle: the root, the branch to the request
synchronisers and the pending request, and three delay buffers that balance
that branch against the gated one. They took four fifths of the idle power.
The flow now limits the tree to clkbuf_1, clkbuf_2 and clkbuf_4
(CTS_BUF_LIST in flow/config.mk). The tree keeps its shape and its delay
buffers, route violations stay at 0, the worst setup slack moves from 44.2546 to
44.3262 ns and the worst hold slack from 0.0999 to 0.1010 ns. A tree of
clkbuf_1 and clkbuf_2 alone gave 0.476 uA, but its hold slack of 0.0949 ns
fell short of the flow's repair margin of 0.1 ns.

Leakage is 2 nW of the total. The eight flops that must run to see a request
now take a third of the idle power, and a smaller idle current needs fewer of
them or a tree without delay buffers on the free-running branch.
