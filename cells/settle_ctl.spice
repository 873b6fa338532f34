* prowl-wake settle controller

.subckt settle_ctl det idle ready rx_data sens settle field ibias vdd vss

* terminate ibias, four fingers of 62.5 nA each
Xterm ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 nf=4 l=4 ad=1.16 as=1.16 pd=10.32 ps=10.32

* sink the comparator tail, four fingers for 250 nA
Xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 nf=4 l=4 ad=1.16 as=1.16 pd=10.32 ps=10.32

* compare det with idle
* 64 um2 a side for about 0.7 mV of offset sigma, wide for headroom above the tail at ss_cold
Xin_det cmp det src_det vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xin_idle mirror idle tail vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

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

* lower the rising trip for long range
* With sens high the switch shorts the middle three bars. Its on-resistance is part of the trip:
* the long channel adds about 4 mV to the two bars that remain, which centres the rising trip
* point near 44 mV above idle and leaves the falling one near 26 mV. sens is static and set
* while field is low.
Xsens_switch offset1 sens hys vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load the pair
* long and narrow for strong inversion and a small mirror error
Xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_out cmp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplify to logic levels
* two stacked units sink 31 nA
Xstage2_p stage2 cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xstage2_n1 stage2 ibias stage2_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstage2_n2 stage2_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer the carrier decision
Xcarrier_b_p carrier_b stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcarrier_b_n carrier_b stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcarrier_p carrier carrier_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcarrier_n carrier carrier_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate field with ready and the end of the power-up hold
* The comparator reads a carrier while its bias is still coming up, which lasts past ready,
* so field also waits for a hold that only runs on bias current.
Xfield_nand_p1 field_b stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfield_nand_p2 field_b hold_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfield_nand_p3 field_b ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfield_nand_n1 field_b stage2 field_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfield_nand_n2 field_mid hold_ramp field_mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfield_nand_n3 field_mid2 ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer field
Xfield_inv_p field field_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfield_inv_n field field_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sink the rest comparator tail, two fingers for 125 nA
Xrest_tail rest_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16

* compare det with idle less about 10 mV
* det lags idle by the charge still flowing into the detector's gate network, so det near idle
* means that network, and the bias behind it, have settled.
* 32 um2 a side for about 2 mV of offset sigma
Xrest_in_det rest_cmp det rest_tail vss sky130_fd_pr__nfet_01v8 w=16 nf=2 l=2 ad=4.64 as=4.64 pd=34.32 ps=34.32
Xrest_in_idle rest_mirror idle rest_src vss sky130_fd_pr__nfet_01v8 w=16 nf=2 l=2 ad=4.64 as=4.64 pd=34.32 ps=34.32
Xrest_offset rest_src rest_tail vss sky130_fd_pr__res_high_po w=0.35 l=160

* load the rest pair
Xrest_load_diode rest_mirror rest_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrest_load_out rest_cmp rest_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplify to logic levels, 31 nA
Xrest_stage2_p rest rest_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrest_stage2_n1 rest ibias rest_stage2_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrest_stage2_n2 rest_stage2_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense a rising supply
* A 1 ms ramp drives about 2.4 nA through the 1.5 pF into the diode, and its mirror
* multiplies that by four against about 4 nA, so steady stays low until the ramp ends.
Xslope_cap slope vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
Xslope_diode slope slope vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xslope_mirror steady slope vss vss sky130_fd_pr__nfet_01v8 w=4 nf=4 l=4 ad=1.16 as=1.16 pd=10.32 ps=10.32

* pull steady up with an eighth of 31 nA
Xsteady1 steady1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteady2 steady2 pbias steady1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteady3 steady3 pbias steady2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteady4 steady4 pbias steady3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteady5 steady5 pbias steady4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteady6 steady6 pbias steady5 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteady7 steady7 pbias steady6 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteady8 steady pbias steady7 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* allow the hold once det is at rest and the supply steady, or once a carrier is seen
* With a carrier the restore follows what is still settling, and the pattern may come soon.
Xallow_p1 allow_b rest vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xallow_p2 allow_up steady vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xallow_p3 allow_b carrier allow_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xallow_n1 allow_b rest allow_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xallow_n2 allow_down steady vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xallow_n3 allow_down carrier vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xallow_inv_p allow allow_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xallow_inv_n allow allow_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* run the power-up hold while ready and allowed, and keep it done until ready falls
Xrun_p1 run_b ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrun_p2 run_up hold_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrun_p3 run_b allow run_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrun_n1 run_b ready run_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun_n2 run_down hold_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun_n3 run_down allow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun_inv_p run run_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrun_inv_n run run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias the sense loads, two stacked units for 31 nA
Xpbias_n1 pbias ibias pbias_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbias_n2 pbias_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Logic gates and switches use 0.5 um channels, because minimum-length devices leak up to
* about 50 nA per gate at ff and 85 C.

