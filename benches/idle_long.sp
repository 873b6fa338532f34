* prowl-wake idle_long: 1 ms of idle after power-up, then the carrier and the 16-bit pattern
.include ../cells/prowl_wake_rx.spice
.include ../cells/rx_core.spice

.param vdd=1.8 coil_vpk=0.3 mod_index=0.1
.param qcoil=20 fcarrier=13.56meg lcoil=1u rcoil=4.26 ctune=135.6p
.param va={coil_vpk/qcoil} vb={coil_vpk/qcoil*(1-mod_index)/(1+mod_index)}

* supply, 1 us ramp
vsup vdd 0 pwl(0 0 1u {vdd})

* trims: trim_os 1000, hys 10, thr 10
xrx rf_in vdd 0 0 0 vdd 0 vdd 0 0 rx_data field vdd 0 prowl_wake_rx

* carrier envelope: on at 1025 us, pattern 0111 1010 0001 0110 from 1075 us, 0 = modulated
venv envelope 0 pwl(
+ 0.0000u 0 1025.0000u 0 1025.0500u {va} 1075.0000u {va}
+ 1075.0500u {vb} 1084.4395u {vb} 1084.4895u {va} 1122.1976u {va}
+ 1122.2476u {vb} 1131.6372u {vb} 1131.6872u {va} 1141.0767u {va}
+ 1141.1267u {vb} 1178.8348u {vb} 1178.8848u {va} 1188.2743u {va}
+ 1188.3243u {vb} 1197.7139u {vb} 1197.7639u {va} 1216.5929u {va}
+ 1216.6429u {vb} 1226.0324u {vb} 1226.0824u {va} )

* coil: induced voltage in series with L and R, tuning capacitor across its ends
bemf emf 0 v = v(envelope) * sin(6.283185307 * fcarrier * time)
rcoil emf coil_mid {rcoil}
lcoil coil_mid rf_in {lcoil}
ctune rf_in 0 {ctune}

* digital inputs that read rx_data and field
xload_data rx_data 0 0 vdd vdd rx_data_b sky130_fd_sc_hd__inv_1
xload_field field 0 0 vdd vdd field_b sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(rf_in) v(rx_data) v(field) v(xrx.amp) v(xrx.vcm) v(xrx.vth) v(xrx.settle) i(vsup)
tran 2n 1250u 0 2n

let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
let tbit = 9.43952802e-6

* supply current over the idle time, once settle has let go
meas tran idd_idle avg i(vsup) from=500u to=1000u
let idd_ua = -1e6 * idd_idle
print idd_ua

* time field is high before the carrier starts, read at half the supply like rx_data
* A failed measure keeps the value set here, which reads as field high throughout.
let field_early = 1025u
let field_high = v(field) gt vhalf
meas tran field_early integ field_high from=0 to=1025u
let field_early_us = 1e6 * field_early
print field_early_us

* release of settle after power-up
meas tran t_release when v(xrx.settle)=$&vhalf fall=1 from=2u to=1024u
let release_us = 1e6 * t_release
print release_us

* baseline of amp at 100 us, 500 us and just before the carrier
foreach at 100u 500u 1024u
  let amp_idle = 10
  let vcm_idle = 0
  meas tran amp_idle find v(xrx.amp) at=$at
  meas tran vcm_idle find v(xrx.vcm) at=$at
  let baseline_idle_mv = 1000 * (amp_idle - vcm_idle)
  print baseline_idle_mv
end

* baseline of amp before the pattern and at the end
meas tran amp_rest find v(xrx.amp) at=1074u
meas tran vcm_rest find v(xrx.vcm) at=1074u
let baseline_mv = 1000 * (amp_rest - vcm_rest)
print baseline_mv
meas tran amp_end find v(xrx.amp) at=1249u
meas tran vcm_end find v(xrx.vcm) at=1249u
let baseline_mv = 1000 * (amp_end - vcm_end)
print baseline_mv

* chain delay from the opening modulated bit; a missing edge leaves the nominal 2 us
let t_first_edge = 1077u
meas tran t_first_edge when v(rx_data)=$&vhalf fall=1 from=1075u to=1084u
let delay_us = 1e6 * (t_first_edge - 1075u)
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
