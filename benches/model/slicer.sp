* model block run: the slicer's trip points and delay, and the threshold taps' Voff
vsup vdd 0 dc {vdd}

* reference at thr 10, with the core's bias and threshold
xref vdd 0 ibias_det ibias_ota ibias_slc ibias_ctl ibias_rst vcm vth ready vdd 0 bias_ref
xn_det ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_ctl ibias_ctl ibias_ctl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_rst ibias_rst ibias_rst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_vcm vcm 0 3f
cw_vth vth 0 3f

* second reference at thr 00, for its Voff alone
xref00 0 0 ibias_det0 ibias_ota0 ibias_slc0 ibias_ctl0 ibias_rst0 vcm00 vth00 ready00 vdd 0 bias_ref
xn_det0 ibias_det0 ibias_det0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_ota0 ibias_ota0 ibias_ota0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_slc0 ibias_slc0 ibias_slc0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_ctl0 ibias_ctl0 ibias_ctl0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_rst0 ibias_rst0 ibias_rst0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA as a follower of a ramp around vth, through 50 kohm
* hold 80 mV below vth, ramp up through the upper trip and back, then steps 120 mV either side
vramp offset 0 pwl(0 -0.08 20u -0.08 180u 0.08 190u 0.08 350u -0.08 360u -0.08 360.01u 0.12 380u 0.12 380.01u -0.12 400u -0.12)
bramp ramp_src 0 v = v(vth) + v(offset)
rramp ramp_src ramp 50k

* trims: trim_os 1000, hys 10
xcore amp ramp amp vth vdd 0 0 0 vdd 0 rx_data ibias_ota ibias_slc vdd 0 rx_core
cw_amp amp 0 4f
xload_data rx_data 0 0 vdd vdd rx_data_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
op
let voff10 = v(vth) - v(vcm)
let voff00 = v(vth00) - v(vcm00)
print voff10
print voff00

tran 20n 400u 0 50n
let vhalf = v(vdd)[0] / 2
let above = v(amp) - v(vth)
meas tran t_upper when v(rx_data)=$&vhalf fall=1 from=20u to=190u
meas tran t_lower when v(rx_data)=$&vhalf rise=1 from=190u to=355u
meas tran trip_upper find above at=$&t_upper
meas tran trip_lower find above at=$&t_lower
print trip_upper
print trip_lower

* decision delay from amp crossing each trip point to rx_data at half the supply
meas tran t_cross_up when above=$&trip_upper rise=1 from=359u to=379u
meas tran t_out_up when v(rx_data)=$&vhalf fall=1 from=359u to=379u
meas tran t_cross_down when above=$&trip_lower fall=1 from=379u to=400u
meas tran t_out_down when v(rx_data)=$&vhalf rise=1 from=379u to=400u
let delay_fall = t_out_up - t_cross_up
let delay_rise = t_out_down - t_cross_down
print delay_fall
print delay_rise
.endc
.end
