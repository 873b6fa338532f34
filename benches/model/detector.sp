* model block run: env_det step gain, release, droop, and settle_ctl's hold and one-shot
.param qcoil=20 fcarrier=13.56meg lcoil=1u rcoil=4.26 ctune=135.6p
.param va={coil_vpk/qcoil} vb={coil_vpk/qcoil*(1-mod_index)/(1+mod_index)}

* supply, 1 us ramp
vsup vdd 0 pwl(0 0 1u {vdd})

* trims: trim_os 1000, hys 10, thr 10
xrx rf_in vdd 0 0 0 vdd 0 vdd 0 0 rx_data field vdd 0 prowl_wake_rx

* carrier on at 25 us, modulated from 55 to 70 us, off at 85 us
* The step waits until the one-shot has ended at every corner.
venv envelope 0 pwl(0 0 25u 0 25.05u {va} 55u {va} 55.05u {vb} 70u {vb} 70.05u {va} 85u {va} 85.05u 0)

* coil: induced voltage in series with L and R, tuning capacitor across its ends
bemf emf 0 v = v(envelope) * sin(6.283185307 * fcarrier * time)
rcoil emf coil_mid {rcoil}
lcoil coil_mid rf_in {lcoil}
ctune rf_in 0 {ctune}

* digital inputs that read rx_data and field
xload_data rx_data 0 0 vdd vdd rx_data_b sky130_fd_sc_hd__inv_1
xload_field field 0 0 vdd vdd field_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(rf_in) v(xrx.det) v(xrx.idle) v(xrx.settle) v(xrx.xctl.hold_ramp) v(field)
* 4 ns step, chosen by the convergence study of the carrier step (failure note "Margins at a 2 ns step")
tran 4n 92u 0 4n
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2

* step gain, as the detector testbench measures it
meas tran coil_peak max v(rf_in) from=46u to=54.9u
meas tran coil_low max v(rf_in) from=61u to=69.9u
meas tran det_high avg v(xrx.det) from=50u to=54.9u
meas tran det_low avg v(xrx.det) from=65u to=69.9u
meas tran det_idle avg v(xrx.idle) from=50u to=54.9u
let det_step_gain = (det_high - det_low) / (coil_peak - coil_low)
print det_step_gain

* ripple of det on the unmodulated carrier
meas tran det_top max v(xrx.det) from=53u to=54.9u
meas tran det_bottom min v(xrx.det) from=53u to=54.9u
let det_ripple = det_top - det_bottom
print det_ripple

* 63 % times of the falling and the rising step, the coil's own lag included
let fall_level = det_high - 0.632 * (det_high - det_low)
let rise_level = det_low + 0.632 * (det_high - det_low)
meas tran t_fall when v(xrx.det)=$&fall_level fall=1 from=55u to=69u
meas tran t_rise when v(xrx.det)=$&rise_level rise=1 from=70u to=84u
let fall_time = t_fall - 55u
let rise_time = t_rise - 70u
print fall_time
print rise_time

* droop once the carrier is gone, between 50 and 100 mV below the carrier's level
let droop_start = det_high - 0.05
let droop_end = det_high - 0.10
meas tran t_droop_start when v(xrx.det)=$&droop_start fall=1 from=85u to=92u
meas tran t_droop_end when v(xrx.det)=$&droop_end fall=1 from=85u to=92u
let droop = 0.05 / (t_droop_end - t_droop_start)
print droop

* settle_ctl: end of the power-up hold, end of the one-shot, field's rise
* The hold may still run when the carrier arrives, and field waits for it.
meas tran t_hold when v(xrx.xctl.hold_ramp)=$&vhalf rise=1 from=1u to=92u
meas tran t_shot when v(xrx.settle)=$&vhalf fall=1 from=25.1u to=55u
meas tran t_field when v(field)=$&vhalf rise=1 from=25u to=55u
let shot_time = t_shot - 25u
print t_hold
print t_field
print shot_time
print det_high
print det_idle
.endc
.end
