* prowl-wake history: bits after a long modulated run and in a balanced stream
.include ../cells/rx_core.spice
.include history_stimulus.spice

.param vdd=1.8 coil_vpk=0.3 mod_index=0.1
.param gain_det=0.72 det_rest=0.9 rdet=50k
.param det_step={gain_det*2*coil_vpk*mod_index/(1+mod_index)}

* supply, 1 us ramp
vsup vdd 0 pwl(0 0 1u {vdd})

* det through the detector's output resistance and hold capacitor
rdet det_src det {rdet}
cdet det 0 2p

* settle closed until 20 us, inside the opening modulated bits
vsettle settle 0 pwl(0 0 0.5u {vdd} 20u {vdd} 20.05u 0)

* carrier present throughout, as field reports it
vfield field 0 pwl(0 0 0.5u {vdd})

xfb det sum amp settle vdd 0 bb_fbnet
xcore sum vcm amp vth vdd 0 0 0 vdd 0 rx_data ibias_ota ibias_slc vdd 0 rx_core
xrst amp vcm rx_data field settle sum ibias_rst vdd 0 bb_restore
xref vdd 0 ibias_det ibias_ota ibias_slc ibias_ctl ibias_rst vcm vth ready vdd 0 bias_ref

* the other blocks' bias inputs
xn_det ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_ctl ibias_ctl ibias_ctl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads, as in prowl_wake_rx
cw_det det 0 4f
cw_sum sum 0 2f
cw_amp amp 0 4f
cw_vcm vcm 0 3f
cw_vth vth 0 3f

xload_data rx_data 0 0 vdd vdd rx_data_b sky130_fd_sc_hd__inv_1

.control
save v(det_src) v(amp) v(vcm) v(vth) v(rx_data) v(vdd)
tran 20n 652u 0 50n

let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
let tbit = 9.43952802e-6
let det_mid = 0.5 * (vecmax(v(det_src)) + vecmin(v(det_src)))

* chain delay
* The opening bits read as unmodulated until the stage recovers, so no edge marks the delay.
* Sample 1.5 us after each bit centre, near the chain delay that decode measures.
let delay = 1.5u

* sample bits 4 to 66 at their centres, after the chain delay
* Each bit counts as an error, and the margin stays negative, until all its samples are measured.
let bits = 63
let correct = 0
let measured = 0
let smallest = 1
let k = 4
while k lt 67
  let t_sent = (k + 0.5) * tbit
  let t_sample = t_sent + delay
  let sent = -1
  let sample = -1
  let level = -1
  let trip = -1
  meas tran sent find v(det_src) at=$&t_sent
  meas tran sample find v(rx_data) at=$&t_sample
  meas tran level find v(amp) at=$&t_sample
  meas tran trip find v(vth) at=$&t_sample
  let found = (sent gt -0.5) and (sample gt -0.5) and (level gt -0.5) and (trip gt -0.5)
  if found
    let measured = measured + 1
    let want = sent gt det_mid
    let got = sample gt vhalf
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

* rest of amp before the first bit and after the last
meas tran amp_rest find v(amp) at=37u
meas tran vcm_rest find v(vcm) at=37u
let baseline_mv = 1000 * (amp_rest - vcm_rest)
print baseline_mv
meas tran amp_end find v(amp) at=650u
meas tran vcm_end find v(vcm) at=650u
let baseline_mv = 1000 * (amp_end - vcm_end)
print baseline_mv
.endc
.end
