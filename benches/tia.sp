* tia loop gain, both paths, comparator as load
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/det_core.spice
.include ../build/xschem/tia.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/trim_dac.spice

* supplies and reference
vdd vdd 0 {vdd}
iref vdd ibias 1u
xbias ibias vb vbn vbp vdd 0 bias_gen

* receiver front end with the gates held at bias
xcore vb vb xsc xrc ys yr 0 det_core
xtias xst ys vbp vdd 0 tia
xtiar xrt yr vbp vdd 0 tia
xcomp ys yr dout vbn vdd 0 comparator
cdout dout 0 5f

* trim dac, code 0 and calibration off while receiving
xdac xst xrt d4 0 0 0 0 cal vbn vbp vdd 0 dacg trim_dac
vselect select 0 0
bd4 d4 0 v={vdd}*v(select)
bcal cal 0 v={vdd}*v(select)

* fine trim of the replica side, used to hold the comparator at its trip point
itrim xrt 0 0

* wire loads
cwxs xsc 0 12f
cwxr xrc 0 12f
cwys ys 0 12f
cwyr yr 0 12f

* break each loop at the input gate for ac only
* the inductor closes the loop at dc and the capacitor drives the gate side.
* the input gate and detector drain (about 0.15 pf) no longer load the tia side, about 2% of c_d.
ls xst xsc 1g
cs injs xsc 1
vinjs injs 0 dc 0 ac 1
lr xrt xrc 1g
cr injr xrc 1
vinjr injr 0 dc 0 ac 0

.control
set num_threads=1
save xst xsc xrt xrc ys yr

* signal path, receiving
ac dec 40 100 1g
let loop = -v(xst)/v(xsc)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_s when loop_db=0
meas ac phase_s find loop_phase at=ugf_s
let pm_s = 180 + phase_s
meas ac gain_s find loop_db at=1k
echo phase_margin_deg = $&pm_s
echo ugf_s_hz = $&ugf_s
echo loop_gain_1k_s_db = $&gain_s

* replica path, receiving
alter vinjs acmag=0
alter vinjr acmag=1
ac dec 40 100 1g
let loop = -v(xrt)/v(xrc)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_r when loop_db=0
meas ac phase_r find loop_phase at=ugf_r
let pm_r = 180 + phase_r
meas ac gain_r find loop_db at=1k
echo phase_margin_deg = $&pm_r
echo ugf_r_hz = $&ugf_r
echo loop_gain_1k_r_db = $&gain_r

* calibration at mid-scale, comparator output partly saturated
alter vselect dc = 1
alter vinjs acmag=1
alter vinjr acmag=0
ac dec 40 100 1g
let loop = -v(xst)/v(xsc)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_ms when loop_db=0
meas ac phase_ms find loop_phase at=ugf_ms
let pm_ms = 180 + phase_ms
echo phase_margin_mid_code_deg = $&pm_ms
alter vinjs acmag=0
alter vinjr acmag=1
ac dec 40 100 1g
let loop = -v(xrt)/v(xrc)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_mr when loop_db=0
meas ac phase_mr find loop_phase at=ugf_mr
let pm_mr = 180 + phase_mr
echo phase_margin_mid_code_deg = $&pm_mr

* calibration at mid-scale, with the comparator held at its trip point
* yr - ys is linear in the current, so coarse steps place the trip, and each step near it needs gmin stepping
dc itrim -100n 100n 5n
let difference = v(yr) - v(ys)
meas dc trip_current when difference=0
alter itrim dc = $&trip_current

* signal path at the trip point
alter vinjs acmag=1
alter vinjr acmag=0
ac dec 40 100 1g
let loop = -v(xst)/v(xsc)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_ts when loop_db=0
meas ac phase_ts find loop_phase at=ugf_ts
let pm_ts = 180 + phase_ts
echo phase_margin_at_trip_deg = $&pm_ts

* replica path at the trip point
alter vinjs acmag=0
alter vinjr acmag=1
ac dec 40 100 1g
let loop = -v(xrt)/v(xrc)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_tr when loop_db=0
meas ac phase_tr find loop_phase at=ugf_tr
let pm_tr = 180 + phase_tr
echo phase_margin_at_trip_deg = $&pm_tr
.endc
.end
