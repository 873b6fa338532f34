* Two-pole loop with a probe, for the GFT extractor's phase margin
* A0 = 1000 with poles at 1 kHz and {f2}, feedback ratio 1/11 (R1 = 1 kOhm, R2 = 10 kOhm).
* params.spice, written beside the deck, sets f2 (a very high f2 leaves one pole).
.include params.spice
.param ra=1meg rb=1meg twopi=6.283185307179586

* probed loop
vui in 0 dc 0 ac 0
r1 in y 1k
r2 y out 10k
vez x y dc 0 ac 0
ijz 0 x dc 0 ac 0

* first pole, gain -1000
g1 n1 0 x 0 {1000/ra}
ra n1 0 {ra}
ca n1 0 {1/(twopi*1e3*ra)}

* second pole, gain 1
g2 0 n2 n1 0 {1/rb}
rb n2 0 {rb}
cb n2 0 {1/(twopi*f2*rb)}
eout out 0 n2 0 1

* the same loop without the probe
r1d in yd 1k
r2d yd outd 10k
g1d n1d 0 yd 0 {1000/ra}
rad n1d 0 {ra}
cad n1d 0 {1/(twopi*1e3*ra)}
g2d 0 n2d n1d 0 {1/rb}
rbd n2d 0 {rb}
cbd n2d 0 {1/(twopi*f2*rb)}
eoutd outd 0 n2d 0 1

.control
set wr_vecnames
set wr_singlescale
set numdgt=12

* drive ui alone
alter vui acmag = 1
ac dec 50 1m 100meg
let vy = -v(y)
let iy = i(vez)
let out = v(out)
let h = v(outd)
wrdata gft_ui.txt vy iy out h

* drive ez alone
alter vui acmag = 0
alter vez acmag = 1
ac dec 50 1m 100meg
let vy = -v(y)
let iy = i(vez)
let out = v(out)
wrdata gft_ez.txt vy iy out

* drive jz alone
alter vez acmag = 0
alter ijz acmag = 1
ac dec 50 1m 100meg
let vy = -v(y)
let iy = i(vez)
let out = v(out)
wrdata gft_jz.txt vy iy out
.endc
.end
