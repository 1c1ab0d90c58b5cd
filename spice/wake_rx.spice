* wake_rx analog top level
* The leaf subcircuits come from the netlisted schematics (make netlists).
* CAL_D and D4_D..D0_D are the sequencer's outputs; kit buffers drive the analog.

.subckt wake_rx VDD VSS RFIN IBIAS CAL_D D4_D D3_D D2_D D1_D D0_D DOUT

* bias and gate
xbias IBIAS VB VBN VBP VDD VSS bias_gen
xgate RFIN VB VBP SCAL_GATE VDD VSS RB_GATE gate_bias

* detector, replica and tia input devices
xcore RFIN VB XS XR YS YR VSS det_core

* transimpedance stages
xtias XS YS VBP VDD VSS tia
xtiar XR YR VBP VDD VSS tia

* trim dac
xdac XS XR D4 D3 D2 D1 D0 CAL VBN VBP VDD VSS DAC_GATE trim_dac

* comparator
xcomp YS YR DOUT VBN VDD VSS comparator

* strong-signal limiter, which closes scal in a strong mark and clamps the tia inputs
xlim XS XR YS YR CAL SCAL_GATE VBP VDD VSS limiter

* sequencer output buffers
xbufcal CAL_D VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_2
xbufd4 D4_D VSS VSS VDD VDD D4 sky130_fd_sc_hd__buf_1
xbufd3 D3_D VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_1
xbufd2 D2_D VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_1
xbufd1 D1_D VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_1
xbufd0 D0_D VSS VSS VDD VDD D0 sky130_fd_sc_hd__buf_1

* wire loads of the nets outside the drawn core
* A sketch of the macro, about 250 by 200 um, puts the core at the RF edge with gate_bias and bias_gen
* beside it, a TIA above and below it, the DAC and the comparator past the TIAs, and the sequencer at
* the far edge. Each load is the run's length in that sketch times 0.1 fF/um, the kit's 0.08 fF/um for
* 0.14 um of metal2 (17.5 aF/um2 and 37.8 aF/um a side) rounded up for its neighbours. Runs in um:
* XS and XR 120 (core to TIA and DAC), YS and YR 120 (core to TIA load and comparator), VB 120,
* VBN 200, VBP 300, the DAC gate 80, Rb's gate 20, Scal's gate 40 (the limiter beside gate_bias),
* IBIAS 100, CAL 300, D4 to D0 100, DOUT 100.
cwxs XS VSS 12f
cwxr XR VSS 12f
cwys YS VSS 12f
cwyr YR VSS 12f
cwvb VB VSS 12f
cwvbn VBN VSS 20f
cwvbp VBP VSS 30f
cwdacg DAC_GATE VSS 8f
cwrbg RB_GATE VSS 2f
cwscal SCAL_GATE VSS 4f
cwibias IBIAS VSS 10f
cwcal CAL VSS 30f
cwd4 D4 VSS 10f
cwd3 D3 VSS 10f
cwd2 D2 VSS 10f
cwd1 D1 VSS 10f
cwd0 D0 VSS 10f
cwdout DOUT VSS 10f

.ends wake_rx
