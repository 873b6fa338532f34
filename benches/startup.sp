* prowl-wake startup: bias_ref from supply ramps and from the zero-current state
.include ../cells/bias_ref.spice

.param vdd=1.8
.param ramp=1u held=0

* supply ramps from 0, or sits at vdd from t = 0 when held = 1
vsup vdd 0 pwl(0 {held*vdd} {ramp} {vdd})

* reference at thr 10
xref vdd 0 ibias_det ibias_ota ibias_slc ibias_ctl ibias_rst vcm vth ready vdd 0 bias_ref

* bias terminations of the blocks, each behind a current probe
vprobe_det ibias_det det_gate 0
xload_det det_gate det_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
vprobe_ota ibias_ota ota_gate 0
xload_ota ota_gate ota_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vprobe_slc ibias_slc slc_gate 0
xload_slc slc_gate slc_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe_ctl ibias_ctl ctl_gate 0
xload_ctl ctl_gate ctl_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vprobe_rst ibias_rst rst_gate 0
xload_rst rst_gate rst_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate loads on vcm and vth
xload_vcm_p vdd vcm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_vcm_n 0 vcm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_vth_p vdd vth vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_vth_n 0 vth 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* logic input on ready
xload_ready_p ready_b ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_ready_n ready_b ready 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads, as in prowl_wake_rx
cw_ibias_det ibias_det 0 2f
cw_ibias_ota ibias_ota 0 3f
cw_ibias_slc ibias_slc 0 3f
cw_ibias_ctl ibias_ctl 0 2f
cw_ibias_rst ibias_rst 0 2f
cw_vcm vcm 0 3f
cw_vth vth 0 3f
cw_ready ready 0 2f

* start-up device copy
* The cell has no probe inside, and the deck must still run with Xstart deleted, so a copy of Xstart
* (keep its size in step) is driven from the nodes of the real one and its current is read instead.
estart_gate start_gate 0 xref.locked 0 1
estart_drain start_drain 0 xref.cascode_n 0 1
vprobe_start vdd start_source 0
xstart_copy start_drain start_gate start_source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* zero-current state
* The pair's gate is held at vss for the operating point and released at t = 0. On a ramp it is 0 there anyway.
.ic v(xref.gate_n)=0

* Gear integration, because trapezoidal ringing after the start-up edge leaves the probe currents alternating by 10%.
.options method=gear

.control
save v(vdd) v(ready) i(vprobe_ota) i(vprobe_start)

* time each start
* t_start is the later of the ota bias entering 5% of its final value for good and ready rising.
* The slow ramp is timed from its end, as the bias follows the supply while it rises.
* ready still low at the end of a run reads as 1000 us.
foreach case 1 2 3
  if $case eq 1
    echo "startup: 1 us ramp"
    alterparam ramp=1u
    alterparam held=0
    set origin = 0 tstep = 10n tstop = 40u tmax = 20n
  end
  if $case eq 2
    echo "startup: 1 ms ramp"
    alterparam ramp=1m
    alterparam held=0
    set origin = 1m tstep = 1u tstop = 1.04m tmax = 2u
  end
  if $case eq 3
    echo "startup: zero-current state at full supply"
    alterparam ramp=1u
    alterparam held=1
    set origin = 0 tstep = 10n tstop = 40u tmax = 20n
  end
  reset
  tran $tstep $tstop 0 $tmax

  * find the last sample outside 5% and the last with ready low
  let last = length(time) - 1
  let i_ota = i(vprobe_ota)
  let outside = abs(i_ota - i_ota[last]) gt 0.05 * abs(i_ota[last])
  let ready_low = v(ready) lt 0.5 * v(vdd)[last]
  let t_end = vecmax(time * outside)
  let t_ready = vecmax(time * ready_low)
  if t_ready gt t_end
    let t_end = t_ready
  end
  let t_start_us = 0
  if t_end gt $origin
    let t_start_us = 1e6 * (t_end - $origin)
  end
  if ready_low[last] eq 1
    let t_start_us = 1000
  end
  print t_start_us
end

* report the start-up current once locked, at the end of the zero-current run
let i_startup_na = 1e9 * abs(i(vprobe_start)[last])
print i_startup_na
.endc
.end
