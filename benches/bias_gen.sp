* bias_gen operating point, unit copies and start-up
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/bias_gen.spice
.param vdd=1.8
.temp 27

* supplies and reference
* the reference pulls its own supply so that the bias branches read alone on vdd
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
bref refsup ibias i=1u*(1-exp(-max(v(refsup,ibias),0)/0.05))
xbias ibias vb vbn vbp vdd 0 bias_gen

* consumer loads, estimated
cvbp vbp vdd 3p
cvbn vbn 0 2p

* unit copies at typical drain voltages, on their own supply
vunitsup unitsup 0 {vdd}
vdp dp 0 0.5
xpunit dp vbp unitsup unitsup sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdn dn 0 0.5
xnunit dn vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp load step, 100 na for 20 us
istep vdd vbp pwl(0 0 50u 0 50.1u 100n 70u 100n 70.1u 0)

* second copy on a 10 us supply ramp
vramp vddr 0 pwl(0 0 10u {vdd})
bref2 vddr ibiasr i=1u*(1-exp(-max(v(vddr,ibiasr),0)/0.05))
xbias2 ibiasr vbr vbnr vbpr vddr 0 bias_gen
cvbpr vbpr vddr 3p
cvbnr vbnr 0 2p

.control
set num_threads=1
op
print v(vb) v(vbn) v(vbp) v(ibias)
let branches_ua = -i(vdd)*1e6
let vbp_unit_na = i(vdp)*1e9
let vbn_unit_na = -i(vdn)*1e9
print branches_ua vbp_unit_na vbn_unit_na

tran 20n 90u
meas tran vb_final find v(vbr) at=40u
meas tran vbn_final find v(vbnr) at=40u
meas tran vbp_final find v(vbpr) at=40u
meas tran vb_ref find v(vb) at=40u
meas tran vbn_ref find v(vbn) at=40u
meas tran vbp_ref find v(vbp) at=40u
let startup_error_mv = 1e3*max(abs(vb_final-vb_ref), max(abs(vbn_final-vbn_ref), abs(vbp_final-vbp_ref)))
meas tran startup_time_us when v(vbr)=0.99*vb_ref rise=1
let startup_time_us = startup_time_us*1e6
meas tran vbp_before find v(vbp) at=49.9u
meas tran vbp_peak max v(vbp) from=50u to=69u
meas tran vbp_trough min v(vbp) from=51u to=69u
meas tran vbp_settled find v(vbp) at=69.9u
let vbp_step_peak_mv = 1e3*(vbp_peak-vbp_before)
let vbp_step_ring_pct = 100*(vbp_settled-vbp_trough)/(vbp_peak-vbp_settled)
print startup_error_mv startup_time_us vbp_step_peak_mv vbp_step_ring_pct
.endc
.end
