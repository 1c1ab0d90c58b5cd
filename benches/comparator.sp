* comparator decision delay at small overdrive
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/comparator.spice
.param vcm=0.6

* supplies and reference
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
iref vdd ibias 1u
xbias ibias vb vbn vbp vdd 0 bias_gen

* inputs through the tia output impedance
* each step starts from 50 mV of the opposite sign, so the output sits at the other rail first.
* from 80 us the sar recovery case: 40 mV (16 lsb of 2.5 mv) of one sign, then 0.25 mV (0.1 lsb) of the other
vinp inp_pwl 0 pwl(0 {vcm-50m}
+ 10u {vcm-50m} 10.02u {vcm+0.75m} 20u {vcm+0.75m} 20.02u {vcm+50m}
+ 30u {vcm+50m} 30.02u {vcm-0.75m} 40u {vcm-0.75m} 40.02u {vcm-50m}
+ 50u {vcm-50m} 50.02u {vcm+2m} 60u {vcm+2m} 60.02u {vcm+50m}
+ 70u {vcm+50m} 70.02u {vcm-2m} 80u {vcm-2m} 80.02u {vcm-40m}
+ 100u {vcm-40m} 100.02u {vcm+0.25m} 130u {vcm+0.25m} 130.02u {vcm+40m}
+ 150u {vcm+40m} 150.02u {vcm-0.25m} 180u {vcm-0.25m})
voffset inp_src inp_pwl 0
vinn inn_src 0 {vcm}
rinp inp_src inp 40k
rinn inn_src inn 40k
cinp inp 0 10f
cinn inn 0 10f

xcomp inp inn out vbn vddc 0 comparator

* next stage, an inverter of sky130_fd_sc_hd__inv_1 size, and its wire
xloadn outb out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xloadp outb out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwout out 0 5f

.control
set num_threads=1
save out inp inn vdd vddc#branch
tran 10n 80u 0 20n
let half = v(vdd)[0]/2

* delays from each input step to the output midpoint
meas tran t_rise_0p75 when v(out)=$&half rise=1 td=10u
meas tran t_fall_0p75 when v(out)=$&half fall=1 td=30u
meas tran t_rise_2 when v(out)=$&half rise=1 td=50u
meas tran t_fall_2 when v(out)=$&half fall=1 td=70u
let delay = (t_rise_0p75 - 10.01u)*1e6
echo delay_rise_0p75mv_us = $&delay
let delay = (t_fall_0p75 - 30.01u)*1e6
echo delay_fall_0p75mv_us = $&delay
let delay = (t_rise_2 - 50.01u)*1e6
echo delay_rise_2mv_us = $&delay
let delay = (t_fall_2 - 70.01u)*1e6
echo delay_fall_2mv_us = $&delay

* supply current with the output low and high
meas tran i_low avg vddc#branch from=8u to=10u
meas tran i_high avg vddc#branch from=28u to=30u
let current = -i_low*1e6
echo current_low_ua = $&current
let current = -i_high*1e6
echo current_high_ua = $&current

* dc trip, as input difference, found with the input pwl at its first value
* Calibration cancels the comparator's own offset, so the recovery case is
* stepped about the trip and not about equal inputs.
dc voffset 45m 55m 2u
let half = v(vdd)[0]/2
let difference = v(inp) - v(inn)
meas dc trip_difference find difference when v(out)=$&half
let trip = trip_difference*1e3
echo trip_offset_mv = $&trip
let shifted = v(inn)[0] - trip_difference
alter vinn dc = $&shifted

* recovery after 16 lsb of the other sign, measured from the middle of each edge
tran 10n 180u 0 20n
let half = v(vdd)[0]/2
meas tran t_recover_rise when v(out)=$&half rise=1 td=100.01u
meas tran t_recover_fall when v(out)=$&half fall=1 td=150.01u
meas tran out_rise_3p5 find v(out) at=103.51u
meas tran out_fall_3p5 find v(out) at=153.51u
let delay = (t_recover_rise - 100.01u)*1e6
echo recovery_rise_0p25mv_us = $&delay
let delay = (t_recover_fall - 150.01u)*1e6
echo recovery_fall_0p25mv_us = $&delay
let decided = out_rise_3p5 gt half
echo recovery_rise_within_3p5us = $&decided
let decided = out_fall_3p5 lt half
echo recovery_fall_within_3p5us = $&decided
.endc
.end
