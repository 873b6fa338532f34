* prowl-wake settle controller

.subckt settle_ctl det idle ready settle field ibias vdd vss

* terminate ibias, four fingers of 62.5 nA each
Xterm ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 nf=4 l=4 ad=1.16 as=1.16 pd=10.32 ps=10.32

* sink the comparator tail, four fingers for 250 nA
Xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 nf=4 l=4 ad=1.16 as=1.16 pd=10.32 ps=10.32

* compare det with idle
* 16 um2 a side for about 3 mV of offset sigma, wide for headroom above the tail at ss_cold
Xin_det cmp det src_det vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xin_idle mirror idle tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* shift the trip point
* Half the tail current across about 625 kohm on the det side puts the rising trip point
* near 100 mV above idle.
Xoffset1 src_det offset1 vss sky130_fd_pr__res_high_po w=0.35 l=125
Xoffset2 offset1 offset2 vss sky130_fd_pr__res_high_po w=0.35 l=125
Xoffset3 offset2 offset3 vss sky130_fd_pr__res_high_po w=0.35 l=125
Xoffset4 offset3 hys vss sky130_fd_pr__res_high_po w=0.35 l=125
Xoffset5 hys tail vss sky130_fd_pr__res_high_po w=0.35 l=125

* add hysteresis
* The switch shorts the last bar while field is high, which lowers the trip point by about 20 mV.
Xhys_switch hys field tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load the pair
* long and narrow for strong inversion and a small mirror error
Xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_out cmp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplify to logic levels
* two stacked units sink 31 nA
Xstage2_p stage2 cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xstage2_n1 stage2 ibias stage2_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstage2_n2 stage2_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate field with ready
* The comparator can pulse high while its bias comes up, so field is held low until ready.
Xfield_nand_p1 field_b stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfield_nand_p2 field_b ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfield_nand_n1 field_b stage2 field_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfield_nand_n2 field_mid ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer field
Xfield_inv_p field field_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfield_inv_n field field_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias the sense loads, two stacked units for 31 nA
Xpbias_n1 pbias ibias pbias_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbias_n2 pbias_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Logic gates and switches use 0.5 um channels, because minimum-length devices leak up to
* about 50 nA per gate at ff and 85 C.

* reset the hold ramp while ready is low
Xhold_reset hold_ramp ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* discharge it at 62.5 nA while ready is high
* Two double-width devices in series give one unit's current with half its mismatch.
Xhold_enable hold_ramp ready hold_sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_sink_top hold_sink ibias hold_sink_mid vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xhold_sink_bottom hold_sink_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16

* set the hold, about 0.36 pF
* The ramp falls from vdd to one nmos threshold, so the high MIM corner offsets the
* low supply at ss_cold and the low corner offsets the high supply at ff_hot.
Xhold_cap hold_ramp vss sky130_fd_pr__cap_mim_m3_1 w=13.32 l=13.32

* sense the end of the ramp
Xhold_load hold_sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhold_trip hold_sense hold_ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch the sense node for one clean edge
Xhold_keep hold_sense hold_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_inv_p hold_on hold_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_inv_n hold_on hold_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset the one-shot ramp while field is low
Xshot_reset shot_ramp field vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* discharge it at 62.5 nA while field is high
Xshot_enable shot_ramp field shot_sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshot_sink_top shot_sink ibias shot_sink_mid vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xshot_sink_bottom shot_sink_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16

* set the one-shot, about 0.78 pF
Xshot_cap shot_ramp vss sky130_fd_pr__cap_mim_m3_1 w=19.6 l=19.6

* sense the end of the ramp
* The load is gated by field, so this branch draws nothing while there is no carrier.
Xshot_gate shot_load field_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshot_load shot_sense pbias shot_load vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xshot_trip shot_sense shot_ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch the sense node for one clean edge
Xshot_keep shot_sense shot_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshot_inv_p shot_on shot_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshot_inv_n shot_on shot_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive settle during the hold, or while field is high and the one-shot runs
* At DC the hold ramp sits at vss and, without carrier, the one-shot ramp at vdd,
* so settle is low in the operating point.
Xsettle_p_hold settle hold_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsettle_p_field settle_up field_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsettle_p_shot settle shot_sense settle_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsettle_n_hold settle hold_sense settle_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsettle_n_field settle_down field_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsettle_n_shot settle_down shot_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire load
cw_tail tail vss 3f
cw_src_det src_det vss 2f
cw_offset1 offset1 vss 1f
cw_offset2 offset2 vss 1f
cw_offset3 offset3 vss 1f
cw_hys hys vss 1f
cw_cmp cmp vss 2f
cw_mirror mirror vss 2f
cw_stage2 stage2 vss 2f
cw_stage2_mid stage2_mid vss 1f
cw_field_b field_b vss 2f
cw_field_mid field_mid vss 1f
cw_pbias pbias vss 2f
cw_pbias_mid pbias_mid vss 1f
cw_hold_ramp hold_ramp vss 2f
cw_hold_sink hold_sink vss 1f
cw_hold_sink_mid hold_sink_mid vss 1f
cw_hold_sense hold_sense vss 2f
cw_hold_on hold_on vss 1f
cw_shot_ramp shot_ramp vss 2f
cw_shot_sink shot_sink vss 1f
cw_shot_sink_mid shot_sink_mid vss 1f
cw_shot_load shot_load vss 1f
cw_shot_sense shot_sense vss 2f
cw_shot_on shot_on vss 1f
cw_settle_up settle_up vss 1f
cw_settle_down settle_down vss 1f

.ends settle_ctl
