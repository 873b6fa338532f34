* prowl-wake field trip: det less idle at which field rises and falls, sens low and high

.param vdd=1.8
.param rdet=50k

vsup vdd 0 dc {vdd}

* set sens low for the first pair of ramps and high for the second, while field is low
vsens sens 0 dc 0 pwl(0 0 2120u 0 2121u {vdd})

* drive det through the detector's output resistance, against its own follower
* The base is set to det's rest level before the transient, so only the ramps move det. The ramps
* run at 0.1 mV/us where a trip can lie, so the comparator's delay moves a trip by less than
* 0.5 mV, and at 2 mV/us elsewhere.
vbase det_base 0 dc 0.7
vramp det_src det_base dc 0 pwl(
+ 0 0 10u 0 50u 0.08 1150u 0.19 1160u 0.19 1180u 0.15 2080u 0.06 2110u 0
+ 2130u 0 2145u 0.03 2945u 0.11 2955u 0.11 2970u 0.08 3670u 0.01 3675u 0 )
rdet det_src det {rdet}

* load rf_in with the coil, without carrier
rcoil rf_in coil_mid 4.26
lcoil coil_mid 0 1u
ctune rf_in 0 135.6p

xdet rf_in det idle ibias_det vdd 0 env_det
xctl det idle ready rx_data sens settle field ibias_ctl vdd 0 settle_ctl
xref 0 0 ibias_det ibias_ota ibias_slc ibias_ctl ibias_rst vcm vth ready vdd 0 bias_ref

* the other blocks' bias inputs
xn_ota ibias_ota ibias_ota 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_slc ibias_slc ibias_slc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_rst ibias_rst ibias_rst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load det with bb_fbnet's input, ten 8.5 um units to sum, which the OTA holds at vcm
xcin det 0 sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9

* hold rx_data at the unmodulated reading, driven by a gate
xdrive_data 0 0 0 vdd vdd rx_data sky130_fd_sc_hd__inv_1

* load settle with bb_fbnet's inverter
xsettle_p settle_b settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsettle_n settle_b settle 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load field with bb_restore's inverter and a digital input
xfield_p field_r field vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfield_n field_r field 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_field field 0 0 vdd vdd field_b sky130_fd_sc_hd__inv_1

* estimated wire loads, as in prowl_wake_rx
cw_det det 0 4f
cw_idle idle 0 2f
cw_settle settle 0 2f
cw_ready ready 0 2f
cw_vcm vcm 0 3f
cw_vth vth 0 3f
cw_ibias_det ibias_det 0 2f
cw_ibias_ota ibias_ota 0 3f
cw_ibias_slc ibias_slc 0 3f
cw_ibias_ctl ibias_ctl 0 2f
cw_ibias_rst ibias_rst 0 2f

* Gear integration, because trapezoidal ringing on idle after each edge of field reaches 1 mV at
* ff_hot with the long steps of these ramps.
.options method=gear

.control
save v(vdd) v(det) v(idle) v(field) v(sens) v(ready) v(det_src)

* find det's rest with the source let go
let source_ohm = @rdet[resistance]
alter rdet = 1e12
op
let det_rest = v(det)
let idle_rest = v(idle)
let rest_offset_mv = 1000 * (det_rest - idle_rest)
print rest_offset_mv
alter vbase dc = $&det_rest
alter rdet = $&source_ohm

tran 100n 3690u 0 1u
let vhalf = 0.5 * v(vdd)[0]

* find the edges of field, sens low then high
let t_rise = -1
let t_fall = -1
let t_sens_rise = -1
let t_sens_fall = -1
meas tran t_rise when v(field)=$&vhalf rise=1 from=10u to=1160u
meas tran t_fall when v(field)=$&vhalf fall=1 from=1160u to=2110u
meas tran t_sens_rise when v(field)=$&vhalf rise=1 from=2130u to=2955u
meas tran t_sens_fall when v(field)=$&vhalf fall=1 from=2955u to=3675u

* count the edges of field, one rising and one falling for each ramp pair
let high = v(field) gt vhalf
let points = length(high)
let last = points - 1
let before_last = points - 2
let edges = high[1,last] - high[0,before_last]
let field_rises = mean(edges gt 0.5) * length(edges)
let field_falls = mean(edges lt -0.5) * length(edges)
let clean = (high[0] lt 0.5) and (abs(field_rises - 2) lt 0.5) and (abs(field_falls - 2) lt 0.5)
print field_rises
print field_falls

* read det less idle 1 us before each edge, ahead of the comparator's kick on both
* A trip reads -1 mV until its edge and both levels are found and field has no other edge.
compose edge_times values $&t_rise $&t_fall $&t_sens_rise $&t_sens_fall
let trips = edge_times * 0 - 1
let k = 0
while k < 4
  let t_read = edge_times[k] - 1u
  let det_at = -1
  let idle_at = -1
  if edge_times[k] gt 0
    meas tran det_at find v(det) at=$&t_read
    meas tran idle_at find v(idle) at=$&t_read
  end
  if clean and (det_at gt 0) and (idle_at gt 0)
    let trips[k] = 1000 * (det_at - idle_at)
  end
  let k = k + 1
end
let trip_rise_mv = trips[0]
let trip_fall_mv = trips[1]
let sens_rise_mv = trips[2]
let sens_fall_mv = trips[3]
print trip_rise_mv
print trip_fall_mv
print sens_rise_mv
print sens_fall_mv
.endc
.end
