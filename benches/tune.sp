* tune: macro input capacitance and conductance at 2.45 GHz, and the series inductor that resonates with it
.include ../spice/wake_rx.spice

.param vdd=1.8

* supplies, reference, sequencer outputs at code 16, near the no-input trip
* A code far below the trip puts YS well above YR, and the limiter would close Scal.
vdd vdd 0 {vdd}
iref vdd ibias 1u
vcal cal_d 0 0
vd4 d4_d 0 {vdd}
vd3 d3_d 0 0
vd2 d2_d 0 0
vd1 d1_d 0 0
vd0 d0_d 0 0

* ac drive through a large capacitor, so the gate keeps its own bias
vin drive 0 dc 0 ac 1
cbig drive rfin 1u
xrx vdd 0 rfin ibias cal_d d4_d d3_d d2_d d1_d d0_d dout wake_rx
cdout dout 0 20f

.control
ac lin 1 2.45g 2.45g
let c_in_ff = -imag(i(vin))/(2*pi*2.45e9)*1e15
let g_in_us = -real(i(vin))*1e6
let lmatch_nh = 1e9/((2*pi*2.45e9)^2*(c_in_ff*1e-15+75e-15))
print c_in_ff g_in_us lmatch_nh
.endc
.end
