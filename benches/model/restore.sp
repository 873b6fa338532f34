* model block run: the restore's transconductance, current limits, offset and pole, enabled by wiring
vsup vdd 0 dc {vdd}

* reference, thr 10, and the bias inputs of the blocks not placed
xref vdd 0 ibias_det ibias_ota ibias_slc ibias_ctl ibias_rst vcm vth ready vdd 0 bias_ref
xn_det ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_ota ibias_ota ibias_ota 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_slc ibias_slc ibias_slc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_ctl ibias_ctl ibias_ctl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amp at vcm plus the swept difference, sum held at vcm as the OTA holds it
vdiff diff 0 dc 0 ac 1
bamp amp 0 v = v(vcm) + v(diff)
bsum sum_hold 0 v = v(vcm)
vsense sum sum_hold dc 0

* rx_data and field high, settle low
xrst amp vcm vdd vdd 0 sum ibias_rst vdd 0 bb_restore
cw_sum sum 0 2f

* pseudo-resistor of the feedback network, amp swept against sum the same way
vsettle settle_low 0 dc 0
vdet det_hold 0 dc 0.7
bamp_pr amp_pr 0 v = v(vcm) + v(diff)
vsense_pr sum_pr sum_hold dc 0
xfb det_hold sum_pr amp_pr settle_low vdd 0 bb_fbnet

* a second feedback network with its det driven and amp held, for Cin; each AC current flows from sum into its sense source
bdet_cin det_cin 0 v = 0.7 + v(diff)
bamp_cin amp_cin 0 v = v(vcm)
vsense_cin sum_cin sum_hold dc 0
xfb_cin det_cin sum_cin amp_cin settle_low vdd 0 bb_fbnet

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=12

* current into sum against amp less vcm
dc vdiff -0.4 0.4 5m
let current = i(vsense)
let pseudo = -i(vsense_pr)
wrdata restore_dc.txt current pseudo

* finely near the balance, for the slope and the offset
dc vdiff -0.02 0.02 0.25m
let current = i(vsense)
wrdata restore_fine.txt current
meas dc restore_zero when i(vsense)=0
print restore_zero

* small-signal transconductance at the balance point
alter vdiff dc = $&restore_zero
ac dec 40 10 10meg
let gm = i(vsense)
let feedback = i(vsense_pr)
let coupling = i(vsense_cin)
wrdata restore_ac.txt gm feedback coupling
.endc
.end
