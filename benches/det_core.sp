* det_core replica against detector at the tia input voltage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/det_core.spice
.param vdd=1.8

* supplies and reference
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
bref refsup ibias i=1u*(1-exp(-max(v(refsup,ibias),0)/0.05))
xbias ibias vb vbn vbp vdd 0 bias_gen

* x and y held at v_x, one ammeter per node
vx x 0 0.42
vmxs x xs 0
vmxr x xr 0
vmys x ys 0
vmyr x yr 0
xcore vb vb xs xr ys yr 0 det_core

.control
set num_threads=1
dc vx 0.3 0.6 0.005
let detector_na = i(vmxs)*1e9
let replica_na = i(vmxr)*1e9
let deficit_na = detector_na-replica_na
let input_na = i(vmys)*1e9
meas dc detector_na find detector_na at=0.42
meas dc replica_na find replica_na at=0.42
meas dc replica_deficit_na find deficit_na at=0.42
meas dc tia_input_na find input_na at=0.42
meas dc vx_at_1ua find v(x) when input_na=1000
meas dc deficit_at_vx_na find deficit_na when input_na=1000
meas dc deficit_at_0v3_na find deficit_na at=0.3
meas dc deficit_at_0v6_na find deficit_na at=0.6
let replica_deficit_pct = 100*replica_deficit_na/detector_na
print replica_deficit_pct
.endc
.end
