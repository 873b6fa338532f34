* prowl-wake baseline restore
.subckt bb_restore amp vcm rx_data field settle sum ibias vdd vss

* bias termination
Xterm ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 nf=2 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16

* divide by about 30, 8 nA
Xdivide ref_p ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos reference, small fingers for a fast start
Xref ref_p ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=4 l=2 ad=0.58 as=0.58 pd=6.32 ps=6.32

* tail, four fingers for 8 nA
Xtail tail ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=4 l=2 ad=0.58 as=0.58 pd=6.32 ps=6.32

* input pair, 32 um2 a side
* W/L of 2 against the dump's 20 sets the share of the tail, and with it the loop's crossing.
* Wells on vdd keep the moving tail from coupling charge into vcm and amp.
Xamp load amp tail vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xvcm casc vcm tail vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* keeper, a copy of one side
* It stands in for the amp side in the mirror while the output is parked.
Xkeep keep vcm tail vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* dump, ten sides wide
* It leaves 0.6 nA a side at balance but lets the whole tail reach the mirror when amp is far below vcm.
Xdump vss vcm tail vdd sky130_fd_pr__pfet_01v8 w=40 nf=10 l=2 ad=11.6 as=11.6 pd=85.8 ps=85.8

* output cascode, gate on the mirror
Xcas_vcm out mirror casc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascoded mirror
* It runs at under 1 nA at balance, so its gate capacitance makes the pole that sets the loop's margin,
* and its mismatch is most of the restore's offset. 8 um2 a device trades one against the other.
Xcas_in load load mirror vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcas_out out load sink vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xsink sink mirror vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16

* output switch
* Its well sits on vcm, so the junction on sum has no bias while out is parked away from sum.
Xswitch_out sum on_b out vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* park switch
* out parks on the mirror input, never on vcm, where the pair's current would form a loop through the OTA's other input.
Xswitch_park out park load vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keeper switches
Xkeep_load keep go_b load vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_sink keep go vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* invert rx_data and field
* Logic lengths are 0.5 um, because 0.15 um pmos leaks tens of nA at 85 C.
Xrx_p rx_b rx_data vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrx_n rx_b rx_data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfield_p field_b field vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfield_n field_b field vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* go = rx_data and field and not settle
* Without carrier the restore stays parked, so the operating point and the AC analysis see only the main loop.
Xgo_p1 go_mid rx_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgo_p2 go_mid2 settle go_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgo_p3 go field_b go_mid2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgo_n1 go rx_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgo_n2 go settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgo_n3 go field_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgo_b_p go_b go vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgo_b_n go_b go vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* break before make
Xpark_p1 park_mid go vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpark_p2 park on park_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpark_n1 park go vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpark_n2 park on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpark_b_p park_b park vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpark_b_n park_b park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xon_p1 on_b go vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xon_p2 on_b park_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xon_n1 on_b go on_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xon_n2 on_mid park_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xon_i_p on on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xon_i_n on on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire load
cw_ref_p ref_p vss 2f
cw_tail tail vss 3f
cw_casc casc vss 1f
cw_load load vss 2f
cw_mirror mirror vss 2f
cw_sink sink vss 1f
cw_out out vss 1f
cw_keep keep vss 1f
cw_rx_b rx_b vss 1f
cw_field_b field_b vss 1f
cw_go_mid2 go_mid2 vss 1f
cw_go go vss 1f
cw_go_b go_b vss 1f
cw_go_mid go_mid vss 1f
cw_park park vss 1f
cw_park_b park_b vss 1f
cw_park_mid park_mid vss 1f
cw_on_b on_b vss 1f
cw_on on vss 1f
cw_on_mid on_mid vss 1f

.ends bb_restore
