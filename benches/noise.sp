* noise: receiver output noise while receiving, referred to the detector current
.include ../spice/wake_rx.spice
.include board.spice

.param vdd=1.8

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias 1u

* sequencer outputs held at code 16, calibration off
vcal cal_d 0 0
vd4 d4_d 0 {vdd}
vd3 d3_d 0 0
vd2 d2_d 0 0
vd1 d1_d 0 0
vd0 d0_d 0 0

* antenna through the application circuit, the input of the noise analysis
vant ant 0 dc 0 ac 1
xboard ant rfin board

* receiver macro and its load
xrx vdd 0 rfin ibias cal_d d4_d d3_d d2_d d1_d d0_d dout wake_rx
cdout dout 0 20f

* test current drawn from the detector drain, for the transimpedance and the operating point
iinj xrx.xs 0 dc 0 ac 0

* the figures are an estimate. .noise linearises the carrier-free operating point, so noise that
* the carrier mixes down to baseband and the noise of any clocked logic are not included.
.control
set sqrnoise

* comparator trip, from three sweeps of the test current, each narrower and finer
* every point near the trip needs gmin stepping, so the fine steps cover only 2 na
dc iinj -300n 300n 20n
let half = v(vdd)[0]/2
set half = "$&half"
meas dc coarse_trip when v(dout)=$half
let low = coarse_trip - 20n
let high = coarse_trip + 20n
set low = "$&low"
set high = "$&high"
dc iinj $low $high 1n
meas dc middle_trip when v(dout)=$half
let low = middle_trip - 1n
let high = middle_trip + 1n
set low = "$&low"
set high = "$&high"
dc iinj $low $high 50p
meas dc trip_current when v(dout)=$half
let hold_current = trip_current - 10n
set trip = "$&trip_current"
set hold = "$&hold_current"
let near_current = trip_current + 1n
set near = "$&near_current"

* transimpedance near the trip, where the comparator couples back through its bias
set peaking = 0
alter vant acmag=0
alter iinj acmag=1
foreach offset -1n 0 0.3n 1n 3n
  let current = $trip + $offset
  alter iinj dc = $&current
  ac dec 50 1k 10meg
  let zdb = db(v(xrx.ys) - v(xrx.yr))
  meas ac z_trip_low_db find zdb at=1k
  meas ac z_trip_peak_db max zdb
  let step_peaking = z_trip_peak_db - z_trip_low_db
  if step_peaking gt $peaking
    set peaking = "$&step_peaking"
  end
end
echo transimpedance_peaking_near_trip_db = $peaking

* receiving without carrier, the detector current 10 nA (1.3 to 2.3 lsb) below the trip
alter iinj dc = $hold
ac dec 50 10 100meg
let zdiff = v(xrx.ys) - v(xrx.yr)
let zreal = real(zdiff)
let zdb = db(zdiff)
meas ac z_low find zreal at=100
meas ac z_low_db find zdb at=100
let cut_db = z_low_db - 3
meas ac tia_bandwidth_hz when zdb=$&cut_db fall=1
meas ac z_peak_db max zdb
let transimpedance_peaking_db = z_peak_db - z_low_db
echo transimpedance_peaking_db = $&transimpedance_peaking_db
let transimpedance_kohm = z_low/1e3
echo transimpedance_kohm = $&transimpedance_kohm
set zlow = "$&z_low"
alter iinj acmag=0
alter vant acmag=1

* just above the trip, dout high, where the loop through the comparator adds noise
alter iinj dc = $near
noise v(xrx.ys,xrx.yr) vant dec 50 10 500k
let noise_near_trip_na = sqrt(onoise_total)/$zlow*1e9
echo noise_near_trip_na = $&noise_near_trip_na
alter iinj dc = $hold

* r_f thermal density against 4kT/R near 1 khz, which reads near zero if the poly model is silent
noise v(xrx.ys,xrx.yr) vant lin 3 900 1100 1
let rf_density = (onoise_total_r.xrx.xtias.xr1.rbody_thermal + onoise_total_r.xrx.xtias.xr1.rhead_thermal)/200
let rf_ohm = @r.xrx.xtias.xr1.rbody[resistance] + @r.xrx.xtias.xr1.rhead[resistance]
let rf_kelvin = @r.xrx.xtias.xr1.rbody[temp] - kelvin
let rf_noise_ratio = rf_density/($zlow^2)/(4*boltz*rf_kelvin/rf_ohm)
echo rf_noise_ratio = $&rf_noise_ratio

