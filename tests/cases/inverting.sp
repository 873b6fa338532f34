* Inverting stage with a probe, for the GFT extractor's known answers
* R1 = 1 kOhm, R2 = 10 kOhm. The forward path is a transconductance gm into RL, so that its
* loaded open-loop gain gm (RL || (R1 + R2)) is 1000 when gm = 0.190909 S and RL = 10 kOhm.
* params.spice, written beside the deck, sets gm and rprobe (the resistance at the probe's forward side).
.include params.spice

* probed stage
vui in 0 dc 0 ac 0
r1 in y 1k
r2 y out 10k
vez x y dc 0 ac 0
ijz 0 x dc 0 ac 0
rprobe x 0 {rprobe}
gamp out 0 x 0 {gm}
rl out 0 10k

* the same stage without the probe
r1d in yd 1k
r2d yd outd 10k
rprobed yd 0 {rprobe}
gampd outd 0 yd 0 {gm}
rld outd 0 10k

.control
set wr_vecnames
set wr_singlescale
set numdgt=12

* drive ui alone
alter vui acmag = 1
ac dec 5 1m 1meg
let vy = -v(y)
let iy = i(vez)
let out = v(out)
let h = v(outd)
wrdata gft_ui.txt vy iy out h

* drive ez alone
alter vui acmag = 0
alter vez acmag = 1
ac dec 5 1m 1meg
let vy = -v(y)
let iy = i(vez)
let out = v(out)
wrdata gft_ez.txt vy iy out

* drive jz alone
alter vez acmag = 0
alter ijz acmag = 1
ac dec 5 1m 1meg
let vy = -v(y)
let iy = i(vez)
let out = v(out)
wrdata gft_jz.txt vy iy out
.endc
.end
