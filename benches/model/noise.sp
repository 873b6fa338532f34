* model block run: output noise of the receiver at amp, no carrier, restore parked
.param fcarrier=13.56meg lcoil=1u rcoil=4.26 ctune=135.6p

vsup vdd 0 dc {vdd}

* trims: trim_os 1000, hys 10, thr 10
xrx rf_in vdd 0 0 0 vdd 0 vdd 0 0 rx_data field vdd 0 prowl_wake_rx

* coil, its induced voltage the noise analysis's input
vemf emf 0 dc 0 ac 1
rcoil emf coil_mid {rcoil}
lcoil coil_mid rf_in {lcoil}
ctune rf_in 0 {ctune}

xload_data rx_data 0 0 vdd vdd rx_data_b sky130_fd_sc_hd__inv_1
xload_field field 0 0 vdd vdd field_b sky130_fd_sc_hd__inv_1

* Sparse, not KLU: KLU breaks .noise
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=12
op
let amp_rest = v(xrx.amp) - v(xrx.vcm)
print amp_rest
noise v(xrx.amp) vemf dec 20 1k 10meg
setplot noise2
let amp_noise = onoise_total
print amp_noise
setplot noise1
wrdata noise_amp.txt onoise_spectrum

* det less idle, as the field comparator sees it
noise v(xrx.det, xrx.idle) vemf dec 20 1k 10meg
setplot noise3
wrdata noise_field.txt onoise_spectrum
.endc
.end