* whole band, where the tia's own roll-off sets the noise bandwidth
noise v(xrx.ys,xrx.yr) vant dec 50 10 100meg
let noise_full_na = sqrt(onoise_total)/$zlow*1e9
let noise_full_out_uv = sqrt(onoise_total)*1e6
echo noise_full_na = $&noise_full_na
echo noise_full_out_uv = $&noise_full_out_uv

* above 1 khz, brick-wall
noise v(xrx.ys,xrx.yr) vant dec 50 1k 500k
let noise_above_1k_na = sqrt(onoise_total)/$zlow*1e9
echo noise_above_1k_na = $&noise_above_1k_na

* 10 hz to 500 khz, brick-wall, with every device's share
noise v(xrx.ys,xrx.yr) vant dec 50 10 500k 1
let noise_na = sqrt(onoise_total)/$zlow*1e9
let noise_out_uv = sqrt(onoise_total)*1e6
echo noise_na = $&noise_na
echo noise_out_uv = $&noise_out_uv
let listed = 0
let flicker = 0

* detector and replica
let group = 0
foreach dev xmdet xmrep_a1 xmrep_a2 xmrep_a3 xmrep_a4 xmrep_b1 xmrep_b2 xmrep_b3 xmrep_b4 xmrep_c1 xmrep_c2 xmrep_c3 xmrep_c4 xmrep_d1 xmrep_d2 xmrep_d3 xmrep_d4
  let group = group + onoise_total.m.xrx.xcore.{$dev}.msky130_fd_pr__nfet_01v8
  let flicker = flicker + onoise_total.m.xrx.xcore.{$dev}.msky130_fd_pr__nfet_01v8.1overf
end
let noise_detector_na = sqrt(group)/$zlow*1e9
let noise_detector_flicker_na = sqrt(flicker)/$zlow*1e9
echo noise_detector_na = $&noise_detector_na
echo noise_detector_flicker_na = $&noise_detector_flicker_na
let listed = listed + group

* rb, its bias and the open calibration switch
let group = 0
let group = group + onoise_total.m.xrx.xgate.xmscal.msky130_fd_pr__nfet_01v8_lvt
let flicker = flicker + onoise_total.m.xrx.xgate.xmscal.msky130_fd_pr__nfet_01v8_lvt.1overf
foreach dev xmrb xmrbref xmrbreturn
  let group = group + onoise_total.m.xrx.xgate.{$dev}.msky130_fd_pr__nfet_01v8
  let flicker = flicker + onoise_total.m.xrx.xgate.{$dev}.msky130_fd_pr__nfet_01v8.1overf
end
foreach dev xmrbfeed1 xmrbfeed2 xmrbfeed3 xmrbfeed4
  let group = group + onoise_total.m.xrx.xgate.{$dev}.msky130_fd_pr__pfet_01v8
  let flicker = flicker + onoise_total.m.xrx.xgate.{$dev}.msky130_fd_pr__pfet_01v8.1overf
end
let noise_rb_na = sqrt(group)/$zlow*1e9
echo noise_rb_na = $&noise_rb_na
let listed = listed + group

* vb, vbn and vbp
let group = 0
foreach dev xmref xmfilter xmleg xmfollow xmpull1 xmpull2 xmvb
  let group = group + onoise_total.m.xrx.xbias.{$dev}.msky130_fd_pr__nfet_01v8
  let flicker = flicker + onoise_total.m.xrx.xbias.{$dev}.msky130_fd_pr__nfet_01v8.1overf
end
foreach dev xmpunit xmpvb
  let group = group + onoise_total.m.xrx.xbias.{$dev}.msky130_fd_pr__pfet_01v8
  let flicker = flicker + onoise_total.m.xrx.xbias.{$dev}.msky130_fd_pr__pfet_01v8.1overf
end
let noise_bias_na = sqrt(group)/$zlow*1e9
echo noise_bias_na = $&noise_bias_na
let listed = listed + group

* tia input devices and r_f
let group = 0
foreach dev xmins xminr
  let group = group + onoise_total.m.xrx.xcore.{$dev}.msky130_fd_pr__nfet_01v8
  let flicker = flicker + onoise_total.m.xrx.xcore.{$dev}.msky130_fd_pr__nfet_01v8.1overf
