* prowl-wake drift: the 16-bit pattern after the carrier amplitude drifts slowly, up and down
.include ../cells/rx_core.spice

.param vdd=1.8 coil_vpk=0.3 mod_index=0.1
.param gain_det=0.72 det_rest=0.9 rdet=50k
.param det_step={gain_det*2*coil_vpk*mod_index/(1+mod_index)}
.param drift=-0.072
.param det_end={det_rest+drift}
.param t_ramp=40u t_flat=20.04m t_pat=20.1m tbit=9.43952802u

* supply, 1 us ramp
vsup vdd 0 pwl(0 0 1u {vdd})

* det: rest, a 20 ms drift of the carrier (100 mVpk at the coil), then 0111 1010 0001 0110 (0 = modulated)
vdet det_src 0 pwl(0 {det_rest} {t_ramp} {det_rest} {t_flat} {det_end} {t_pat} {det_end}
+ {t_pat+0.25u} {det_end-det_step} {t_pat+1*tbit-0.25u} {det_end-det_step} {t_pat+1*tbit+0.25u} {det_end}
+ {t_pat+5*tbit-0.25u} {det_end} {t_pat+5*tbit+0.25u} {det_end-det_step} {t_pat+6*tbit-0.25u} {det_end-det_step} {t_pat+6*tbit+0.25u} {det_end}
+ {t_pat+7*tbit-0.25u} {det_end} {t_pat+7*tbit+0.25u} {det_end-det_step} {t_pat+11*tbit-0.25u} {det_end-det_step} {t_pat+11*tbit+0.25u} {det_end}
+ {t_pat+12*tbit-0.25u} {det_end} {t_pat+12*tbit+0.25u} {det_end-det_step} {t_pat+13*tbit-0.25u} {det_end-det_step} {t_pat+13*tbit+0.25u} {det_end}
+ {t_pat+15*tbit-0.25u} {det_end} {t_pat+15*tbit+0.25u} {det_end-det_step} {t_pat+16*tbit-0.25u} {det_end-det_step} {t_pat+16*tbit+0.25u} {det_end} )

* det through the detector's output resistance and hold capacitor
rdet det_src det {rdet}
cdet det 0 2p

* settle closed until 20 us, then one settle only; carrier present throughout
vsettle settle 0 pwl(0 0 0.5u {vdd} 20u {vdd} 20.05u 0)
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
cw_ibias_rst ibias_rst 0 2f

xload_data rx_data 0 0 vdd vdd rx_data_b sky130_fd_sc_hd__inv_1

.control
save v(det_src) v(amp) v(vcm) v(vth) v(rx_data) v(vdd)

* Each bit counts as an error, and the margin stays negative, until all its samples are measured.
let bits = 32
let correct = 0
let measured = 0
let smallest = 1

* the carrier falls, then rises, by 100 mVpk over 20 ms
foreach direction -0.072 0.072
  echo "drift: det moves by $direction V over 20 ms"
  alterparam drift = $direction
  reset
  tran 0.1u 20.3m 0 0.5u

  let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
  let tbit = 9.43952802e-6
  meas tran det_high find v(det_src) at=20.09m
  meas tran det_low find v(det_src) at=20.1047m
  let det_mid = 0.5 * (det_high + det_low)

  * baseline of amp at the end of the drift
  meas tran amp_rest find v(amp) at=20.09m
  meas tran vcm_rest find v(vcm) at=20.09m
  let baseline_mv = 1000 * (amp_rest - vcm_rest)
  print baseline_mv

  * sample each bit 1.5 us after its centre, near the chain delay that decode measures
  let k = 0
  while k lt 16
    let t_sent = 20.1m + (k + 0.5) * tbit
    let t_sample = t_sent + 1.5u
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
end

let bit_errors = bits - correct
let margin = -1
if measured eq bits
  let margin = smallest
end
let margin_mv = 1000 * margin
print bit_errors
print margin_mv
.endc
.end
