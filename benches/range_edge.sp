* prowl-wake range edge: the 16-bit pattern in one burst through the coil at coil_vpk
.include ../cells/prowl_wake_rx.spice
.include ../cells/rx_core.spice

.param vdd=1.8 coil_vpk=1.5 mod_index=0.1 thr1=1 thr0=0 sens=0
.param qcoil=20 fcarrier=13.56meg lcoil=1u rcoil=4.26 ctune=135.6p
.param va={coil_vpk/qcoil} vb={coil_vpk/qcoil*(1-mod_index)/(1+mod_index)}

* supply, 1 us ramp
vsup vdd 0 pwl(0 0 1u {vdd})

* threshold select and long range, 1 for vdd, ramped with the supply
vthr1 pin_thr1 0 pwl(0 0 1u {thr1*vdd})
vthr0 pin_thr0 0 pwl(0 0 1u {thr0*vdd})
vsens pin_sens 0 pwl(0 0 1u {sens*vdd})

* trims: trim_os 1000, hys 10
xrx rf_in vdd 0 0 0 vdd 0 pin_thr1 pin_thr0 pin_sens rx_data field vdd 0 prowl_wake_rx

* carrier envelope: on at 25 us, pattern 0111 1010 0001 0110 from 75 us, 0 = modulated
venv envelope 0 pwl(
+ 0.0000u 0 25.0000u 0 25.0500u {va} 75.0000u {va} 75.0500u {vb} 84.4395u {vb} 84.4895u {va}
+ 122.1976u {va} 122.2476u {vb} 131.6372u {vb} 131.6872u {va} 141.0767u {va} 141.1267u {vb}
+ 178.8348u {vb} 178.8848u {va} 188.2743u {va} 188.3243u {vb} 197.7139u {vb} 197.7639u {va}
+ 216.5929u {va} 216.6429u {vb} 226.0324u {vb} 226.0824u {va} )

* coil: induced voltage in series with L and R, tuning capacitor across its ends
bemf emf 0 v = v(envelope) * sin(6.283185307 * fcarrier * time)
rcoil emf coil_mid {rcoil}
lcoil coil_mid rf_in {lcoil}
ctune rf_in 0 {ctune}

* digital inputs that read rx_data and field
xload_data rx_data 0 0 vdd vdd rx_data_b sky130_fd_sc_hd__inv_1
xload_field field 0 0 vdd vdd field_b sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(rf_in) v(rx_data) v(field) v(xrx.settle) v(xrx.det) v(xrx.idle) v(xrx.amp) v(xrx.vcm) v(xrx.vth)
save v(xrx.xdet.gate)
* 4 ns step, chosen by the convergence study of the carrier step (failure note "Margins at a 2 ns step")
tran 4n 232u 0 4n

let vsupply = v(vdd)[length(v(vdd)) - 1]
let vhalf = vsupply / 2
let tbit = 9.43952802e-6

* the pattern, 0 = modulated
compose sent values 0 1 1 1 1 0 1 0 0 0 0 1 0 1 1 0
let bits = length(sent)
let t_on = 25u
let t_pattern = t_on + 50u

* take the coil peak before the pattern and at the end of the four modulated bits 7 to 10
let t_from = t_on + 35u
let t_to = t_pattern - 1u
let t_run_from = t_pattern + 11 * tbit - 4u
let t_run_to = t_pattern + 11 * tbit - 0.5u
meas tran coil_high max v(rf_in) from=$&t_from to=$&t_to
meas tran coil_low max v(rf_in) from=$&t_run_from to=$&t_run_to
let coil_vpk_mv = 1000 * coil_high
print coil_vpk_mv

