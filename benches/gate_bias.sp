* gate_bias: rb, scal and the capacitance at g, then a -50 dbm mark through the board into the front end
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/gate_bias.spice
.include ../build/xschem/det_core.spice
.include ../build/xschem/tia.spice
.include ../build/xschem/trim_dac.spice
.include board.spice
.param vdd=1.8
.param prf_dbm=-50
.param emf={sqrt(8*25*1e-3*pwr(10,prf_dbm/10))}
.param mark_start=1u
.param mark_end=6u
.temp 27
* the default truncation tolerance damps the tank
.options trtol=1

* supplies and reference
vdd vdd 0 {vdd}
iref vdd ibias 1u
xbias ibias vb vbn vbp vdd 0 bias_gen

* front end at code 16, calibration off, rfin through the board
venv env 0 pwl(0 0 {mark_start} 0 {mark_start+20n} 1 {mark_end} 1 {mark_end+20n} 0)
bemf ant 0 v={emf}*v(env)*sin(2*pi*2.45g*time)
xboard ant g board
xgate g vb vbp 0 vdd 0 rbgm gate_bias
xcore g vb xsm xr ys yr 0 det_core
vms xsm xs 0
xtias xs ys vbp vdd 0 tia
xtiar xr yr vbp vdd 0 tia
xdac xs xr d4 0 0 0 0 0 vbn vbp vdd 0 dacg trim_dac
vd4 d4 0 {vdd}
cwg g 0 3f

* rb and the admittance at g, on a copy
vrb grb vb dc 0 ac 1
xrb grb vb vbp 0 vdd 0 rbgr gate_bias

* scal closed, on a copy
vscal gscal vb dc 0
vcalhigh calhigh 0 {vdd}
xscal gscal vb vbp calhigh vdd 0 rbgs gate_bias

.control
set num_threads=1
dc vrb -1m 1m 1m
let rb_kohm = 2m/(i(vrb)[0]-i(vrb)[2])/1e3
dc vscal -1m 1m 1m
let scal_ohm = 2m/(i(vscal)[0]-i(vscal)[2])
ac lin 1 2.45g 2.45g
let c_g_ff = -imag(i(vrb))/(2*pi*2.45g)*1e15
echo rb_kohm = $&dc1.rb_kohm
echo scal_ohm = $&dc2.scal_ohm
echo c_g_ff = $&c_g_ff

tran 20p 14u 0 25p
let gate = v(g)-v(vb)
let step = v(yr)-v(ys)
meas tran gate_quiet avg gate from=0.5u to=1u
meas tran gate_mark avg gate from=5.5u to=6u
meas tran gate_space avg gate from=9.25u to=9.75u
meas tran step_quiet avg step from=0.5u to=1u
meas tran step_mark avg step from=5.5u to=6u
meas tran step_space avg step from=9.25u to=9.75u
meas tran id_quiet avg i(vms) from=0.5u to=1u
meas tran id_mark avg i(vms) from=5.5u to=6u
meas tran rf_peak_mv pp v(g) from=5.99u to=6u
* g's rise at the end of a 5 us mark, and what is left 3.5 us after it, where the next bit is sampled
let gate_shift_mv = (gate_mark-gate_quiet)*1e3
let gate_left_mv = (gate_space-gate_quiet)*1e3
let step_mv = (step_quiet-step_mark)*1e3
let step_left_pct = 100*(step_quiet-step_space)/(step_quiet-step_mark)
let detector_rise_na = (id_quiet-id_mark)*1e9
let rf_peak_mv = rf_peak_mv*1e3/2
echo gate_shift_mv = $&gate_shift_mv
echo gate_left_mv = $&gate_left_mv
echo step_mv = $&step_mv
echo step_left_pct = $&step_left_pct
echo detector_rise_na = $&detector_rise_na
echo rf_peak_mv = $&rf_peak_mv
.endc
.end
