* prowl-wake bias reference

.subckt bias_ref thr1 thr0 ibias_det ibias_ota ibias_slc ibias_ctl ibias_rst vcm vth ready vdd vss

* beta-multiplier pair
* 1:8 fingers at 500 nA a branch, 70 mV apart in Vgs
Xpair_unit gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_wide drain_wide gate_n source_wide vss sky130_fd_pr__nfet_01v8 w=40 nf=8 l=2 ad=11.6 as=11.6 pd=84.64 ps=84.64

* degeneration, 140 kohm
Xdegen1 source_wide degen_mid vss sky130_fd_pr__res_high_po w=0.35 l=71.5
Xdegen2 degen_mid vss vss sky130_fd_pr__res_high_po w=0.35 l=71.5

* pair cascodes
* The stacked diode holds both pair drains near one voltage, so the pair current hardly moves with vdd.
Xcas_unit cascode_n cascode_n gate_n vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xcas_wide gate_p cascode_n drain_wide vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* pmos mirror
* two fingers a branch, lvt as the regular pfet needs 1.1 V at ss_cold
Xmirror_in gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 nf=2 l=12 ad=1.74 as=1.74 pd=13.16 ps=13.16
Xmirror_feed cascode_n gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 nf=2 l=12 ad=1.74 as=1.74 pd=13.16 ps=13.16

* bias outputs, one unit each
Xout_det ibias_det gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_ota ibias_ota gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_slc ibias_slc gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_ctl ibias_ctl gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_rst ibias_rst gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58

* stall sense
* ten long pfets pull up with 30 to 80 nA, far below what the sense device sinks once the pair runs
Xpull1 pull1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpull2 pull2 vss pull1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpull3 pull3 vss pull2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpull4 pull4 vss pull3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpull5 pull5 vss pull4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpull6 pull6 vss pull5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpull7 pull7 vss pull6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpull8 pull8 vss pull7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpull9 pull9 vss pull8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpull10 stalled vss pull9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsense stalled gate_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* lock detector
* stalled gates the sink, so neither device draws current once locked
Xlock_src locked gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlock_sink locked stalled vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds locked down against displacement current on a fast ramp
Xlock_cap locked vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* start-up device
* It feeds about 1 uA into the diode stack while locked is low.
* Once locked its Vsg is 0, so it leaks less than 1 fA.
Xstart cascode_n locked vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ready buffer
* lvt pull-up in the first stage, so ready_b rises before the output pfet can conduct on a ramp
Xready_inv1_p ready_b locked vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xready_inv1_n ready_b locked vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xready_inv2_p ready ready_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xready_inv2_n ready ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ctat current
* The diode's Vgs over 14 bars gives about 290 nA at tt, falling with temperature while the pair current rises.
* four half-unit fingers, long, as Voff follows the difference of the feeds
Xctat_feed ctat gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 nf=4 l=20 ad=2.9 as=2.9 pd=22.32 ps=22.32
Xctat_diode ctat ctat vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xctat_res1 ctat ctat1 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xctat_res2 ctat1 ctat2 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xctat_res3 ctat2 ctat3 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xctat_res4 ctat3 ctat4 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xctat_res5 ctat4 ctat5 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xctat_res6 ctat5 ctat6 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xctat_res7 ctat6 ctat7 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xctat_res8 ctat7 ctat8 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xctat_res9 ctat8 ctat9 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xctat_res10 ctat9 ctat10 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xctat_res11 ctat10 ctat11 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xctat_res12 ctat11 ctat12 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xctat_res13 ctat12 ctat13 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xctat_res14 ctat13 vss vss sky130_fd_pr__res_high_po w=0.35 l=124