* take the steps at det and amp over that run, and the gains that they show
let t_from = t_pattern - 5u
let t_to = t_pattern - 0.5u
meas tran det_high avg v(xrx.det) from=$&t_from to=$&t_to
meas tran det_low avg v(xrx.det) from=$&t_run_from to=$&t_run_to
meas tran amp_rest avg v(xrx.amp) from=$&t_from to=$&t_to
meas tran amp_run avg v(xrx.amp) from=$&t_run_from to=$&t_run_to
let det_step_mv = 1000 * (det_high - det_low)
let det_gain = (det_high - det_low) / (coil_high - coil_low)
let amp_step_mv = 1000 * (amp_run - amp_rest)
let stage_gain = (amp_run - amp_rest) / (det_high - det_low)
print det_step_mv
print det_gain
print amp_step_mv
print stage_gain

* find det's headroom, amp's range and the follower gate's swing over the burst
let t_end = t_pattern + 16 * tbit + 4u
meas tran det_max max v(xrx.det) from=$&t_on to=$&t_end
meas tran amp_max max v(xrx.amp) from=$&t_pattern to=$&t_end
meas tran amp_min min v(xrx.amp) from=$&t_pattern to=$&t_end
meas tran gate_max max v(xrx.xdet.gate) from=$&t_on to=$&t_end
meas tran gate_min min v(xrx.xdet.gate) from=$&t_on to=$&t_end
let det_max_mv = 1000 * det_max
let det_headroom_mv = 1000 * (vsupply - det_max)
let amp_high_mv = 1000 * amp_max
let amp_low_mv = 1000 * amp_min
let gate_high_mv = 1000 * gate_max
let gate_low_mv = 1000 * gate_min
print det_max_mv
print det_headroom_mv
print amp_high_mv
print amp_low_mv
print gate_high_mv
print gate_low_mv

* time settle closed after the carrier arrives, and find its last release before the pattern
* The power-up hold still runs when the first burst arrives, so only the last release is taken.
let settle_closed = v(xrx.settle) gt vhalf
meas tran settle_time integ settle_closed from=$&t_on to=$&t_pattern
let settle_closed_us = 1e6 * settle_time
print settle_closed_us
let t_release = t_pattern
meas tran t_release when v(xrx.settle)=$&vhalf fall=last from=$&t_on to=$&t_pattern
let settle_release_us = 1e6 * (t_release - t_on)
print settle_release_us

* baseline of amp before the pattern
meas tran amp_before find v(xrx.amp) at=$&t_to
meas tran vcm_before find v(xrx.vcm) at=$&t_to
let baseline_mv = 1000 * (amp_before - vcm_before)
print baseline_mv

* chain delay from the opening modulated bit; a missing edge leaves the nominal 2 us
let t_first_edge = t_pattern + 2u
let t_to = t_pattern + tbit
meas tran t_first_edge when v(rx_data)=$&vhalf fall=1 from=$&t_pattern to=$&t_to
let delay_us = 1e6 * (t_first_edge - t_pattern)
print delay_us

* sample each bit at its centre after the chain delay; trip points are vth -+ 40 mV, the design hysteresis
* Each bit counts as an error, and the margin stays negative, until all its samples are measured.
let correct = 0
let measured = 0
let smallest = 1
let word = 0
let k = 0
while k < bits
  let t_sample = t_first_edge + (k + 0.5) * tbit
  let sample = -1
  let level = -1
  let trip = -1
  meas tran sample find v(rx_data) at=$&t_sample
  meas tran level find v(xrx.amp) at=$&t_sample
  meas tran trip find v(xrx.vth) at=$&t_sample
  let found = (sample gt -0.5) and (level gt -0.5) and (trip gt -0.5)
  if found
    let measured = measured + 1
    let got = sample gt vhalf
    let want = sent[k]
    if got eq want
      let correct = correct + 1
    end
    if want eq 1
      let distance = trip - 0.04 - level
    else
      let distance = level - trip - 0.04
    end
    if distance lt smallest
      let smallest = distance
    end
    let word = word + got * 2^(bits - 1 - k)
  end
  let k = k + 1
end
let bit_errors = bits - correct
let margin = -1
if measured eq bits
  let margin = smallest
end
let margin_mv = 1000 * margin
print bit_errors
print margin_mv
echo "range edge: sent hex 7a16, received word $&word in decimal from $&measured measured bits"
.endc
.end
