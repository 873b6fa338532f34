* prowl-wake decode: a 16-bit ASK pattern through the coil
.include ../cells/prowl_wake_rx.spice
.include ../cells/rx_core.spice

.param vdd=1.8 coil_vpk=0.3 mod_index=0.1 thr1=1 thr0=0 sens=0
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
save v(vdd) v(rf_in) v(rx_data) v(field) v(xrx.settle) v(xrx.det) v(xrx.amp) v(xrx.vcm) v(xrx.vth) i(vsup)
* 4 ns step, chosen by the convergence study of the carrier step (failure note "Margins at a 2 ns step")
tran 4n 250u 0 4n

let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
let tbit = 9.43952802e-6

* coil amplitude and supply current
meas tran coil_peak max v(rf_in) from=60u to=74u
let coil_vpk_mv = 1000 * coil_peak
print coil_vpk_mv
meas tran idd_idle avg i(vsup) from=15u to=25u
meas tran idd_receiving avg i(vsup) from=75u to=226u
let idd_ua = -1e6 * idd_idle
print idd_ua
let idd_ua = -1e6 * idd_receiving
print idd_ua

* time field is high before the carrier starts, read at half the supply like rx_data
* A failed measure keeps the value set here, which reads as field high throughout.
let field_early = 25u
let field_high = v(field) gt vhalf
meas tran field_early integ field_high from=0 to=25u
let field_early_us = 1e6 * field_early
print field_early_us

* baseline of amp just before the carrier
let amp_idle = 10
let vcm_idle = 0
meas tran amp_idle find v(xrx.amp) at=24u
meas tran vcm_idle find v(xrx.vcm) at=24u
let baseline_idle_mv = 1000 * (amp_idle - vcm_idle)
print baseline_idle_mv

* baseline of amp before the pattern and at the end
meas tran amp_rest find v(xrx.amp) at=74u
meas tran vcm_rest find v(xrx.vcm) at=74u
let baseline_mv = 1000 * (amp_rest - vcm_rest)
print baseline_mv
meas tran amp_end find v(xrx.amp) at=249u
meas tran vcm_end find v(xrx.vcm) at=249u
let baseline_mv = 1000 * (amp_end - vcm_end)
print baseline_mv

* chain delay from the opening modulated bit; a missing edge leaves the nominal 2 us
let t_first_edge = 77u
meas tran t_first_edge when v(rx_data)=$&vhalf fall=1 from=75u to=84u
let delay_us = 1e6 * (t_first_edge - 75u)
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

* write the datasheet's waveforms into the run folder
set wr_singlescale
set wr_vecnames
wrdata decode_waves.txt v(xrx.det) v(xrx.amp) v(xrx.vcm) v(xrx.vth) v(rx_data) v(field) v(xrx.settle) v(vdd)
.endc
.end
