* prowl-wake lockup: a fast partial drop of the carrier, then the 16-bit pattern 300 us later
.include ../cells/prowl_wake_rx.spice
.include ../cells/rx_core.spice

.param vdd=1.8 coil_vpk=0.3 mod_index=0.1 coil_high=0.4
.param qcoil=20 fcarrier=13.56meg lcoil=1u rcoil=4.26 ctune=135.6p
.param va={coil_vpk/qcoil} vb={coil_vpk/qcoil*(1-mod_index)/(1+mod_index)} vhigh={coil_high/qcoil}

* supply, 1 us ramp
vsup vdd 0 pwl(0 0 1u {vdd})

* trims: trim_os 1000, hys 10, thr 10
xrx rf_in vdd 0 0 0 vdd 0 vdd 0 0 rx_data field vdd 0 prowl_wake_rx

* carrier envelope: 400 mVpk from 25 us, 300 mVpk from 59 to 60 us on,
* pattern 0111 1010 0001 0110 from 359 us, 0 = modulated
venv envelope 0 pwl(
+ 0.0000u 0 25.0000u 0 25.0500u {vhigh} 59.0000u {vhigh} 60.0000u {va} 359.0000u {va}
+ 359.0500u {vb} 368.4395u {vb} 368.4895u {va} 406.1976u {va} 406.2476u {vb} 415.6372u {vb}
+ 415.6872u {va} 425.0767u {va} 425.1267u {vb} 462.8348u {vb} 462.8848u {va} 472.2743u {va}
+ 472.3243u {vb} 481.7139u {vb} 481.7639u {va} 500.5929u {va} 500.6429u {vb} 510.0324u {vb}
+ 510.0824u {va} )

* coil: induced voltage in series with L and R, tuning capacitor across its ends
bemf emf 0 v = v(envelope) * sin(6.283185307 * fcarrier * time)
rcoil emf coil_mid {rcoil}
lcoil coil_mid rf_in {lcoil}
ctune rf_in 0 {ctune}

* digital inputs that read rx_data and field
xload_data rx_data 0 0 vdd vdd rx_data_b sky130_fd_sc_hd__inv_1
xload_field field 0 0 vdd vdd field_b sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(rf_in) v(rx_data) v(field) v(xrx.amp) v(xrx.vcm) v(xrx.vth) v(xrx.settle)
* 4 ns step, chosen by the convergence study of the carrier step (failure note "Margins at a 2 ns step")
tran 4n 525u 0 4n

let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
let tbit = 9.43952802e-6

* field must stay high through the drop
meas tran field_min_v min v(field) from=59u to=525u
print field_min_v

* amp after the drop, parked above vth
meas tran amp_lock find v(xrx.amp) at=100u
meas tran vcm_lock find v(xrx.vcm) at=100u
let lock_mv = 1000 * (amp_lock - vcm_lock)
print lock_mv

* watchdog time, from rx_data reading the drop as a modulated bit to settle closing again
meas tran t_lock when v(rx_data)=$&vhalf fall=1 from=59u to=70u
meas tran t_retrigger when v(xrx.settle)=$&vhalf rise=1 from=70u to=358u
meas tran t_release when v(xrx.settle)=$&vhalf fall=1 from=$&t_retrigger to=358u
let watch_us = 1e6 * (t_retrigger - t_lock)
print watch_us
let release_us = 1e6 * (t_release - 59u)
print release_us

* baseline of amp before the pattern and at the end
meas tran amp_rest find v(xrx.amp) at=358u
meas tran vcm_rest find v(xrx.vcm) at=358u
let baseline_mv = 1000 * (amp_rest - vcm_rest)
print baseline_mv
meas tran amp_end find v(xrx.amp) at=524u
meas tran vcm_end find v(xrx.vcm) at=524u
let baseline_mv = 1000 * (amp_end - vcm_end)
print baseline_mv

* chain delay from the opening modulated bit; a missing edge leaves the nominal 2 us
let t_first_edge = 361u
meas tran t_first_edge when v(rx_data)=$&vhalf fall=1 from=359u to=368u
let delay_us = 1e6 * (t_first_edge - 359u)
print delay_us

* sample each bit at its centre after the chain delay; trip points are vth -+ 40 mV, the design hysteresis
* Each bit counts as an error, and the margin stays negative, until all its samples are measured.
compose sent values 0 1 1 1 1 0 1 0 0 0 0 1 0 1 1 0
let bits = length(sent)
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
echo sent 0111101000010110 as hex 7a16, received word $&word in decimal from $&measured measured bits
.endc
.end
