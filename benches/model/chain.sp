* model agreement: chain gain at 10 kHz through the coil, restore active, then parked by the testbench
.param qcoil=20 fcarrier=13.56meg lcoil=1u rcoil=4.26 ctune=135.6p
.param va={coil_vpk/qcoil} fmod=10k

* supply, 1 us ramp
vsup vdd 0 pwl(0 0 1u {vdd})

* carrier on at t_on with a 50 ns edge, its envelope modulated at fmod from the start
benv envelope 0 v = va * min(max((time - t_on) / 50n, 0), 1) * (1 + depth * sin(6.283185307 * fmod * (time - t_on)))

* coil: induced voltage in series with L and R, tuning capacitor across its ends
bemf emf 0 v = v(envelope) * sin(6.283185307 * fcarrier * time)
rcoil emf coil_mid {rcoil}
lcoil coil_mid rf_in {lcoil}
ctune rf_in 0 {ctune}

* the receiver's blocks one by one, as prowl_wake_rx places them; trims: trim_os 1000, hys 10, thr 10
xdet rf_in det idle ibias_det vdd 0 env_det
xfb det sum amp settle vdd 0 bb_fbnet
xcore sum vcm amp vth vdd 0 0 0 vdd 0 rx_data ibias_ota ibias_slc vdd 0 rx_core
xctl det idle ready rx_data 0 settle field ibias_ctl vdd 0 settle_ctl
xrst amp vcm rx_data field_restore settle sum ibias_rst vdd 0 bb_restore
xref vdd 0 ibias_det ibias_ota ibias_slc ibias_ctl ibias_rst vcm vth ready vdd 0 bias_ref

* the restore's field input from the testbench: high with the carrier, low from t_park to park the restore
vfield field_drive 0 pwl(0 0 {t_on + 1u} 0 {t_on + 1.05u} {vdd} {t_park} {vdd} {t_park + 50n} 0)
rfield field_drive field_restore 10k

* estimated wire loads, as in prowl_wake_rx
cw_det det 0 4f
cw_idle idle 0 2f
cw_sum sum 0 2f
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

* digital inputs that read rx_data and field
xload_data rx_data 0 0 vdd vdd rx_data_b sky130_fd_sc_hd__inv_1
xload_field field 0 0 vdd vdd field_b sky130_fd_sc_hd__inv_1

* KLU: this deck runs no .noise
.options klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=9
save v(vdd) v(rf_in) v(amp) v(vcm) v(rx_data) v(settle) v(field) v(det)
* 4 ns step, chosen by the convergence study of the carrier step (failure note "Margins at a 2 ns step")
tran 4n {t_end} 0 4n
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2

* rx_data must read the carrier from the end of the one-shot to the end
meas tran t_release when v(settle)=$&vhalf fall=1 from={t_on}
meas tran rx_lowest min v(rx_data) from={t_on + 25u} to={t_end}
let rx_low_fraction = rx_lowest / vhalf
print rx_low_fraction
print t_release
wrdata chain.txt v(rf_in) v(amp) v(vcm) v(rx_data) v(det) v(settle)
.endc
.end
