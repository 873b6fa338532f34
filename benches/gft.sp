* prowl-wake gft: General Feedback Theorem probe in the baseband loop
.include ../cells/prowl_wake_rx.spice
.include ../cells/rx_core.spice

.param vdd=1.8
.param fcarrier=13.56meg lcoil=1u rcoil=4.26 ctune=135.6p

vsup vdd 0 dc {vdd}

* input ui: the coil's induced voltage, shared by both receivers
vui emf 0 dc 0 ac 0

* probed receiver: the top's wiring, with ez and jz between sum and the OTA input
rcoil_a emf coil_mid_a {rcoil}
lcoil_a coil_mid_a rf_a {lcoil}
ctune_a rf_a 0 {ctune}
xdet rf_a det idle ibias_det vdd 0 env_det
xfb det sum_y amp settle vdd 0 bb_fbnet
vez sum_x sum_y dc 0 ac 0
ijz 0 sum_x dc 0 ac 0
xcore sum_x vcm amp vth vdd 0 0 0 vdd 0 rx_data_a ibias_ota ibias_slc vdd 0 rx_core
xctl det idle ready rx_data_a 0 settle field_a ibias_ctl vdd 0 settle_ctl
xrst amp vcm rx_data_a field_a settle sum_y ibias_rst vdd 0 bb_restore
xref vdd 0 ibias_det ibias_ota ibias_slc ibias_ctl ibias_rst vcm vth ready vdd 0 bias_ref

* estimated wire loads, as in prowl_wake_rx
cw_det det 0 4f
cw_idle idle 0 2f
cw_sum sum_y 0 2f
cw_amp amp 0 4f
cw_settle settle 0 2f
cw_ready ready 0 2f
cw_vcm vcm 0 3f
cw_vth vth 0 3f
cw_ibias_det ibias_det 0 2f
cw_ibias_ota ibias_ota 0 3f
cw_ibias_slc ibias_slc 0 3f
cw_ibias_ctl ibias_ctl 0 2f
cw_ibias_rst ibias_rst 0 2f

* probe-free receiver, the top itself
rcoil_b emf coil_mid_b {rcoil}
lcoil_b coil_mid_b rf_b {lcoil}
ctune_b rf_b 0 {ctune}
xrx rf_b vdd 0 0 0 vdd 0 vdd 0 0 rx_data_b field_b vdd 0 prowl_wake_rx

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
let amp_offset_mv = 1000 * (v(amp) - v(vcm))
print amp_offset_mv
let settle_v = v(settle)
print settle_v

* drive ui alone
alter vui acmag = 1
ac dec 20 1m 100meg
let vy = -v(sum_y)
let iy = i(vez)
let out = v(amp)
let h = v(xrx.amp)
wrdata gft_ui.txt vy iy out h

* drive ez alone
alter vui acmag = 0
alter vez acmag = 1
ac dec 20 1m 100meg
let vy = -v(sum_y)
let iy = i(vez)
let out = v(amp)
wrdata gft_ez.txt vy iy out

* drive jz alone
alter vez acmag = 0
alter ijz acmag = 1
ac dec 20 1m 100meg
let vy = -v(sum_y)
let iy = i(vez)
let out = v(amp)
wrdata gft_jz.txt vy iy out
.endc
.end
