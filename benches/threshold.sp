* prowl-wake threshold: slicing threshold referred to det, at trim code 1000
.include ../cells/rx_core.spice

.param vdd=1.8
.param rdet=50k

vsup vdd 0 dc {vdd}

* det from a source with the detector's output resistance
* hold, then slow ramps through the upper and the lower trip point
vdet det_src 0 dc 0.9 ac 0 pwl(
+ 0 0.9 60u 0.9 62u 0.885 162u 0.870 164u 0.875 264u 0.890 266u 0.9 )
rdet det_src det {rdet}

* settle closed for the first 10 us of the transient, then open; open at the operating point
vsettle settle 0 dc 0 pwl(0 {vdd} 10u {vdd} 10.05u 0)

* carrier present from 10 to 60 us, so the restore sets the rest level, then parked for the ramps
* The restore would follow a 100 us ramp, so the trip points are found with it parked on its rest.
vfield field 0 dc 0 pwl(0 0 10u 0 10.05u {vdd} 60u {vdd} 60.05u 0)

xfb det sum amp settle vdd 0 bb_fbnet
xcore sum vcm amp vth vdd 0 0 0 vdd 0 rx_data ibias_ota ibias_slc vdd 0 rx_core
xrst amp vcm rx_data field settle sum ibias_rst vdd 0 bb_restore
xref vdd 0 ibias_det ibias_ota ibias_slc ibias_ctl ibias_rst vcm vth ready vdd 0 bias_ref

* the other blocks' bias inputs
xn_det ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_ctl ibias_ctl ibias_ctl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads, as in prowl_wake_rx
cw_det det 0 4f
cw_sum sum 0 2f
cw_amp amp 0 4f
cw_vcm vcm 0 3f
cw_vth vth 0 3f

xload_data rx_data 0 0 vdd vdd rx_data_b sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(det) v(amp) v(vcm) v(vth) v(rx_data)

* midband gain from det to amp, with settle open
alter vdet acmag = 1
ac lin 1 10k 10k
let gain = abs(v(amp) / v(det))
print gain

* trip points of amp, found on slow ramps
tran 20n 270u 0 50n
let vhalf = 0.5 * v(vdd)[0]
meas tran amp_rest find v(amp) at=59.5u
meas tran det_rest find v(det) at=59.5u
meas tran t_upper when v(rx_data)=$&vhalf fall=1 from=62u to=162u
meas tran t_lower when v(rx_data)=$&vhalf rise=1 from=164u to=264u
meas tran amp_upper find v(amp) at=$&t_upper
meas tran amp_lower find v(amp) at=$&t_lower
meas tran det_upper find v(det) at=$&t_upper
meas tran det_lower find v(det) at=$&t_lower

* midpoint of the trip points, referred to det through the measured gain, less Voff/10 (200 mV at thr 10)
let threshold_error_mv = 1000 * ((0.5 * (amp_upper + amp_lower) - amp_rest) / ac1.gain - 0.2 / 10)
let hysteresis_mv = 1000 * (amp_upper - amp_lower)
let amp_offset_mv = 1000 * (amp_rest - v(vcm)[length(v(vcm)) - 1])
let det_drop_upper_mv = 1000 * (det_rest - det_upper)
let det_drop_lower_mv = 1000 * (det_rest - det_lower)
print threshold_error_mv
print hysteresis_mv
print amp_offset_mv
print det_drop_upper_mv
print det_drop_lower_mv
.endc
.end
