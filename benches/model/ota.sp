* model block run: the OTA's open-loop gain and bandwidth, loaded by Cf and the slicer, and amp's rails
vsup vdd 0 dc {vdd}

* reference, thr 10, and the bias inputs of the blocks not placed
xref vdd 0 ibias_det ibias_ota ibias_slc ibias_ctl ibias_rst vcm vth ready vdd 0 bias_ref
xn_det ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_ctl ibias_ctl ibias_ctl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_rst ibias_rst ibias_rst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop closed at DC through the inductor, open above a millihertz; the input is driven through the capacitor
lservo amp inn 1e12
cdrive inn drive 1
vdrive drive 0 dc 0 ac 1
xcore inn vcm amp vth vdd 0 0 0 vdd 0 rx_data ibias_ota ibias_slc vdd 0 rx_core

* load: the feedback network with det and sum held, so Cf loads amp to AC ground
vdet det 0 dc 0.7
bsum sum_hold 0 v = v(vcm)
vsettle settle 0 dc 0
xfb det sum_hold amp settle vdd 0 bb_fbnet
cw_amp amp 0 4f
cw_sum inn 0 2f
xload_data rx_data 0 0 vdd vdd rx_data_b sky130_fd_sc_hd__inv_1

* rails: two more cores, each with its input 50 mV off vcm
xref_high vdd 0 ibias_det_h ibias_ota_h ibias_slc_h ibias_ctl_h ibias_rst_h vcm_h vth_h ready_h vdd 0 bias_ref
xn_det_h ibias_det_h ibias_det_h 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_ctl_h ibias_ctl_h ibias_ctl_h 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_rst_h ibias_rst_h ibias_rst_h 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
binn_h inn_h 0 v = v(vcm_h) - 0.05
xcore_h inn_h vcm_h amp_h vth_h vdd 0 0 0 vdd 0 rx_data_h ibias_ota_h ibias_slc_h vdd 0 rx_core
xfb_h det sum_hold_h amp_h settle vdd 0 bb_fbnet
bsum_h sum_hold_h 0 v = v(vcm_h)
xload_h rx_data_h 0 0 vdd vdd rx_data_h_b sky130_fd_sc_hd__inv_1

xref_low vdd 0 ibias_det_l ibias_ota_l ibias_slc_l ibias_ctl_l ibias_rst_l vcm_l vth_l ready_l vdd 0 bias_ref
xn_det_l ibias_det_l ibias_det_l 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_ctl_l ibias_ctl_l ibias_ctl_l 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_rst_l ibias_rst_l ibias_rst_l 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
binn_l inn_l 0 v = v(vcm_l) + 0.05
xcore_l inn_l vcm_l amp_l vth_l vdd 0 0 0 vdd 0 rx_data_l ibias_ota_l ibias_slc_l vdd 0 rx_core
xfb_l det sum_hold_l amp_l settle vdd 0 bb_fbnet
bsum_l sum_hold_l 0 v = v(vcm_l)
xload_l rx_data_l 0 0 vdd vdd rx_data_l_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=12
op
let amp_high = v(amp_h)
let amp_low = v(amp_l)
let vcm_level = v(vcm)
let amp_rest = v(amp)
print amp_high
print amp_low
print vcm_level
print amp_rest
ac dec 20 1 1g
let gain = v(amp) / v(inn)
let input = -i(vdrive) / v(inn)
wrdata ota_ac.txt gain input
.endc
.end
