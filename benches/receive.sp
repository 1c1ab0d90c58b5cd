* receive: whole receiver, self-calibration, then a 6-bit ook pattern
.include ../spice/wake_rx.spice
.include board.spice

.param prf_dbm=-55
.param vdd=1.8
.param emf={sqrt(8*25*1e-3*pwr(10,prf_dbm/10))}
.param tbit=4u
.param tdata=307u
.param tdelay=1.5u
.param tedge=20n

* supply ramp and reference
vdd vdd 0 pwl(0 0 2u {vdd})
iref vdd ibias 1u

* carrier envelope 011000, one bit every tbit from tdata
* the carrier steps set this bench's time, so two marks hold every transition and the longest run
venv env 0 pwl(0 0 {tdata+tbit} 0 {tdata+tbit+tedge} 1 {tdata+3*tbit} 1 {tdata+3*tbit+tedge} 0)
bemf ant 0 v={emf}*v(env)*sin(2*pi*2.45g*time)
xboard ant rfin board

* control pins, 1 mhz clock
vclk clk 0 pulse(0 {vdd} 3u 5n 5n 495n 1u)
vrst rst_n 0 pwl(0 0 4u 0 {4u+5n} {vdd})
vwake wake_cal 0 pwl(0 0 100u 0 {100u+5n} {vdd})
vtest test 0 0
vm2 margin2 0 0
vm1 margin1 0 0
vm0 margin0 0 {vdd}

* sequencer through d_cosim
* the sequencer sees dout switch at half the supply, as a cmos input would
.model tolog adc_bridge(in_low={0.49*vdd} in_high={0.51*vdd} rise_delay=1n fall_delay=1n)
.model toana dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)
.model sequencer d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"
ain [clk rst_n wake_cal test margin2 margin1 margin0 dout] [dclk drst dwake dtest dm2 dm1 dm0 dcomp] tolog
aseq [dclk drst dwake dtest dm2 dm1 dm0 dcomp] [dcal dd4 dd3 dd2 dd1 dd0 dready dso] sequencer
aout [dcal dd4 dd3 dd2 dd1 dd0 dready dso] [cal_d d4_d d3_d d2_d d1_d d0_d ready so] toana

* receiver macro
xrx vdd 0 rfin ibias cal_d d4_d d3_d d2_d d1_d d0_d dout wake_rx

* loads
cdout dout 0 20f
cready ready 0 10f
cso so 0 10f

* detector copies at vb and 1 mv above it, for the detector's gm
vcopy copyd 0 0.5
xcopy copyd xrx.vb 0 0 sky130_fd_pr__nfet_01v8 W=15.5 L=0.775 nf=1 ad=4.495 as=4.495 pd=31.58 ps=31.58
vcopyup copyupd 0 0.5
bcopyup copyupg 0 v=v(xrx.vb)+1m
xcopyup copyupd copyupg 0 0 sky130_fd_pr__nfet_01v8 W=15.5 L=0.775 nf=1 ad=4.495 as=4.495 pd=31.58 ps=31.58

* a dac unit copy on the dac's gate, for the lsb current
vunit unitd 0 0.45
xunit unitd xrx.dac_gate 0 0 sky130_fd_pr__nfet_01v8 W=2.2 L=4 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98

* figures
.meas tran tready when v(ready)={vdd/2} rise=1
.meas tran ivdd avg i(vdd) from={tdata-8u} to={tdata}
.meas tran rx_current_ua param='-ivdd*1e6'
.meas tran vbit0 find v(dout) at={tdata+0.5*tbit+tdelay}
.meas tran vbit1 find v(dout) at={tdata+1.5*tbit+tdelay}
.meas tran vbit2 find v(dout) at={tdata+2.5*tbit+tdelay}
.meas tran vbit3 find v(dout) at={tdata+3.5*tbit+tdelay}
.meas tran vbit4 find v(dout) at={tdata+4.5*tbit+tdelay}
.meas tran vbit5 find v(dout) at={tdata+5.5*tbit+tdelay}
.meas tran bits_correct param='(vbit0<vdd/2)+(vbit1>vdd/2)+(vbit2>vdd/2)+(vbit3<vdd/2)+(vbit4<vdd/2)+(vbit5<vdd/2)'
* detector gate against vb at each decision, which shows what a mark leaves in the spaces after it
.meas tran gate_bit0_uv avg par('(v(rfin)-v(xrx.vb))*1e6') from={tdata+0.5*tbit+tdelay-0.25u} to={tdata+0.5*tbit+tdelay+0.25u}
.meas tran gate_bit1_uv avg par('(v(rfin)-v(xrx.vb))*1e6') from={tdata+1.5*tbit+tdelay-0.25u} to={tdata+1.5*tbit+tdelay+0.25u}
.meas tran gate_bit2_uv avg par('(v(rfin)-v(xrx.vb))*1e6') from={tdata+2.5*tbit+tdelay-0.25u} to={tdata+2.5*tbit+tdelay+0.25u}
.meas tran gate_bit3_uv avg par('(v(rfin)-v(xrx.vb))*1e6') from={tdata+3.5*tbit+tdelay-0.25u} to={tdata+3.5*tbit+tdelay+0.25u}
.meas tran gate_bit4_uv avg par('(v(rfin)-v(xrx.vb))*1e6') from={tdata+4.5*tbit+tdelay-0.25u} to={tdata+4.5*tbit+tdelay+0.25u}
.meas tran gate_bit5_uv avg par('(v(rfin)-v(xrx.vb))*1e6') from={tdata+5.5*tbit+tdelay-0.25u} to={tdata+5.5*tbit+tdelay+0.25u}
* detector gate against vb, before the pattern and in the space after its longest run of marks
.meas tran gate_before avg par('v(rfin)-v(xrx.vb)') from={tdata-4u} to={tdata}
.meas tran gate_after_run avg par('v(rfin)-v(xrx.vb)') from={tdata+3.5*tbit+tdelay-0.25u} to={tdata+3.5*tbit+tdelay+0.25u}
.meas tran gate_shift_uv param='(gate_after_run-gate_before)*1e6'
.meas tran gm_detector avg par('(i(vcopy)-i(vcopyup))/1m') from={tdata-4u} to={tdata}
.meas tran lsb_current avg par('-i(vunit)') from={tdata-4u} to={tdata}
.meas tran gate_shift_lsb param='(gate_after_run-gate_before)*gm_detector/lsb_current'

* only what the measures read, since every saved vector is written at every carrier step
.save v(ready) i(vdd) v(dout) v(rfin) v(xrx.vb) i(vcopy) i(vcopyup) i(vunit)

.tran 2n 333u 0 20n
.end
