* prowl-wake modulated_run: sixteen modulated bits, then unmodulated bits, through the coil
.include ../cells/prowl_wake_rx.spice
.include ../cells/rx_core.spice
.include modulated_run_stimulus.spice

.param vdd=1.8 coil_vpk=0.3 mod_index=0.05 thr1=0 thr0=0
.param qcoil=20 fcarrier=13.56meg lcoil=1u rcoil=4.26 ctune=135.6p
.param va={coil_vpk/qcoil} vb={coil_vpk/qcoil*(1-mod_index)/(1+mod_index)}

* supply, 1 us ramp
vsup vdd 0 pwl(0 0 1u {vdd})

* threshold select, 1 for vdd, ramped with the supply
vthr1 pin_thr1 0 pwl(0 0 1u {thr1*vdd})
vthr0 pin_thr0 0 pwl(0 0 1u {thr0*vdd})

* trims: trim_os 1000, hys 10
xrx rf_in vdd 0 0 0 vdd 0 pin_thr1 pin_thr0 0 rx_data field vdd 0 prowl_wake_rx

* coil: induced voltage in series with L and R, tuning capacitor across its ends
bemf emf 0 v = v(envelope) * sin(6.283185307 * fcarrier * time)
rcoil emf coil_mid {rcoil}
lcoil coil_mid rf_in {lcoil}
ctune rf_in 0 {ctune}

* digital inputs that read rx_data and field
xload_data rx_data 0 0 vdd vdd rx_data_b sky130_fd_sc_hd__inv_1
xload_field field 0 0 vdd vdd field_b sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(rf_in) v(rx_data) v(xrx.amp) v(xrx.vcm) v(xrx.vth)
* 4 ns step, chosen by the convergence study of the carrier step (failure note "Margins at a 2 ns step")
tran 4n 342u 0 4n

let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
let tbit = 9.43952802e-6
let t_start = 75u
let missing = -1000

* coil amplitude
let coil_peak = missing
meas tran coil_peak max v(rf_in) from=60u to=74u
let coil_vpk_mv = 1000 * coil_peak
print coil_vpk_mv

* chain delay from the first modulated edge; a missing edge leaves the nominal 1.6 us
let t_edge = t_start + 2 * tbit
let t_edge_end = t_edge + tbit
let t_first_edge = t_edge + 1.6u
meas tran t_first_edge when v(rx_data)=$&vhalf fall=1 from=$&t_edge to=$&t_edge_end
let delay_us = 1e6 * (t_first_edge - t_edge)
print delay_us

* sample each bit at its centre after the chain delay; trip points are vth -+ 40 mV, the design hysteresis
* Each bit counts as an error until all of its measures return and it reads right, so a run that stops early fails.
compose sent values 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 0 1 0 1 1 0
let bits = length(sent)
let bit_errors = bits
let margin = -1
let checked = 0
let run_first = missing
let run_last = missing
let k = 0
while k < bits
  let t_sample = t_start + (k + 0.5) * tbit + t_first_edge - t_edge
  let sample = missing
  let level = missing
  let trip = missing
  let rest = missing
  meas tran sample find v(rx_data) at=$&t_sample
  meas tran level find v(xrx.amp) at=$&t_sample
  meas tran trip find v(xrx.vth) at=$&t_sample
  meas tran rest find v(xrx.vcm) at=$&t_sample
  if (sample gt missing) and (level gt missing) and (trip gt missing) and (rest gt missing)
    let got = sample gt vhalf
    let want = sent[k]
    if got eq want
      let bit_errors = bit_errors - 1
    end
    if want eq 1
      let distance = trip - 0.04 - level
    else
      let distance = level - trip - 0.04
    end
    if (checked eq 0) or (distance lt margin)
      let margin = distance
    end
    let checked = checked + 1
    if k eq 2
      let run_first = level - rest
    end
    if k eq 17
      let run_last = level - rest
    end
  end
  let k = k + 1
end
let margin_mv = 1000 * margin
print bit_errors
print margin_mv

* rise of amp less vcm over the modulated run, between the centres of its first and last bits
if (run_first gt missing) and (run_last gt missing)
  let run_rise_mv = 1000 * (run_last - run_first)
  print run_rise_mv
else
  echo "modulated_run: amp was not measured at both ends of the run"
end
.endc
.end
