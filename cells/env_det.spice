* prowl-wake envelope detector

.subckt env_det rf_in det idle ibias vdd vss

* bias termination
* long and narrow so the gate bias, and det with it, sits near 0.7 V
Xterm ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* droop sink
* three fingers, 3 x ibias, to fall 45 mV in about 0.25 us into 4 pF
Xsink det ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 nf=3 l=8 ad=0.435 as=0.435 pd=4.74 ps=4.74

* peak follower
* three native fingers at the replica's current density
* longest allowed length for the lowest drain conductance
Xfollow vdd gate det vss sky130_fd_pr__nfet_03v3_nvt w=12 nf=3 l=0.9 ad=3.48 as=3.48 pd=25.74 ps=25.74

* idle replica
* one follower unit and one sink unit, gate on the bias without carrier
Xreplica vdd ibias idle vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink_idle idle ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* coupling capacitor
* 3 pF, about 100 times the gate node
Xcouple rf_in gate sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* gate bias path
* 1 Mohm in four bars, linear so the carrier is not rectified at the gate
Xbias1 gate bias1 vss sky130_fd_pr__res_high_po w=0.35 l=250
Xbias2 bias1 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=250
Xbias3 bias2 filter vss sky130_fd_pr__res_high_po w=0.35 l=250
Xbias4 filter ibias vss sky130_fd_pr__res_high_po w=0.35 l=250

* carrier filter on the bias path
* 1 pF keeps the carrier off the mirror gates, where it would shift the sink currents
Xfilter filter vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* hold capacitor
* 2 pF keeps the carrier ripple near 10 mV when the next stage is not a ground
Xhold det vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* estimated wire load
cw_gate gate vss 3f
cw_bias1 bias1 vss 1f
cw_bias2 bias2 vss 1f
cw_filter filter vss 1f

.ends env_det
