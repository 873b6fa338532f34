* prowl-wake detector: envelope conversion gain of env_det at 300 and 245 mVpk
.include ../cells/prowl_wake_rx.spice
.include ../cells/rx_core.spice

.param vdd=1.8 coil_vpk=0.3 mod_index=0.1
.param qcoil=20 fcarrier=13.56meg lcoil=1u rcoil=4.26 ctune=135.6p
.param va={coil_vpk/qcoil} vb={coil_vpk/qcoil*(1-mod_index)/(1+mod_index)}

* supply, 1 us ramp
vsup vdd 0 pwl(0 0 1u {vdd})

* trims: trim_os 1000, hys 10, thr 10
xrx rf_in vdd 0 0 0 vdd 0 vdd 0 0 rx_data field vdd 0 prowl_wake_rx

* carrier: off, unmodulated from 25 us, modulated from 55 us
venv envelope 0 pwl(0 0 25u 0 25.05u {va} 55u {va} 55.05u {vb})

* coil: induced voltage in series with L and R, tuning capacitor across its ends
bemf emf 0 v = v(envelope) * sin(6.283185307 * fcarrier * time)
rcoil emf coil_mid {rcoil}
lcoil coil_mid rf_in {lcoil}
ctune rf_in 0 {ctune}

* digital inputs that read rx_data and field
xload_data rx_data 0 0 vdd vdd rx_data_b sky130_fd_sc_hd__inv_1
xload_field field 0 0 vdd vdd field_b sky130_fd_sc_hd__inv_1

.control
save v(rf_in) v(xrx.det) v(xrx.idle)

* 300 mVpk, then 245 mVpk, the modulated level of 300 mVpk at 10 %
foreach amplitude 0.3 0.245
  echo "detector: coil amplitude $amplitude V"
  alterparam coil_vpk = $amplitude
  reset
  * 4 ns step, chosen by the convergence study of the carrier step (failure note "Margins at a 2 ns step")
  tran 4n 75u 0 4n

  meas tran coil_peak max v(rf_in) from=45u to=54u
  meas tran det_idle avg v(xrx.idle) from=50u to=54u
  meas tran det_high avg v(xrx.det) from=50u to=54u
  meas tran det_low avg v(xrx.det) from=70u to=74u
  meas tran coil_low max v(rf_in) from=65u to=74u

  * rise above the idle replica over the coil amplitude, and the step over the coil's step
  let det_rise_mv = 1000 * (det_high - det_idle)
  let det_gain = (det_high - det_idle) / coil_peak
  let det_step_mv = 1000 * (det_high - det_low)
  let det_step_gain = (det_high - det_low) / (coil_peak - coil_low)
  print det_rise_mv
  print det_gain
  print det_step_mv
  print det_step_gain
end
.endc
.end
