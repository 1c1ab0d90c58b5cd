* wake_rx analog top level
* The leaf subcircuits come from the netlisted schematics (make netlists).
* CAL_D and D4_D..D0_D are the sequencer's outputs; kit buffers drive the analog.

.subckt wake_rx VDD VSS RFIN IBIAS CAL_D D4_D D3_D D2_D D1_D D0_D DOUT

* bias and gate
xbias IBIAS VB VBN VBP VDD VSS bias_gen
xgate RFIN VB VBP CAL VDD VSS gate_bias

* detector, replica and tia input devices
xcore RFIN VB XS XR YS YR VSS det_core

* transimpedance stages
xtias XS YS VBP VDD VSS tia
xtiar XR YR VBP VDD VSS tia

* trim dac
xdac XS XR D4 D3 D2 D1 D0 CAL VBN VBP VDD VSS trim_dac

* comparator
xcomp YS YR DOUT VBN VDD VSS comparator

* sequencer output buffers
xbufcal CAL_D VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_2
xbufd4 D4_D VSS VSS VDD VDD D4 sky130_fd_sc_hd__buf_1
xbufd3 D3_D VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_1
xbufd2 D2_D VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_1
xbufd1 D1_D VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_1
xbufd0 D0_D VSS VSS VDD VDD D0 sky130_fd_sc_hd__buf_1

.ends wake_rx