end
let feedback = 0
foreach res xtias.xr1.rbody xtias.xr1.rhead xtiar.xr1.rbody xtiar.xr1.rhead
  let feedback = feedback + onoise_total_r.xrx.{$res}
end
let group = group + feedback
let noise_tia_na = sqrt(group)/$zlow*1e9
let noise_rf_na = sqrt(feedback)/$zlow*1e9
echo noise_tia_na = $&noise_tia_na
echo noise_rf_na = $&noise_rf_na
let listed = listed + group

* pfet supplies of x and loads of y
let group = 0
foreach tia xtias xtiar
  let i = 1
  while i <= 17
    let group = group + onoise_total.m.xrx.{$tia}.xm{$&i}.msky130_fd_pr__pfet_01v8
    let flicker = flicker + onoise_total.m.xrx.{$tia}.xm{$&i}.msky130_fd_pr__pfet_01v8.1overf
    let i = i + 1
  end
end
let noise_supplies_na = sqrt(group)/$zlow*1e9
echo noise_supplies_na = $&noise_supplies_na
let listed = listed + group

* comparator, through its input devices only at this output
let group = 0
foreach dev xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm8 xm9 xm10 xm11 xm12 xm18 xm19 xm20 xm21 xm22 xm23 xm25 xm26 xm36
  let group = group + onoise_total.m.xrx.xcomp.{$dev}.msky130_fd_pr__pfet_01v8
end
foreach dev xm13 xm14 xm17
  let group = group + onoise_total.m.xrx.xcomp.{$dev}.msky130_fd_pr__pfet_01v8_lvt
end
foreach dev xm15 xm16 xm24 xm37 xm38 xm39 xm50
  let group = group + onoise_total.m.xrx.xcomp.{$dev}.msky130_fd_pr__nfet_01v8
end
let noise_comparator_na = sqrt(group)/$zlow*1e9
echo noise_comparator_na = $&noise_comparator_na
let listed = listed + group

* pedestal, dac and calibration offset
* The kit models the body of res_xhigh_po as a voltage-dependent resistor, which ngspice makes a silent
* behavioural source, so only the divider's heads appear here.
let group = 0
foreach res xrup xrlift xrdrop xrdown
  let group = group + onoise_total_r.xrx.xdac.{$res}.rend1 + onoise_total_r.xrx.xdac.{$res}.rend2
end
foreach dev xmstack1 xmstack2 xmstack3 xmstack4 xmdiode1 xmdiode2 xmdiode3 xmdiode4 xm55 xm59 xm63 xm67 xm71 xm75
  let group = group + onoise_total.m.xrx.xdac.{$dev}.msky130_fd_pr__pfet_01v8
  let flicker = flicker + onoise_total.m.xrx.xdac.{$dev}.msky130_fd_pr__pfet_01v8.1overf
end
foreach dev xmstacka xmstackb xmref xmped xmpedc xmc0 xmc1 xmc2 xmc3 xmc4 xmccal
  let group = group + onoise_total.m.xrx.xdac.{$dev}.msky130_fd_pr__nfet_01v8
  let flicker = flicker + onoise_total.m.xrx.xdac.{$dev}.msky130_fd_pr__nfet_01v8.1overf
end
let i = 18
while i <= 80
  let pfet = (i = 55) | (i = 59) | (i = 63) | (i = 67) | (i = 71) | (i = 75)
  if pfet = 0
    let group = group + onoise_total.m.xrx.xdac.xm{$&i}.msky130_fd_pr__nfet_01v8
    let flicker = flicker + onoise_total.m.xrx.xdac.xm{$&i}.msky130_fd_pr__nfet_01v8.1overf
  end
  let i = i + 1
end
let noise_dac_na = sqrt(group)/$zlow*1e9
echo noise_dac_na = $&noise_dac_na
let listed = listed + group

* antenna and inductor loss
let group = onoise_total_r.xboard.rant + onoise_total_r.xboard.rloss
let noise_board_na = sqrt(group)/$zlow*1e9
echo noise_board_na = $&noise_board_na
let listed = listed + group

* remainder, the buffers and anything not listed above
let noise_other_na = sqrt(abs(onoise_total - listed))/$zlow*1e9
echo noise_other_na = $&noise_other_na
let noise_flicker_na = sqrt(flicker)/$zlow*1e9
echo noise_flicker_na = $&noise_flicker_na

.endc
.end
