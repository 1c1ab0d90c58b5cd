* sequencer cosimulation smoke test, both d_cosim builds

* clock, reset and requests
vclk clk 0 pulse(0 1.8 0.5u 5n 5n 495n 1u)
vrst rst_n 0 pwl(0 0 2u 0 2.01u 1.8)
vwake wake 0 pwl(0 0 5u 0 5.01u 1.8 9u 1.8 9.01u 0)
vtest test 0 pwl(0 0 5u 0 5.01u 1.8 9u 1.8 9.01u 0)
vforce force 0 pwl(0 0 210u 0 210.01u 1.8)
vlow low 0 0
vhigh high 0 1.8

* comparator stand-ins, high for codes below 16.3 LSB
* A behavioural source is acceptable here only, where it proves the builds.
bcomp comp 0 v = (v(c4)*16 + v(c3)*8 + v(c2)*4 + v(c1)*2 + v(c0)) / 1.8 < 16.3 ? 1.8 : 0
btcomp tcomp 0 v = (v(t4)*16 + v(t3)*8 + v(t2)*4 + v(t1)*2 + v(t0)) / 1.8 < 16.3 ? 1.8 : 0

* bridges
.model to_digital adc_bridge in_low=0.6 in_high=1.2
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=10n t_fall=10n

* sar_cosim, MARGIN 1, started by WAKE_CAL
ain [clk rst_n wake low low low high comp] [dclk drst dwake dtest dm2 dm1 dm0 dcomp] to_digital
asar [dclk drst dwake dtest dm2 dm1 dm0 dcomp] [dcal d4 d3 d2 d1 d0 dready dso] sar
aout [dcal d4 d3 d2 d1 d0 dready dso] [cal c4 c3 c2 c1 c0 ready so] to_analog
.model sar d_cosim simulation="build/cosim/sar_cosim.so"

* trim_cosim, MARGIN 1, started by TEST, then forced to CAL high and code 5 with the window off
* Each d_cosim instance needs its own irreversible value, else ngspice crashes.
atin [clk rst_n low test low low high tcomp force low high low low high low high]
+ [tclk trst twake ttest tm2 tm1 tm0 tdcomp tforce tfwin tfcal tf4 tf3 tf2 tf1 tf0] to_digital
atrim [tclk trst twake ttest tm2 tm1 tm0 tdcomp tforce tfwin tfcal tf4 tf3 tf2 tf1 tf0]
+ [tdcal td4 td3 td2 td1 td0 tdready tdso] trim
atout [tdcal td4 td3 td2 td1 td0 tdready tdso] [tcal t4 t3 t2 t1 t0 tready tso] to_analog
.model trim d_cosim simulation="build/cosim/trim_cosim.so" irreversible=2

.control
set num_threads=1
save cal c4 c3 c2 c1 c0 ready tcal t4 t3 t2 t1 t0 tready
tran 10n 214u

* results
let code = (v(c4)*16 + v(c3)*8 + v(c2)*4 + v(c1)*2 + v(c0)) / 1.8
let trim_code = (v(t4)*16 + v(t3)*8 + v(t2)*4 + v(t1)*2 + v(t0)) / 1.8
meas tran dac_code find code at=208u
meas tran ready_level find v(ready) at=208u
meas tran trim_dac_code find trim_code at=208u
meas tran trim_ready_level find v(tready) at=208u
meas tran forced_code find trim_code at=213u
meas tran forced_cal find v(tcal) at=213u
meas tran cal_rise when v(cal)=0.9 rise=1
meas tran cal_fall when v(cal)=0.9 fall=1
meas tran ready_rise when v(ready)=0.9 rise=1
rusage time

* with MARGIN 1 the threshold code is the trip code 17, which the calibration offset's lsb already lifts
let passed = abs(dac_code - 17) lt 0.1 & ready_level gt 0.9 & abs(trim_dac_code - 17) lt 0.1 & trim_ready_level gt 0.9
let forced = abs(forced_code - 5) lt 0.1 & forced_cal gt 0.9
if passed & forced
  echo cosim smoke passed
else
  echo cosim smoke failed
  quit 1
end
.endc
.end