* string current
* Five half-unit fingers less the diode's copy leave half a unit plus the ctat current, about 400 nA at tt.
* The sum holds within 2% over the corners, so vcm and vth do too.
Xstring_feed tap250 gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 nf=5 l=20 ad=3.625 as=3.625 pd=27.9 ps=27.9
Xstring_sink tap250 ctat vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* resistor string
* unit bars of 123 kohm, 50 mV each, vcm twelve bars up
Xstep250 tap250 tap200 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xstep200 tap200 tap150 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xstep150 tap150 tap100 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xstep100 tap100 tap50 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xstep50 tap50 vcm vss sky130_fd_pr__res_high_po w=0.35 l=124
Xlow1 vcm low1 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xlow2 low1 low2 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xlow3 low2 low3 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xlow4 low3 low4 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xlow5 low4 low5 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xlow6 low5 low6 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xlow7 low6 low7 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xlow8 low7 low8 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xlow9 low8 low9 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xlow10 low9 low10 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xlow11 low10 low11 vss sky130_fd_pr__res_high_po w=0.35 l=124
Xlow12 low11 vss vss sky130_fd_pr__res_high_po w=0.35 l=124

* select inverters
Xthr0_p thr0_b thr0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xthr0_n thr0_b thr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xthr1_p thr1_b thr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xthr1_n thr1_b thr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap select by thr0, then thr1
* lvt pfets, as the taps sit up to 0.85 V where the nfets barely conduct at 1.62 V
Xsel100_n select_low thr0_b tap100 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel100_p select_low thr0 tap100 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel150_n select_low thr0 tap150 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel150_p select_low thr0_b tap150 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel200_n select_high thr0_b tap200 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel200_p select_high thr0 tap200 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel250_n select_high thr0 tap250 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel250_p select_high thr0_b tap250 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_low_n vth thr1_b select_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_low_p vth thr1 select_low vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_high_n vth thr1 select_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_high_p vth thr1_b select_high vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decoupling
* vth is decoupled to vcm, so the string charges only the 1 pF of vcm and vth - vcm settles within 10 us.
Xdec_vcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xdec_vth vth vcm sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* estimated wire load
cw_gate_n gate_n vss 3f
cw_gate_p gate_p vss 3f
cw_cascode_n cascode_n vss 2f
cw_drain_wide drain_wide vss 2f
cw_source_wide source_wide vss 1f
cw_degen_mid degen_mid vss 1f
cw_stalled stalled vss 2f
cw_locked locked vss 2f
cw_ready_b ready_b vss 1f
cw_ctat ctat vss 2f
cw_tap250 tap250 vss 2f
cw_tap200 tap200 vss 1f
cw_tap150 tap150 vss 1f
cw_tap100 tap100 vss 1f
cw_tap50 tap50 vss 1f
cw_select_low select_low vss 1f
cw_select_high select_high vss 1f
cw_thr0_b thr0_b vss 1f
cw_thr1_b thr1_b vss 1f
cw_pull1 pull1 vss 1f
cw_pull2 pull2 vss 1f
cw_pull3 pull3 vss 1f
cw_pull4 pull4 vss 1f
cw_pull5 pull5 vss 1f
cw_pull6 pull6 vss 1f
cw_pull7 pull7 vss 1f
cw_pull8 pull8 vss 1f
cw_pull9 pull9 vss 1f
cw_ctat1 ctat1 vss 1f
cw_ctat2 ctat2 vss 1f
cw_ctat3 ctat3 vss 1f
cw_ctat4 ctat4 vss 1f
cw_ctat5 ctat5 vss 1f
cw_ctat6 ctat6 vss 1f
cw_ctat7 ctat7 vss 1f
cw_ctat8 ctat8 vss 1f
cw_ctat9 ctat9 vss 1f
cw_ctat10 ctat10 vss 1f
cw_ctat11 ctat11 vss 1f
cw_ctat12 ctat12 vss 1f
cw_ctat13 ctat13 vss 1f
cw_low1 low1 vss 1f
cw_low2 low2 vss 1f
cw_low3 low3 vss 1f
cw_low4 low4 vss 1f
cw_low5 low5 vss 1f
cw_low6 low6 vss 1f
cw_low7 low7 vss 1f
cw_low8 low8 vss 1f
cw_low9 low9 vss 1f
cw_low10 low10 vss 1f
cw_low11 low11 vss 1f

.ends bias_ref