* clear the hold ramp until the hold may run
Xhold_clear hold_ramp run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* charge it at 31 nA while the hold runs
* The ramp rises from vss, so an uncharged capacitor reads as a hold not yet done whatever the
* logic does at a low supply, where ready can rise before the logic works (0.4 V at ff_hot on a
* 1 ms ramp). The gates that read it switch near half the supply, and the ramp keeps rising to vdd.
Xhold_source hold_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhold_enable hold_ramp run_b hold_feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set the hold, about 0.36 pF
Xhold_cap hold_ramp vss sky130_fd_pr__cap_mim_m3_1 w=13.32 l=13.32

* buffer the end of the hold for settle, long first stage against crossover current
Xhold_done_b_p hold_done_b hold_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_done_b_n hold_done_b hold_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_done_p hold_done hold_done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_done_n hold_done hold_done_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset the one-shot ramp while no carrier is seen
Xshot_reset shot_ramp carrier vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* discharge it at 62.5 nA while the carrier is seen
Xshot_enable shot_ramp carrier shot_sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshot_sink_top shot_sink ibias shot_sink_mid vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xshot_sink_bottom shot_sink_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16

* set the one-shot, about 0.78 pF
Xshot_cap shot_ramp vss sky130_fd_pr__cap_mim_m3_1 w=19.6 l=19.6

* sense the end of the ramp
* The load is gated by the carrier, so this branch draws nothing while there is none.
Xshot_gate shot_load carrier_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshot_load shot_sense pbias shot_load vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xshot_trip shot_sense shot_ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch the sense node for one clean edge
Xshot_keep shot_sense shot_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshot_inv_p shot_on shot_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshot_inv_n shot_on shot_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive settle during the hold, or while the carrier is seen and the one-shot runs
* At DC the hold ramp sits at vdd and, without carrier, the one-shot ramp at vdd,
* so settle is low in the operating point.
Xsettle_p_hold settle hold_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsettle_p_carrier settle_up carrier_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsettle_p_shot settle shot_sense settle_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsettle_n_hold settle hold_done settle_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsettle_n_carrier settle_down carrier_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsettle_n_shot settle_down shot_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* watchdog: count while field is high and rx_data reads a modulated bit
Xrx_b_p rx_b rx_data vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrx_b_n rx_b rx_data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwatch_nand_p1 watch_b rx_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwatch_nand_p2 watch_b field vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwatch_nand_n1 watch_b rx_b watch_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwatch_nand_n2 watch_mid field vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwatch_p watch watch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwatch_n watch watch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set the watchdog's start level, one nmos threshold at 31 nA
Xwatch_start_load watch_start pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwatch_start watch_start watch_start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold the ramp at the start level while the watchdog is idle
Xwatch_reset watch_ramp watch_b watch_start vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* charge it at about 4 nA while it counts
* Eight units in series give an eighth of the 31 nA sense current.
Xwatch_charge1 watch_charge1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwatch_charge2 watch_charge2 pbias watch_charge1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwatch_charge3 watch_charge3 pbias watch_charge2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwatch_charge4 watch_charge4 pbias watch_charge3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwatch_charge5 watch_charge5 pbias watch_charge4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwatch_charge6 watch_charge6 pbias watch_charge5 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwatch_charge7 watch_charge7 pbias watch_charge6 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwatch_charge8 watch_charge8 pbias watch_charge7 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwatch_charge_gate watch_ramp watch_b watch_charge8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set the count with an nmos gate, about 1.4 pF in inversion
* A MIM capacitor follows the kit's capacitor corner, which moves with the resistor corner,
* so the count would spread over the corners more than twice as widely.
Xwatch_cap vss watch_ramp vss vss sky130_fd_pr__nfet_01v8 w=13 l=13 ad=3.77 as=3.77 pd=26.58 ps=26.58

