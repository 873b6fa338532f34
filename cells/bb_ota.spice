* bb_ota folded-cascode OTA
.subckt bb_ota inn inp out ibias vdd vss

* bias diode, unit nmos 1/4 in moderate inversion at 250 nA
XBD ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail reference, one unit each, 250 nA
XTN bias_p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTD bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail source, four fingers for 1 uA
XT tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=4 l=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

* input pair, 0.5 uA a side in weak inversion
* lvt keeps the tail in saturation at 1.62 V and -20 C, and 96 um2 a side sets the offset near 1.5 mV sigma
XIP fold_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 nf=4 l=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XIN fold_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 nf=4 l=4 ad=6.96 as=6.96 pd=50.32 ps=50.32

* folding sinks, four fingers each for 1 uA
XSP fold_p ibias vss vss sky130_fd_pr__nfet_01v8 w=4 nf=4 l=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XSN fold_n ibias vss vss sky130_fd_pr__nfet_01v8 w=4 nf=4 l=4 ad=1.16 as=1.16 pd=10.32 ps=10.32

* nmos cascodes, weak inversion for a low output floor
XCNP mirror cas_n fold_p vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCNN out cas_n fold_n vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos cascodes, weak inversion for a high output ceiling
XCPP mirror cas_p top_p vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCPN out cas_p top_n vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wide-swing top mirror, two fingers a side for 0.5 uA
XMP top_p mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMN top_n mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16

* nmos cascode bias, long diode puts the sinks near 0.18 V
XBNP cas_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBND cas_n cas_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=14 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos cascode bias, long diode leaves 0.15 to 0.25 V across the top mirror
XBPN cas_p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPD cas_p cas_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output load, sets the closed-loop corner near 400 kHz with Cf and the slicer
XCL out vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6

.ends bb_ota
