* tune: macro input capacitance at 2.45 GHz and the series inductor that resonates with it
.include ../spice/wake_rx.spice

.param vdd=1.8
.param fc=2.45g
.param cpad=75f

* supplies, reference, sequencer outputs held low
vdd vdd 0 {vdd}
iref vdd ibias 1u
vcal cal_d 0 0
vd4 d4_d 0 0
vd3 d3_d 0 0
vd2 d2_d 0 0
vd1 d1_d 0 0
vd0 d0_d 0 0

* ac drive through a large capacitor, so the gate keeps its own bias
vin drive 0 dc 0 ac 1
cbig drive rfin 1u
xrx vdd 0 rfin ibias cal_d d4_d d3_d d2_d d1_d d0_d dout wake_rx
cdout dout 0 20f

.ac lin 3 2.44g 2.46g 
.meas ac yim find par('-imag(i(vin))') at={fc}
.meas ac c_in_ff param='yim/(6.28318531*fc)*1e15'
.meas ac lmatch_nh param='1e9/((6.28318531*fc)**2*(yim/(6.28318531*fc)+cpad))'
.end
