* trim dac transfer, lsb, monotonicity and pedestal
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/trim_dac.spice
.param vx=0.5

* supplies and reference
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
iref vdd ibias 1u
xbias ibias vb vbn vbp vdd 0 bias_gen

* outputs held at the tia input voltage
vxs xs 0 {vx}
vxr xr 0 {vx}

* code and calibration levels, bits decoded from one swept code voltage
vcode code 0 0
bd4 d4 0 v={vdd}*(floor(v(code)/16+1e-3) - 2*floor(v(code)/32+1e-3))
bd3 d3 0 v={vdd}*(floor(v(code)/8+1e-3) - 2*floor(v(code)/16+1e-3))
bd2 d2 0 v={vdd}*(floor(v(code)/4+1e-3) - 2*floor(v(code)/8+1e-3))
bd1 d1 0 v={vdd}*(floor(v(code)/2+1e-3) - 2*floor(v(code)/4+1e-3))
bd0 d0 0 v={vdd}*(floor(v(code)+1e-3) - 2*floor(v(code)/2+1e-3))
vcalon calon 0 0
bcal cal 0 v={vdd}*v(calon)

xdac xs xr d4 d3 d2 d1 d0 cal vbn vbp vddd 0 dacg trim_dac

.control
set num_threads=1
save xs xr vxs#branch vxr#branch vddd#branch
dc vcode 0 31 1
alter vcalon dc = 1
dc vcode 0 31 1

* transfer, steps and calibration offset
setplot dc1
let sink = -vxr#branch
let lsb = (sink[31] - sink[0])/31
let step = (sink[1,31] - sink[0,30])/lsb - 1
let dnl_min = vecmin(step)
let dnl_max = vecmax(step)
let offset = (vxs#branch - dc2.vxs#branch)/lsb
let cal_min = vecmin(offset)
let cal_max = vecmax(offset)
let lsb_na = lsb*1e9
let zero_na = sink[0]*1e9
let pedestal_na = -vxs#branch[0]*1e9
let current_ua = -vddd#branch*1e6
let current_max = vecmax(current_ua)
echo lsb_na = $&lsb_na
echo zero_code_na = $&zero_na
echo dnl_min_lsb = $&dnl_min
echo dnl_max_lsb = $&dnl_max
echo cal_offset_min_lsb = $&cal_min
echo cal_offset_max_lsb = $&cal_max
echo pedestal_na = $&pedestal_na
echo dac_supply_max_ua = $&current_max
.endc
.end
