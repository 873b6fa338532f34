* bb_fbnet baseband feedback network
.subckt bb_fbnet det sum amp settle vdd vss

* input capacitor, ten units identical to Cf, top plates on sum
XCIN1 sum det sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCIN2 sum det sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCIN3 sum det sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCIN4 sum det sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCIN5 sum det sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCIN6 sum det sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCIN7 sum det sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCIN8 sum det sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCIN9 sum det sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCIN10 sum det sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* feedback capacitor, 150 fF
XCF sum amp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* pseudo-resistor
* Gate and well sit on amp, so it conducts when amp falls below sum and only leaks when amp is above.
* This holds the unmodulated level (the minimum of amp) near vcm instead of letting data shift it.
XPR sum amp amp amp sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* settle switch, minimum lvt for little charge on release
* Its well is on amp as well, so no junction from sum reaches a rail.
XSW sum settle_b amp amp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* settle inverter, long pull-up slows the release edge
XINVP settle_b settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVN settle_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire load
cw_settle_b settle_b vss 2f

.ends bb_fbnet
