* trim dac trip code with the receiver held at bias, no mismatch
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/det_core.spice
.include ../build/xschem/tia.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/trim_dac.spice

* supplies and reference
vdd vdd 0 {vdd}
iref vdd ibias 1u
xbias ibias vb vbn vbp vdd 0 bias_gen

* receiver with both gates at bias and calibration asserted
xcore vb vb xs xr ys yr 0 det_core
xtias xs ys vbp vdd 0 tia
xtiar xr yr vbp vdd 0 tia
xcomp ys yr dout vbn vdd 0 comparator
xdac xs xr d4 d3 d2 d1 d0 cal vbn vbp vdd 0 dacg trim_dac
cdout dout 0 5f

* wire loads
cwxs xs 0 12f
cwxr xr 0 12f
cwys ys 0 12f
cwyr yr 0 12f

* code bits decoded from one swept code voltage
vcode code 0 0
bd4 d4 0 v={vdd}*(floor(v(code)/16+1e-3) - 2*floor(v(code)/32+1e-3))
bd3 d3 0 v={vdd}*(floor(v(code)/8+1e-3) - 2*floor(v(code)/16+1e-3))
bd2 d2 0 v={vdd}*(floor(v(code)/4+1e-3) - 2*floor(v(code)/8+1e-3))
bd1 d1 0 v={vdd}*(floor(v(code)/2+1e-3) - 2*floor(v(code)/4+1e-3))
bd0 d0 0 v={vdd}*(floor(v(code)+1e-3) - 2*floor(v(code)/2+1e-3))
vcal cal 0 {vdd}

.control
set num_threads=1
save ys yr dout xs xr
dc vcode 0 31 1

* fractional code at which yr crosses ys
let difference = v(yr) - v(ys)
meas dc trip when difference=0
let step = (difference[31] - difference[0])/31
let step_mv = step*1e3
let zero_mv = difference[0]*1e3
meas dc out_trip when v(dout)=0.9
meas dc ys_at_trip find v(ys) at=$&trip
echo trip_code = $&trip
echo ys_at_trip_v = $&ys_at_trip
echo out_trip_code = $&out_trip
echo step_mv_per_code = $&step_mv
echo yr_minus_ys_code0_mv = $&zero_mv
.endc
.end
