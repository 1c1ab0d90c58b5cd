* gate_bias switch and bias resistance, capacitance at g, rectification in rb
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/gate_bias.spice
.param vdd=1.8
.temp 27
.options reltol=1e-5 abstol=1e-15

* supplies and reference
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
bref refsup ibias i=1u*(1-exp(-max(v(refsup,ibias),0)/0.05))
xbias ibias vb vbn vbp vdd 0 bias_gen
vcalhigh calhigh 0 {vdd}

* scal on, at the bias point and with vb held at 0.4 v
* a 10 uv drive keeps the test current from moving vb
vscal gscal vb dc 10u
xscal gscal vb calhigh vdd 0 gate_bias
v04 vb04 0 0.4
vscal04 gscal04 vb04 dc 10u
xscal04 gscal04 vb04 calhigh vdd 0 gate_bias

* rb and the admittance at g
vrb grb vb dc 0 ac 1
xrb grb vb 0 vdd 0 gate_bias

* cal falling edge with the board capacitor on g
vcaledge caledge 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
xinj ginj vb caledge vdd 0 gate_bias
cboard ginj 0 22p

* carrier on g at -55 and -50 dBm
vrf55 g55 vb sin(0 10.6m 2.45g)
xrf55 g55 vb 0 vdd 0 gate_bias
vrf50 g50 vb sin(0 18.9m 2.45g)
xrf50 g50 vb 0 vdd 0 gate_bias

.control
set num_threads=1
op
let scal_ohm = -10u/i(vscal)
let scal_ohm_vb_0v4 = -10u/i(vscal04)
let vb_v = v(vb)
print vb_v scal_ohm scal_ohm_vb_0v4

dc vrb -2m 2m 1m
meas dc i_minus find i(vrb) at=-1m
meas dc i_plus find i(vrb) at=1m
let rb_mohm = 2m/(i_minus-i_plus)/1e6
print rb_mohm

ac lin 1 2.45g 2.45g
let c_g_ff = abs(imag(i(vrb)))/(2*pi*2.45g)*1e15
let rp_g_kohm = 1/abs(real(i(vrb)))/1e3
print c_g_ff rp_g_kohm

* ten carrier cycles settle, fifty are averaged
tran 2p 24.49n 0 2p
meas tran rb_avg55 avg i(vrf55) from=4.082n to=24.49n
meas tran rb_avg50 avg i(vrf50) from=4.082n to=24.49n
* with the board capacitor in series no dc can flow, so g moves until the rectified current is gone
let rb_shift_55dbm_mv = rb_avg55*dc1.rb_mohm*1e9
let rb_shift_50dbm_mv = rb_avg50*dc1.rb_mohm*1e9
print rb_shift_55dbm_mv rb_shift_50dbm_mv

* injection, carrier off; g holds its step for about rb times 22 pF while vb recovers
alter @vrf55[sin] = [ 0 0 2.45g ]
alter @vrf50[sin] = [ 0 0 2.45g ]
tran 20p 1u 0 20p
meas tran gate_before find v(ginj) at=99n
meas tran gate_after find v(ginj) at=1u
let injection_mv = (gate_after-gate_before)*1e3
print injection_mv
.endc
.end
