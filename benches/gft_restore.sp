* prowl-wake gft_restore: GFT probes of the restore loop and the main loop, restore active
.include ../cells/rx_core.spice

.param vdd=1.8
.param fcarrier=13.56meg lcoil=1u rcoil=4.26 ctune=135.6p

vsup vdd 0 dc {vdd}

* input ui: the coil's induced voltage, shared by both receivers
vui emf 0 dc 0 ac 0

* probed receiver
* The restore is enabled by wiring: rx_data and field high, its settle input low.
* The main probe sits between sum and the OTA input, the restore probe between the restore's output and sum.
rcoil_a emf coil_mid_a {rcoil}
lcoil_a coil_mid_a rf_a {lcoil}
ctune_a rf_a 0 {ctune}
xdet_a rf_a det_a idle_a ibias_det_a vdd 0 env_det
xfb_a det_a sum_y amp_a settle_a vdd 0 bb_fbnet
vez sum_x sum_y dc 0 ac 0
ijz 0 sum_x dc 0 ac 0
xcore_a sum_x vcm_a amp_a vth_a vdd 0 0 0 vdd 0 rx_data_a ibias_ota_a ibias_slc_a vdd 0 rx_core
xctl_a det_a idle_a ready_a rx_data_a 0 settle_a field_a ibias_ctl_a vdd 0 settle_ctl
vez_rst sum_y restore_y dc 0 ac 0
ijz_rst 0 sum_y dc 0 ac 0
xrst_a amp_a vcm_a vdd vdd 0 restore_y ibias_rst_a vdd 0 bb_restore
xref_a vdd 0 ibias_det_a ibias_ota_a ibias_slc_a ibias_ctl_a ibias_rst_a vcm_a vth_a ready_a vdd 0 bias_ref

* probe-free receiver, restore enabled the same way
rcoil_b emf coil_mid_b {rcoil}
lcoil_b coil_mid_b rf_b {lcoil}
ctune_b rf_b 0 {ctune}
xdet_b rf_b det_b idle_b ibias_det_b vdd 0 env_det
xfb_b det_b sum_b amp_b settle_b vdd 0 bb_fbnet
xcore_b sum_b vcm_b amp_b vth_b vdd 0 0 0 vdd 0 rx_data_b ibias_ota_b ibias_slc_b vdd 0 rx_core
xctl_b det_b idle_b ready_b rx_data_b 0 settle_b field_b ibias_ctl_b vdd 0 settle_ctl
xrst_b amp_b vcm_b vdd vdd 0 sum_b ibias_rst_b vdd 0 bb_restore
xref_b vdd 0 ibias_det_b ibias_ota_b ibias_slc_b ibias_ctl_b ibias_rst_b vcm_b vth_b ready_b vdd 0 bias_ref

* estimated wire loads, as in prowl_wake_rx
cw_det_a det_a 0 4f
cw_idle_a idle_a 0 2f
cw_sum_a sum_y 0 2f
cw_amp_a amp_a 0 4f
cw_settle_a settle_a 0 2f
cw_ready_a ready_a 0 2f
cw_vcm_a vcm_a 0 3f
cw_vth_a vth_a 0 3f
cw_ibias_det_a ibias_det_a 0 2f
cw_ibias_ota_a ibias_ota_a 0 3f
cw_ibias_slc_a ibias_slc_a 0 3f
cw_ibias_ctl_a ibias_ctl_a 0 2f
cw_ibias_rst_a ibias_rst_a 0 2f
cw_det_b det_b 0 4f
cw_idle_b idle_b 0 2f
cw_sum_b sum_b 0 2f
cw_amp_b amp_b 0 4f
cw_settle_b settle_b 0 2f
cw_ready_b ready_b 0 2f
cw_vcm_b vcm_b 0 3f
cw_vth_b vth_b 0 3f
cw_ibias_det_b ibias_det_b 0 2f
cw_ibias_ota_b ibias_ota_b 0 3f
cw_ibias_slc_b ibias_slc_b 0 3f
cw_ibias_ctl_b ibias_ctl_b 0 2f
cw_ibias_rst_b ibias_rst_b 0 2f

* digital inputs that read rx_data and field
xload_data_a rx_data_a 0 0 vdd vdd rx_data_a_b sky130_fd_sc_hd__inv_1
xload_field_a field_a 0 0 vdd vdd field_a_b sky130_fd_sc_hd__inv_1
xload_data_b rx_data_b 0 0 vdd vdd rx_data_b_b sky130_fd_sc_hd__inv_1
xload_field_b field_b 0 0 vdd vdd field_b_b sky130_fd_sc_hd__inv_1

.control
set wr_vecnames
set wr_singlescale
set numdgt=12

* operating point
op
let amp_offset_mv = 1000 * (v(amp_a) - v(vcm_a))
print amp_offset_mv

* drive ui alone
* Both probes' files are written from each run, so the same runs serve either probe.
alter vui acmag = 1
ac dec 20 1u 100meg
let h = v(amp_b)
let out = v(amp_a)
let vy = -v(sum_y)
let iy = i(vez)
wrdata main_ui.txt vy iy out h
let vy = -v(restore_y)
let iy = i(vez_rst)
wrdata restore_ui.txt vy iy out h

* drive the main probe's ez and jz alone
alter vui acmag = 0
alter vez acmag = 1
ac dec 20 1u 100meg
let out = v(amp_a)
let vy = -v(sum_y)
let iy = i(vez)
wrdata main_ez.txt vy iy out

alter vez acmag = 0
alter ijz acmag = 1
ac dec 20 1u 100meg
let out = v(amp_a)
let vy = -v(sum_y)
let iy = i(vez)
wrdata main_jz.txt vy iy out

* drive the restore probe's ez and jz alone
alter ijz acmag = 0
alter vez_rst acmag = 1
ac dec 20 1u 100meg
let out = v(amp_a)
let vy = -v(restore_y)
let iy = i(vez_rst)
wrdata restore_ez.txt vy iy out

alter vez_rst acmag = 0
alter ijz_rst acmag = 1
ac dec 20 1u 100meg
let out = v(amp_a)
let vy = -v(restore_y)
let iy = i(vez_rst)
wrdata restore_jz.txt vy iy out
.endc
.end