* raise the trip device's source by 250 nA in 2 Mohm while the watchdog counts
* The trip level is then the start level plus this drop, so the count scales with the poly
* resistor and the gate capacitance and not with the supply or the threshold.
Xwatch_ref_src watch_ref_src pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=8 l=4 ad=2.32 as=2.32 pd=20.64 ps=20.64
Xwatch_ref_gate watch_ref watch_b watch_ref_src vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwatch_ref_bar1 watch_ref watch_ref1 vss sky130_fd_pr__res_high_po w=0.35 l=125
Xwatch_ref_bar2 watch_ref1 watch_ref2 vss sky130_fd_pr__res_high_po w=0.35 l=125
Xwatch_ref_bar3 watch_ref2 watch_ref3 vss sky130_fd_pr__res_high_po w=0.35 l=125
Xwatch_ref_bar4 watch_ref3 watch_ref4 vss sky130_fd_pr__res_high_po w=0.35 l=125
Xwatch_ref_bar5 watch_ref4 watch_ref5 vss sky130_fd_pr__res_high_po w=0.35 l=125
Xwatch_ref_bar6 watch_ref5 watch_ref6 vss sky130_fd_pr__res_high_po w=0.35 l=125
Xwatch_ref_bar7 watch_ref6 watch_ref7 vss sky130_fd_pr__res_high_po w=0.35 l=125
Xwatch_ref_bar8 watch_ref7 watch_ref8 vss sky130_fd_pr__res_high_po w=0.35 l=125
Xwatch_ref_bar9 watch_ref8 watch_ref9 vss sky130_fd_pr__res_high_po w=0.35 l=125
Xwatch_ref_bar10 watch_ref9 watch_ref10 vss sky130_fd_pr__res_high_po w=0.35 l=125
Xwatch_ref_bar11 watch_ref10 watch_ref11 vss sky130_fd_pr__res_high_po w=0.35 l=125
Xwatch_ref_bar12 watch_ref11 watch_ref12 vss sky130_fd_pr__res_high_po w=0.35 l=125
Xwatch_ref_bar13 watch_ref12 watch_ref13 vss sky130_fd_pr__res_high_po w=0.35 l=125
Xwatch_ref_bar14 watch_ref13 watch_ref14 vss sky130_fd_pr__res_high_po w=0.35 l=125
Xwatch_ref_bar15 watch_ref14 watch_ref15 vss sky130_fd_pr__res_high_po w=0.35 l=125
Xwatch_ref_bar16 watch_ref15 vss vss sky130_fd_pr__res_high_po w=0.35 l=125

* sense the end of the count, at twice the start level's current
* The margin keeps the trip device below its load when counting starts, while watch_ref
* is still rising from vss.
Xwatch_load watch_sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xwatch_trip watch_sense watch_ramp watch_ref vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch it low, and clear it while the watchdog is idle
Xwatch_fire_p watch_fire watch_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwatch_fire_n watch_fire watch_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwatch_keep watch_sense watch_fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwatch_clear watch_sense watch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* restart the one-shot once the count ends
* settle then returns amp to vcm, rx_data reads the carrier and the watchdog clears.
Xwatch_retrigger shot_ramp watch_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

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
cw_hold_feed hold_feed vss 1f
cw_hold_done_b hold_done_b vss 1f
cw_hold_done hold_done vss 1f
cw_shot_ramp shot_ramp vss 2f
cw_shot_sink shot_sink vss 1f
cw_shot_sink_mid shot_sink_mid vss 1f
cw_shot_load shot_load vss 1f
cw_shot_sense shot_sense vss 2f
cw_shot_on shot_on vss 1f
cw_settle_up settle_up vss 1f
cw_settle_down settle_down vss 1f
cw_carrier_b carrier_b vss 1f
cw_carrier carrier vss 2f
cw_rest_tail rest_tail vss 2f
cw_rest_src rest_src vss 1f
cw_rest_cmp rest_cmp vss 2f
cw_rest_mirror rest_mirror vss 2f
cw_rest rest vss 2f
cw_rest_stage2_mid rest_stage2_mid vss 1f
cw_field_mid2 field_mid2 vss 1f
cw_slope slope vss 2f
cw_steady steady vss 2f
cw_allow_b allow_b vss 1f
cw_allow_up allow_up vss 1f
cw_allow_down allow_down vss 1f
cw_allow allow vss 1f
cw_run_b run_b vss 1f
cw_run_up run_up vss 1f
cw_run_down run_down vss 1f
cw_run run vss 2f
cw_rx_b rx_b vss 1f
cw_watch_b watch_b vss 2f
cw_watch_mid watch_mid vss 1f
cw_watch watch vss 1f
cw_watch_start watch_start vss 1f
cw_watch_ramp watch_ramp vss 2f
cw_watch_charge8 watch_charge8 vss 1f
cw_watch_ref_src watch_ref_src vss 1f
cw_watch_ref watch_ref vss 2f
cw_watch_sense watch_sense vss 2f
cw_watch_fire watch_fire vss 1f

.ends settle_ctl
