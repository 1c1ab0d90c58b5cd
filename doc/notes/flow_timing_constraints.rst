Sequencer timing through the OpenROAD flow
------------------------------------------

The sequencer is placed and routed on sky130hd from rtl/sar_sequencer.sv with
a flow copy of clock_gate that instantiates sky130_fd_sc_hd__dlclkp_1. The
cell has the same function as the latch and AND gate of rtl/clock_gate.sv
(enable latched while CLK is low), and OpenSTA checks its GATE pin as a clock
gating check. Timing is judged with the Liberty corners below, a 5% derate on
early and late paths, and parasitics extracted from the routed layout.

+--------+----------------------------------+
| Corner | Liberty                          |
+========+==================================+
| slow   | sky130_fd_sc_hd__ss_100C_1v60    |
+--------+----------------------------------+
| fast   | sky130_fd_sc_hd__ff_n40C_1v95    |
+--------+----------------------------------+

CLK has a period of 1000 ns and an uncertainty of 0.2 ns. RST_N, WAKE_CAL,
TEST, COMP and MARGIN change without regard to CLK, so their paths are bounded
by set_max_delay of 50 ns from the pin and have no hold check. The outputs
drive the DAC switches, the calibration switch and the tester pin, which have
no clock, so they have the same bound. Note that OpenSTA's check_setup lists
the first stages of the two request synchronisers and the two COMP samples as
unconstrained endpoints, because their only check is the path delay bound.

The setup figure is set by the 50 ns bound (MARGIN to the DAC register at the
slow corner), since every register-to-register path has close to half a period
or more. Hold is set by the fast corner, where the flow repairs to a margin of
0.1 ns.

+------------------+-----------+
| Figure           | Result    |
+==================+===========+
| route_violations | 0         |
+------------------+-----------+
| setup_slack_ns   | 44.3262   |
+------------------+-----------+
| hold_slack_ns    | 0.1010    |
+------------------+-----------+
| idle_current_ua  | 0.5231    |
+------------------+-----------+

The figures come from ``NUM_CORES=2 python3 benches/flow.py`` on the sequencer
with majority decisions, whose parent is commit 89c9db2, and the run took 185
CPU-seconds. The design has 363 cells after synthesis and 548 after routing,
of which 140 are tap cells, 16 clock buffers and 39 timing repair buffers, and
55 are flops. The idle current is described in the note on the sequencer's
idle current.
