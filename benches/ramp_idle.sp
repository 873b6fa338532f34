* prowl-wake ramp_idle: rest of amp after a 1 ms supply ramp without carrier
.include ../cells/prowl_wake_rx.spice
.include ../cells/rx_core.spice

.param vdd=1.8
.param lcoil=1u rcoil=4.26 ctune=135.6p

* supply, 1 ms ramp
vsup vdd 0 pwl(0 0 1m {vdd})

* trims: trim_os 1000, hys 10, thr 10
xrx rf_in vdd 0 0 0 vdd 0 vdd 0 0 rx_data field vdd 0 prowl_wake_rx

* coil with no carrier induced
rcoil coil_mid 0 {rcoil}
lcoil coil_mid rf_in {lcoil}
ctune rf_in 0 {ctune}

* digital inputs that read rx_data and field
xload_data rx_data 0 0 vdd vdd rx_data_b sky130_fd_sc_hd__inv_1
xload_field field 0 0 vdd vdd field_b sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(rx_data) v(field) v(xrx.amp) v(xrx.vcm) v(xrx.settle)

* No carrier runs, so a 20 ns step resolves every edge.
tran 10n 1300u 0 20n

let vhalf = v(vdd)[length(v(vdd)) - 1] / 2

* time field is high, read at half the final supply
let field_early = 1300u
let field_high = v(field) gt vhalf
meas tran field_early integ field_high from=0 to=1300u
let field_early_us = 1e6 * field_early
print field_early_us

* release of settle, measured from the end of the ramp
let t_release = 2m
meas tran t_release when v(xrx.settle)=$&vhalf fall=1 from=500u to=1300u
let release_us = 1e6 * (t_release - 1m)
print release_us

* baseline of amp at the end of the ramp and 100 and 300 us later
foreach at 1000u 1100u 1299u
  let amp_idle = 10
  let vcm_idle = 0
  meas tran amp_idle find v(xrx.amp) at=$at
  meas tran vcm_idle find v(xrx.vcm) at=$at
  let baseline_idle_mv = 1000 * (amp_idle - vcm_idle)
  print baseline_idle_mv
end
.endc
.end
