* model block run: settle_ctl's field trips in det less idle, sens low and high, and its noise at the trip

* supply, 1 us ramp
vsup vdd 0 pwl(0 0 1u {vdd})

* reference, and the bias inputs of the blocks not placed
xref 0 0 ibias_det ibias_ota ibias_slc ibias_ctl ibias_rst vcm vth ready vdd 0 bias_ref
xn_ota ibias_ota ibias_ota 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_slc ibias_slc ibias_slc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector without carrier, for idle; its own det output is left on its hold capacitor
lcoil rf_in coil_mid 1u
rcoil coil_mid 0 4.26
ctune rf_in 0 135.6p
xdet rf_in det_follower idle ibias_det vdd 0 env_det

* det at idle plus the swept offset, through about the follower's output resistance
* The sweep starts at 150 us, after the power-up hold, which waits for a steady supply (until 110 us at ss_cold).
* It rises to 160 mV and falls back with sens low, then to 100 mV and back with sens high, at 0.1 mV/us,
* because the comparator lags a faster ramp: at tt a trip moves up to 2.8 mV from 1 to 0.1 mV/us, and at
* every corner less than 0.3 mV from 0.1 to 0.05 mV/us.
vsweep offset 0 dc 0 ac 1 pwl(0 0 150u 0 1750u 0.16 3350u 0 3400u 0 4400u 0.1 5400u 0)
bdet det_source 0 v = v(idle) + v(offset)
rdet det_source det 50k

* sens, raised with 100 ns edges while field is low
vsens sens_drive 0 dc 0 pwl(0 0 3360u 0 3360.1u {vdd})
rsens sens_drive sens 10k

* settle_ctl with rx_data at the unmodulated level
xctl det idle ready vdd sens settle field ibias_ctl vdd 0 settle_ctl

* the blocks that read det, settle and field, with amp and sum held at vcm
bhold hold 0 v = v(vcm)
xfb det hold hold settle vdd 0 bb_fbnet
xrst hold vcm vdd field settle hold ibias_rst vdd 0 bb_restore
xload_field field 0 0 vdd vdd field_b sky130_fd_sc_hd__inv_1

* estimated wire loads, as in prowl_wake_rx
cw_det det 0 4f
cw_idle idle 0 2f
cw_settle settle 0 2f
cw_ready ready 0 2f
cw_ibias_ctl ibias_ctl 0 2f

* Gear integration, because trapezoidal ringing after each edge of field ripples det and field at 1 us steps.
* No carrier runs here, so its damping of the coil does not matter.
.options method=gear

* start the comparator low, because between its trips the operating point could take either state
.nodeset v(field)=0
.control
set num_threads=1
save v(vdd) v(offset) v(det) v(idle) v(sens) v(field) v(xctl.cmp) v(xctl.hold_ramp)
tran 50n 5410u 0 1u
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
set wr_vecnames
set wr_singlescale
wrdata field_sweep.txt v(offset) v(det) v(idle) v(sens) v(field) v(xctl.cmp) v(xctl.hold_ramp)

* state before each sweep and at the end, as fractions of the supply: hold done, field low
meas tran hold_at_start find v(xctl.hold_ramp) at=150u
meas tran field_at_start find v(field) at=150u
meas tran field_at_sens find v(field) at=3360u
meas tran field_at_end find v(field) at=5400u
let hold_start = hold_at_start / (2 * vhalf)
let field_start = field_at_start / (2 * vhalf)
let field_before_sens = field_at_sens / (2 * vhalf)
let field_end = field_at_end / (2 * vhalf)
print hold_start field_start field_before_sens field_end

* trips with sens low
* det less idle is read from the sweep's source, because field's edge kicks det and idle by a few
* millivolts through the pairs' gates.
meas tran t_on when v(field)=$&vhalf rise=1 from=150u to=1750u
meas tran t_off when v(field)=$&vhalf fall=1 from=1750u to=3350u
meas tran field_on find v(offset) at=$&t_on
meas tran field_off find v(offset) at=$&t_off
print field_on field_off

* trips with sens high
meas tran t_on_sens when v(field)=$&vhalf rise=1 from=3400u to=4400u
meas tran t_off_sens when v(field)=$&vhalf fall=1 from=4400u to=5400u
meas tran field_on_sens find v(offset) at=$&t_on_sens
meas tran field_off_sens find v(offset) at=$&t_off_sens
print field_on_sens field_off_sens

* noise at the comparator's first stage with sens high, 2 mV below the rising trip so that field stays low
* rdet drops to 1 ohm, because the follower's own noise belongs to the noise block run. idle reaches
* both gates, so its noise cancels here too.
let bias = field_on_sens - 0.002
set below = $&bias
let bias = 2 * vhalf
set supply = $&bias
alter vsweep dc = $below
alter vsup dc = $supply
alter vsens dc = $supply
alter rdet = 1
save all
op
let noise_bias_field = v(field) / v(vdd)
let noise_bias_cmp = v(xctl.cmp) / v(vdd)
print noise_bias_field noise_bias_cmp
noise v(xctl.cmp) vsweep dec 20 10 10meg
setplot noise1
set numdgt=12
wrdata field_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
