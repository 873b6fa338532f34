* prowl-wake slicer

.subckt slicer in ref trim_os3 trim_os2 trim_os1 trim_os0 hys1 hys0 out ibias vdd vss

* bias termination
Xterm ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail sources
* two fingers each, 2 x ibias per pair, equal so the hysteresis pair mirrors the main pair
Xtail_main tail_main ibias vss vss sky130_fd_pr__nfet_01v8 w=4 nf=2 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xtail_aux tail_aux ibias vss vss sky130_fd_pr__nfet_01v8 w=4 nf=2 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16

* main input pair
* eight fingers a side, 32 um2 per side, so the slicer adds under 2 mV of offset sigma at amp
Xin mirror in tail_main vss sky130_fd_pr__nfet_01v8 w=16 nf=8 l=2 ad=4.64 as=4.64 pd=36.64 ps=36.64
Xref stage1 ref tail_main vss sky130_fd_pr__nfet_01v8 w=16 nf=8 l=2 ad=4.64 as=4.64 pd=36.64 ps=36.64

* hysteresis pair
* a copy of the main pair, so its input step moves the trip point one for one
Xhys mirror hys_gate tail_aux vss sky130_fd_pr__nfet_01v8 w=16 nf=8 l=2 ad=4.64 as=4.64 pd=36.64 ps=36.64
Xmid stage1 tap_mid tail_aux vss sky130_fd_pr__nfet_01v8 w=16 nf=8 l=2 ad=4.64 as=4.64 pd=36.64 ps=36.64

* load mirror
* long channel keeps its mismatch small at the input
Xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=8 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xload_out stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=8 ad=1.16 as=1.16 pd=9.16 ps=9.16

* second stage
* half a load side against one ibias unit, balanced at the trip point
Xstage2_p stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xstage2_n stage2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverters
* the first one is long to limit crossover current on the slow stage2 edge
Xinv1_p out_b stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv1_n out_b stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv2_p out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv2_n out out_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hysteresis string
* about 1.8 Mohm, 10 kohm per 10 mV step at 1.8 V
Xtop1 vdd top1 vss sky130_fd_pr__res_high_po w=0.35 l=169.66
Xtop2 top1 top2 vss sky130_fd_pr__res_high_po w=0.35 l=169.66
Xtop3 top2 top3 vss sky130_fd_pr__res_high_po w=0.35 l=169.66
Xtop4 top3 top4 vss sky130_fd_pr__res_high_po w=0.35 l=169.66
Xtop5 top4 tap_hi50 vss sky130_fd_pr__res_high_po w=0.35 l=169.66
Xhi50 tap_hi50 tap_hi40 vss sky130_fd_pr__res_high_po w=0.35 l=9.07
Xhi40 tap_hi40 tap_hi30 vss sky130_fd_pr__res_high_po w=0.35 l=9.07
Xhi30 tap_hi30 tap_hi20 vss sky130_fd_pr__res_high_po w=0.35 l=9.07
Xhi20a tap_hi20 hi10 vss sky130_fd_pr__res_high_po w=0.35 l=9.07
Xhi20b hi10 tap_mid vss sky130_fd_pr__res_high_po w=0.35 l=9.07
Xlo20b tap_mid lo10 vss sky130_fd_pr__res_high_po w=0.35 l=9.07
Xlo20a lo10 tap_lo20 vss sky130_fd_pr__res_high_po w=0.35 l=9.07
Xlo30 tap_lo20 tap_lo30 vss sky130_fd_pr__res_high_po w=0.35 l=9.07
Xlo40 tap_lo30 tap_lo40 vss sky130_fd_pr__res_high_po w=0.35 l=9.07
Xlo50 tap_lo40 tap_lo50 vss sky130_fd_pr__res_high_po w=0.35 l=9.07
Xbottom5 tap_lo50 bottom4 vss sky130_fd_pr__res_high_po w=0.35 l=169.66
Xbottom4 bottom4 bottom3 vss sky130_fd_pr__res_high_po w=0.35 l=169.66
Xbottom3 bottom3 bottom2 vss sky130_fd_pr__res_high_po w=0.35 l=169.66
Xbottom2 bottom2 bottom1 vss sky130_fd_pr__res_high_po w=0.35 l=169.66
Xbottom1 bottom1 vss vss sky130_fd_pr__res_high_po w=0.35 l=169.66

* select inverters
Xhys0_p hys0_b hys0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhys0_n hys0_b hys0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhys1_p hys1_b hys1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhys1_n hys1_b hys1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsign_p sign_b trim_os3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsign_n sign_b trim_os3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* upper tap select by hys0, then hys1
Xsel_hi20_n hi_a hys0_b tap_hi20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_hi20_p hi_a hys0 tap_hi20 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_hi30_n hi_a hys0 tap_hi30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_hi30_p hi_a hys0_b tap_hi30 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_hi40_n hi_b hys0_b tap_hi40 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_hi40_p hi_b hys0 tap_hi40 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_hi50_n hi_b hys0 tap_hi50 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_hi50_p hi_b hys0_b tap_hi50 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_hi_a_n hi_sel hys1_b hi_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_hi_a_p hi_sel hys1 hi_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_hi_b_n hi_sel hys1 hi_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_hi_b_p hi_sel hys1_b hi_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* lower tap select by hys0, then hys1
Xsel_lo20_n lo_a hys0_b tap_lo20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_lo20_p lo_a hys0 tap_lo20 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_lo30_n lo_a hys0 tap_lo30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_lo30_p lo_a hys0_b tap_lo30 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_lo40_n lo_b hys0_b tap_lo40 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_lo40_p lo_b hys0 tap_lo40 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_lo50_n lo_b hys0 tap_lo50 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_lo50_p lo_b hys0_b tap_lo50 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_lo_a_n lo_sel hys1_b lo_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_lo_a_p lo_sel hys1 lo_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_lo_b_n lo_sel hys1 lo_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_lo_b_p lo_sel hys1_b lo_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hysteresis feedback
* out high means in is below ref, so the pair gate takes the lower tap and the trip point moves up
Xfb_lo_n hys_gate out lo_sel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfb_lo_p hys_gate out_b lo_sel vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfb_hi_n hys_gate out_b hi_sel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfb_hi_p hys_gate out hi_sel vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* offset trim sources
* binary weights of about ibias/16, each behind its own magnitude switch
Xtrim_src0 trim_unit0 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtrim_src1 trim_unit1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrim_src2 trim_unit2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtrim_sw0 trim_sum trim_os0 trim_unit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim_sw1 trim_sum trim_os1 trim_unit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim_sw2 trim_sum trim_os2 trim_unit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* offset trim sign
* trim_os3 high pulls on the in side and lowers both trip points
Xsign_neg mirror trim_os3 trim_sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsign_pos stage1 sign_b trim_sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends slicer
