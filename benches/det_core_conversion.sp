* det_core detector conversion at -55 and -50 dBm
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/gate_bias.spice
.include ../build/xschem/det_core.spice
.param vdd=1.8
.param period={1/2.45g}
.temp 27
.options reltol=1e-5 abstol=1e-15

* supplies and reference
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
bref refsup ibias i=1u*(1-exp(-max(v(refsup,ibias),0)/0.05))
xbias ibias vb vbn vbp vdd 0 bias_gen
xgate gsb vb vbp 0 vdd 0 rbg gate_bias

* three detectors on one vb, carrier off, 10.6 mV and 18.9 mV peak
vrfa gsa vb 0
vrfb gsb vb sin(0 10.6m 2.45g)
vrfc gsc vb sin(0 18.9m 2.45g)
vx x 0 0.42
vmxa x xsa 0
vmxb x xsb 0
vmxc x xsc 0
xcorea gsa vb xsa xra ysa yra 0 det_core
xcoreb gsb vb xsb xrb ysb yrb 0 det_core
xcorec gsc vb xsc xrc ysc yrc 0 det_core
vxr x xr 0
vyr x yr 0
vxra xr xra 0
vxrb xr xrb 0
vxrc xr xrc 0
vysa yr ysa 0
vysb yr ysb 0
vysc yr ysc 0
vyra yr yra 0
vyrb yr yrb 0
vyrc yr yrc 0

.control
set num_threads=1
tran 2p 24.49n 0 2p
* ten carrier cycles settle, fifty are averaged
meas tran idle_avg avg i(vmxa) from=4.082n to=24.49n
meas tran on_b_avg avg i(vmxb) from=4.082n to=24.49n
meas tran on_c_avg avg i(vmxc) from=4.082n to=24.49n
let conversion_55dbm_na = (on_b_avg-idle_avg)*1e9
let conversion_50dbm_na = (on_c_avg-idle_avg)*1e9
let detector_idle_na = idle_avg*1e9
print detector_idle_na conversion_55dbm_na conversion_50dbm_na
.endc
.end
