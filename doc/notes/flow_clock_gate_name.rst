Clock gate instance name rejected by synthesis
----------------------------------------------

The first flow run stopped in synthesis with "expected a declaration name" at
the instance of sky130_fd_sc_hd__dlclkp_1 in the flow's clock_gate module. The
instance was named cell, which is a SystemVerilog keyword, and the flow reads
every source with the slang front end. The instance is now named gate_cell.
The next run of benches/flow.py completed and reported the cell in the
synthesis statistics, with no latch or AND gate left in the clock path.
