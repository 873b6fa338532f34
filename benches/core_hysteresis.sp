* prowl-wake core_hysteresis: slicer trip points of rx_core alone at hys = 10
.include ../cells/rx_core.spice

.param vdd=1.8
.param vth_dc={0.8 * vdd / 1.8}
.param rsource=50k

vsup vdd 0 dc {vdd}

* bias_ref's mirror outputs, 250 nA into each diode of the core
iota vdd ibias_ota dc 250n
islc vdd ibias_slc dc 250n

* vth from a string tap
vvth vth_src 0 dc {vth_dc}
rvth vth_src vth {rsource}

* OTA as a follower, so amp tracks vcm; hold 80 mV below vth, then 0.5 mV/us up through the upper trip and back down
vramp ramp 0 dc {vth_dc - 0.08} pwl(
+ 0 {vth_dc - 0.08} 50u {vth_dc - 0.08} 370u {vth_dc + 0.08} 420u {vth_dc + 0.08} 740u {vth_dc - 0.08} )
rramp ramp vcm {rsource}

* trims: trim_os 1000, hys 10
xcore amp vcm amp vth vdd 0 0 0 vdd 0 rx_data ibias_ota ibias_slc vdd 0 rx_core

* digital input that reads rx_data
xload_data rx_data 0 0 vdd vdd rx_data_b sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(amp) v(vth) v(rx_data)
tran 50n 760u 0 100n
let vhalf = 0.5 * v(vdd)[0]

* trip points of amp on the two ramps; a missing edge leaves its time negative
let t_upper = -1
let t_lower = -1
meas tran t_upper when v(rx_data)=$&vhalf fall=1 from=50u to=420u
meas tran t_lower when v(rx_data)=$&vhalf rise=1 from=420u to=760u
if t_upper lt 0 or t_lower lt 0
  echo core_hysteresis: rx_data did not switch on both ramps
  let hysteresis_mv = 1e6
  print hysteresis_mv
  quit 1
end
meas tran amp_upper find v(amp) at=$&t_upper
meas tran amp_lower find v(amp) at=$&t_lower
meas tran vth_level find v(vth) at=$&t_upper

let hysteresis_mv = 1000 * (amp_upper - amp_lower)
let trip_centre_mv = 1000 * (0.5 * (amp_upper + amp_lower) - vth_level)
print hysteresis_mv
print trip_centre_mv
.endc
.end
