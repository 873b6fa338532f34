# prowl-wake

prowl-wake is a 13.56 MHz ASK wake-up receiver for a wearable patch chip, designed in SKY130 at transistor level. It turns the tag coil's voltage into a bit stream (`rx_data`) at 106 kb/s, down to 10 % modulation index and 300 mVpk coil amplitude, from a 1.62 to 1.98 V supply at -20 to 85 C, and draws under 30 uA. A native-NMOS peak follower detects the envelope, a capacitive-feedback folded-cascode OTA amplifies it ten times, and a hysteretic slicer compares the result with a threshold `vth` taken from the same resistor string as the amplifier's reference `vcm`. A beta-multiplier reference with start-up biases every block. A settle controller holds the AC-coupled stage in reset at power-up until the detector and the supply are at rest, and again when the carrier arrives. While the carrier is present, a baseline restore pulls `amp` back to `vcm` during every unmodulated bit, so neither the data nor a slow drift of the carrier or the supply moves the slicing point. A watchdog in the settle controller resets the stage once more if `rx_data` reads modulated for longer than any legal run, which a fast step of the carrier can otherwise cause. A static pin `sens` lowers the carrier threshold for a long-range mode down to 150 mVpk, and the receiver decodes up to 1.5 Vpk at the coil at tt, ss_cold and ff_hot.

A wake-pattern correlator in SystemVerilog (`rtl/wake_corr.sv`) follows the receiver and raises `wake` when a programmed 16-bit pattern arrives, and a behavioural model in Python (`prowl_wake/model.py`), whose parameters come from block runs at each corner, carries the long bit-error records. The datasheet, [doc/datasheet.md](doc/datasheet.md), is the user guide for the whole IP.

The baseband loop is analysed with the General Feedback Theorem. The extractor in `prowl_wake/gft.py` reads three AC runs of the gft testbench and returns the ideal gain H-infinity, the loop gain T, the null loop gain Tn and the direct transmission H0, as defined in "The General Feedback Theorem: A Final Solution for Feedback Systems" (R. D. Middlebrook, IEEE Microwave Magazine, April 2006, section "The GFT for Two Injected Test Signals"). Its known-answer test is the inverting opamp example of "Null Double Injection and the General Feedback Theorem" (R. D. Middlebrook, design-oriented analysis course notes, chapter 11). The same extractor probes the second loop that the restore closes, at the restore's own output.

```
 coil (L, C, R, Q = 20, testbench)
        |
      rf_in --> env_det --det--+--> bb_fbnet + bb_ota --amp--+--> slicer --> rx_data
                  |  idle      |       ^ settle   ^ sum      |      ^ vth = vcm + Voff
                  |            |       |          +- bb_restore <-- rx_data, field, settle
                  +------------+--> settle_ctl --settle, field      trim_os[3:0], hys[1:0]
                                       ^ ready, rx_data, sens
                  bias_ref (beta multiplier, start-up): ibias_*, vcm, vth (thr[1:0]), ready
```

## Results

rx_core, the OTA and the slicer, is drawn. Every transistor figure below comes from the schematics of the other blocks, with their estimated wire loads, and the extracted netlist of rx_core, simulated by `signoff`. The model rows compare the behavioural model, with parameters from its own block runs at the same corner, with those transistors. The correlator rows come from its RTL in Icarus and from its routed layout. The figures come from one run of `.ci/run` on a fresh clone of commit 8010ce8 (`signoff run` on each configuration, as CI runs it), which took 1,243 s on 8 cores. Both configurations ended SIGNOFF PASS in that run. The carrier testbenches step at 4 ns since this run, so the margins at ff_hot are lower than in earlier runs at 2 ns, by 15 to 30 mV, without a change of circuit (see Simulation settings).

| Row or figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| decode: bit errors, 16-bit pattern at 300 mVpk and 10 % | 0 | 0 | 0 | 0 | decode |
| decode: smallest level-to-trip margin |  | 126.1 mV | 128.2 mV | 120.7 mV | decode |
| decode: `field` high before the carrier (`field_power_up`) | 0 us | 0.0 us | 0.0 us | 0.0 us | decode |
| decode: `amp` less `vcm` at 24 us (`baseline_idle`) | +-40 mV | 0.3 mV | -1.7 mV | 0.2 mV | decode |
| decode: `amp` less `vcm` before the pattern and at the end |  | -0.9, 16.4 mV | -3.8, 23.8 mV | -0.7, 4.8 mV | decode |
| decode: chain delay |  | 1.81 us | 1.84 us | 1.67 us | decode |
| Supply current, idle and receiving (`supply_current`) | 30 uA at tt | 9.6, 9.9 uA | 7.2, 7.8 uA | 12.9, 13.0 uA | decode |
| decode at 150 mVpk and 10 %, `thr` = `00`, `sens` high: bit errors, margin (`decode_sens`) | 0 | 0, 40.1 mV | 0, 49.1 mV | 0, 25.7 mV | decode |
| `field`'s rising trip with `sens` high, 30 samples at tt: mean less and plus 3 sigma (`sens_trip`) | 35 to 55 mV | 38.0, 51.7 mV | | | field_trip |
| Range, first burst at 0.7 Vpk, 10 %: bit errors, margin (`range_700mv`) | 0 | 0, 114.9 mV | 0, 125.0 mV | 0, 103.3 mV | range |
| Range, second burst at 1.5 Vpk, 10 %: bit errors, margin (`range_1500mv`) | 0 | 0, 118.3 mV | 0, 6.4 mV | 0, 160.9 mV | range |
| Detector step gain at 300 and 245 mVpk (`detector_gain`) | 0.72 | 0.770, 0.754 | 0.768, 0.753 | 0.758, 0.739 | detector |
| Start-up time, worst of 1 us ramp, 1 ms ramp and zero-current start | 20 us | 6.3 us | 7.3 us | 5.9 us | startup |
| GFT phase margin of T (`loop_stability`, `pm_extracted`) | 55 deg | 87.1 deg | 87.9 deg | 84.9 deg | gft |
| Unity crossing of T |  | 261 kHz | 215 kHz | 309 kHz | gft |
| Reconstruction error of H (`gft_reconstruction`) | 0.1 dB | 4.5e-09 dB | 4.7e-09 dB | 2.7e-06 dB | gft |
| `amp` less `vcm` at the operating point |  | 0.05 mV | -0.09 mV | 0.12 mV | gft |
| Restore loop margin (`restore_loop_stability`) | 55 deg | 65.4 deg at 14.3 kHz | 70.2 deg at 9.7 kHz | 60.2 deg at 20.3 kHz | gft_restore |
| history: bit errors, margin (`baseline_recovery`) | 0 | 0, 107 mV | 0, 50 mV | 0, 114 mV | history |
| drift: bit errors, margin (`carrier_drift`) | 0 | 0, 124 mV | 0, 127 mV | 0, 116 mV | drift |
| lockup: bit errors, margin (`lockup_recovery`) | 0 | 0, 124.8 mV | 0, 127.5 mV | 0, 121.2 mV | lockup |
| lockup: watchdog count, against 151 us for 16 modulated bits | | 203.5 us | 225.4 us | 184.2 us | lockup |
| 16 modulated bits then 1s at 5 %, thr = 00: bit errors, margin (`modulated_run_5pct`) | 0 | 0, 38.7 mV | 0, 48.1 mV | 0, 32.1 mV | modulated_run |
| 16 modulated bits then 1s at 10 %, thr = 10: bit errors, margin (`modulated_run_10pct`) | 0 | 0, 129.2 mV | 0, 131.0 mV | 0, 125.0 mV | modulated_run |
| Threshold error at `det`, 30 samples at tt: mean, sigma (`threshold_mismatch`) | 2 mV at 3 sigma | -0.165, 0.357 mV (30 samples) | | | threshold |
| Model chain gain at 10 kHz less the transistors', receiving (`model_agreement`) | +-1 dB | -0.16 dB | +0.04 dB | -0.08 dB | model |
| Model chain gain at 10 kHz less the transistors', restore parked (`model_agreement_parked`) | +-1 dB | -0.12 dB | -0.20 dB | -0.11 dB | model |
| Model bit errors in 10,000 bits at 10 %, thr = 10, and smallest margin (`model_ber_10pct`) | 0 | 0, 145 mV | 0, 154 mV | 0, 137 mV | model_ber |
| Model bit errors in 10,000 bits at 5 %, thr = 00, and smallest margin (`model_5pct`, stretch) | 0 | 0, 44 mV | 0, 54 mV | 0, 38 mV | model_ber |
| Model bit errors in 10,000 bits at 150 mVpk, 10 %, thr = 00, `sens` high, and smallest margin (`model_sens_150mv`) | 0 | 0, 44.1 mV | 0, 53.4 mV | 0, 34.2 mV | model_ber |
| Model time `field` is high in 1 ms of idle with `sens` high and noise (`model_sens_idle`) | 0 us | 0 us | 0 us | 0 us | model_ber |
| Correlator testbench failures over 50 model streams, 4,921 bits checked (`logic_bench`) | 0 | 0 | | | logic |
| Correlator outputs unknown after reset (`logic_reset`) | 0 | 0 | | | logic |
| Correlator worst setup slack, slow corner, 5 % derate (`flow_setup`) | 0 ns | 9.38 ns | | | flow |
| Correlator worst hold slack, fast corner, 5 % derate (`flow_hold`) | 0 ns | 0.202 ns | | | flow |
| Correlator routing, DRC, antenna and electrical violations (`flow_routed`) | 0 | 0 | | | flow |

The second burst of the range testbench at ss_cold decodes with only 6.4 mV of margin, because `det` stands 1.1 mV below the 1.62 V supply and its step gain falls to 0.09 there. The 4 ns step reads the tank 3 % high (1.50 Vpk at `rf_in`, against 1.48 Vpk at 2 ns, where the margin was 64.2 mV), so the burst is a little harder than 1.5 Vpk, but the range ends at that amplitude at ss_cold (see Range).

A supply step of +-50 mV with 1 us edges during the pattern, at 150 us (restore parked) and at 202 us (restore active), leaves decode without a bit error at every corner, with a smallest margin of 100.7 mV against 140.0 mV without the step (scratch copies of decode with the step in its supply source, before rx_core was drawn). It is not a row, because it did not fail.

The logic and flow rows run once, because no process corner bears on RTL and the flow times its own slow and fast Liberty corners. The correlator has 178 cells and 67 tap cells, 2,268 um2 of cells in a core of 4,723 um2. The planted faults `startup_device_deleted`, `gft_jz_reversed`, `restore_pair_swapped` and `field_reset_dropped` are each caught by `signoff run` in that run, and `pair_drains_crossed` by `signoff run signoff/rx_core.toml`.

What is still open is listed in `signoff/pending`, which CI prints at the end of every run: the slow supply ramp with the carrier on (`settle_ramp_carrier`, see Long runs), the data path's margin with `thr` = `00` after a modulated bit (`sens_data_margin`, see Long range), and 1.5 Vpk at 1.62 V and 85 C (`range_1500mv_low_supply`, see Range).

## The drawn core

rx_core is drawn by `layout/rx_core.tcl` in Magic from the kit's device generators, and `make layout` writes `build/layout/rx_core.gds`. The OTA's input pair and the slicer's main and hysteresis pairs are common-centroid over two rows, with cross-coupled units and dummies at the ends. The current mirrors are interdigitated. The hysteresis string is drawn from `res_high_po_0p35` bars, and the output capacitor is the kit's MIM. Every port is labelled on metal3 at the top of its trunk on the left edge. `make layout-png` draws `doc/rx_core_layout.png` from the GDS.

![rx_core layout](doc/rx_core_layout.png)

`signoff run signoff/rx_core.toml` checks the core alone: DRC clean in KLayout and in Magic, LVS matched (96 devices, 15 ports), 21,593 um2 with 1,031 fF of extracted wiring. Its own row `core_hysteresis` holds the slicer's hysteresis at `hys` = `10`, with the OTA as a follower, to 60 to 100 mV: 85.6, 77.4 and 94.0 mV at tt, ss_cold and ff_hot. The planted fault `pair_drains_crossed` crosses the drains of one row of the OTA's input pair, and LVS catches it.

The extracted core carries 37 fF of wiring on `amp`, 52 fF on the slicer's mirror and 40 fF on its first stage, against 2 to 4 fF in the schematic estimates, so the loop's crossing and the decode margin are a little lower than on the schematic. `signoff sim ... --schematic` simulates rx_core's schematic instead.

| Figure, tt | Schematic | Extracted | Run |
|---|---|---|---|
| GFT phase margin of T and its crossing | 88.9 deg at 292 kHz | 87.1 deg at 261 kHz | `signoff sim signoff/prowl_wake.toml gft --corner tt`, with and without `--schematic` |
| Threshold error at `det`, 30 samples: mean, sigma | 0.014, 0.391 mV | -0.165 mV, 0.357 mV | `signoff sim signoff/prowl_wake.toml threshold --samples 30`, with and without `--schematic` |
| Hysteresis at `amp` in the threshold testbench, mean | 93.9 mV (30 samples) | 104.1 mV (300 samples) | the same, and `make threshold-300` |

## Mismatch

The threshold error is the midpoint of the slicer's two trip points, referred to `det` through the stage's gain, less its design value Voff/10. Its budget is 3 sigma at most 1.2 mV and a mean within 0.3 mV, so that the 2 mV limit holds on 30 samples. Three parts of about equal size set it, each about 2 to 2.6 mV sigma at `amp` on the schematic: the slicer's pairs, the string current that makes Voff, and the restore's offset, which sets the rest of `amp`.

| Run | Samples | Mean | Sigma | 3 sigma |
|---|---|---|---|---|
| `make threshold-300`, extracted core | 300 | -0.219 mV | 0.389 mV | 1.17 mV |
| Row `threshold_mismatch` in the CI run above, extracted core | 30 | -0.165 mV | 0.357 mV | 1.07 mV |
| Scratch copy of `threshold`, schematic | 100 | -0.049 mV | 0.412 mV | 1.24 mV |

The row's figure is the worst of the mean less and plus 3 sigma, against the limit of 2 mV. The extracted core meets the budget on 300 samples.

The schematic lies at the budget rather than inside it. Enlarging the slicer's two pairs to 32 um2 a side brought its part from 2.3 to 1.9 mV. The string's part comes from the difference of two mirrored currents in bias_ref, and four times the area of those mirrors brought it from 2.4 to 1.8 mV but slowed the start-up to 18 us at ss_cold, against the 20 us limit, so bias_ref was left as it was. The restore's part comes mostly from its mirror, whose gate capacitance also sets the restore loop's margin (see the failure note "A larger restore pair cost the restore loop its margin"). These trials were scratch runs of 30 to 100 samples at tt, on the schematic.

`make decode-mismatch` runs decode at tt over 30 mismatch samples on the present netlists (extracted core). Every sample decoded the pattern without error, and the smallest level-to-trip margin over the samples was 122.2 mV, with a mean of 128.1 mV and a sigma of 3.3 mV, against 127.8 mV without mismatch.

## Corners and crossings

CI runs the three corners of the specification. `make crossings` also runs each block's shortest testbench, and decode, at the crossings that the ranges allow, outside CI: slow transistors at 85 C (ss_hot, 1.62 V), fast transistors at 85 C and 1.62 V (ff_hot_low), and passives against transistors (ss_cold_rc_low with resistors and capacitors low, ff_hot_rc_high with them high).

Every figure below comes from the netlists of these results (extracted rx_core): start-up, the GFT margin and the detector gain from `make crossings`, and decode, the restore loop and the nominal threshold from `signoff sim benches/crossings.toml` runs of those testbenches alone at the four crossings, after the decode runs of `make crossings` had been stopped at the 30-minute limit on a busy machine (the crossing configuration now triples its limits).

| Figure | ss_hot | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|
| Start-up time, worst of the three starts | 7.0 us | 7.0 us | 7.1 us | 5.7 us |
| GFT phase margin of T, crossing | 85.6 deg, 228 kHz | 83.3 deg, 293 kHz | 85.4 deg, 310 kHz | 88.0 deg, 219 kHz |
| Restore loop margin, crossing | 67.0 deg, 9.9 kHz | 60.5 deg, 19.9 kHz | 65.2 deg, 15.7 kHz | 66.1 deg, 12.5 kHz |
| Detector step gain at 300 and 245 mVpk | 0.744, 0.724 | 0.747, 0.728 | 0.771, 0.756 | 0.757, 0.738 |
| decode: bit errors, smallest margin | 0, 110.5 mV | 0, 110.8 mV | 0, 129.3 mV | 0, 141.8 mV |
| decode: supply current, idle and receiving | 9.6, 10.0 uA | 12.4, 12.5 uA | 10.2, 10.5 uA | 9.4, 9.8 uA |
| decode: chain delay | 1.75 us | 1.43 us | 1.36 us | 2.15 us |
| decode: `amp` less `vcm` at 24 us, before the pattern and at the end | 0.5, -1.8, 40.9 mV | 0.1, 0.2, 18.5 mV | -0.4, 0.7, 17.0 mV | 1.0, -8.2, 6.3 mV |
| Threshold error at `det`, nominal, and hysteresis at `amp` | 0.15 mV, 90.9 mV | -0.40 mV, 92.3 mV | 0.23 mV, 93.1 mV | -0.53 mV, 116.7 mV |

No block stopped working and no row was missed in these runs, so no crossing corner was added to CI. The range testbench was not run at the crossings (see Range). The detector's step gain comes closest to its budget of 0.72, at 0.724 for 245 mVpk at ss_hot. In the decode waveforms of the four runs (written by the testbench into its run folder), `amp` dips up to about 120 mV below `vcm` after each modulated bit and the restore brings it back within about 20 us, and every bit lies on its side of the trip points. At ss_hot `amp` is still 41 mV above `vcm` 23 us after the last modulated bit, and the smallest margin there is 110.5 mV.

## Loops with the restore active

The restore closes a second loop from `amp` to `sum`. The gft_restore testbench enables it by wiring (its `rx_data` and `field` inputs high, its `settle` input low) and probes it between its output and `sum` with the main loop closed. Its T is an integrator above a few hertz with a single unity crossing, and the row `restore_loop_stability` holds its margin to at least 55 degrees at every corner.

The same testbench also probes the main loop with the restore active. There the extractor refuses T, because T is real and negative at the lowest frequency. A DC path from `sum` into `vcm` causes it. At 27 C it is ngspice's gmin across the junction of the restore's output switch, whose well sits on `vcm`. At 85 C the junction leakage alone suffices, and it was not found which junctions carry it there. `vcm` comes from a resistor string of about 400 kohm and feeds both the OTA's non-inverting input and the restore's reference. With the main loop broken at its probe, the restore and that path form a positive loop whose gain exceeds 1 at DC. Only with the restore's own probe do all the paths close, and there T is real and positive. `make gmin` runs the main probe with the restore active at default gmin and at 1e-15:

| Corner | Default gmin (1e-12 S) | gmin 1e-15 S |
|---|---|---|
| tt | refused, T at 1 uHz at -180 degrees | 86.8 degrees at 257 kHz |
| ss_cold | refused, as at tt | 88.1 degrees at 213 kHz |
| ff_hot | refused, as at tt | refused, as at tt |
| ss with 85 C | refused, as at tt | refused, as at tt |

`amp` less `vcm` at the operating point agrees within 0.3 mV both ways at every corner (`make gmin`), and the restore probe of the same runs gives the row's margins. The margin at the main loop's crossing with the restore active is therefore 86.8 and 88.1 degrees where it can be extracted, against 87.1 and 87.9 degrees with the restore parked (gft in the CI run above).

## Range

A patch near its reader sees far more than 300 mVpk at its coil. The `range` testbench sends the 16-bit pattern in two bursts through the coil, 0.7 Vpk and then 1.5 Vpk, both at 10 % index with `thr` = `10`, with a 20 us carrier gap between them. The rows `range_700mv` and `range_1500mv` hold each burst to no bit error at every corner (figures in the results table). In the gap `field` falls within 3.7 us of the carrier's end, and the settle logic is at rest for the last 10 us before the second burst, so the second burst starts as a fresh carrier arrival. While the carrier is off, `amp` rests at its upper rail and `rx_data` reads 0 with `field` low.

`make range-edge` sends the pattern in one burst at 1.5, 1.75, 2, 2.5 and 3 Vpk at the three corners and prints the largest amplitude decoded at every corner, which is 1.5 Vpk (commit 4816620, 2 ns step, extracted rx_core). At 1.75 Vpk ss_cold reads every bit as the unmodulated carrier, tt decodes with a margin of -33.8 mV and ff_hot with 116 mV. From 2 Vpk on no corner decodes. `det` clips there. The follower's drain is on `vdd`, so once the modulated peak also lifts `det` to the supply, the step vanishes. At ss_cold `det` lies 1.4 mV below the 1.62 V supply at 1.5 Vpk and 0.3 mV below at 1.75 Vpk, where its step gain is 0.007 against 0.81 at 0.7 Vpk. `amp` also reaches the OTA's swing at 1.5 Vpk (1.74 V at tt, 1.91 V and 78 mV at ff_hot) without a bit error. At 3 Vpk the follower's gate swings from -2.2 to +3.7 V, beyond the device's 3.3 V rating (failure note "det reached the supply above 1.5 Vpk"). The coil amplitude decoded at every corner is therefore 300 mVpk to 1.5 Vpk with `sens` low. At 1.62 V and 85 C, on slow and on fast transistors, 1.5 Vpk fails to decode. A linear gain step ahead of the follower, chosen while settle is closed at the carrier's arrival, is the cure if the range must grow.

## Long runs

These run outside CI, each at the three corners, because they simulate more than 1 ms through the coil.

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| `make decode-ramp`: bit errors, smallest margin | 0, 132.0 mV | 0, 138.3 mV | 0, 161.2 mV |
| `make decode-ramp`: `amp` less `vcm` before the pattern and at the end | 0.2, 11.9 mV | 0.3, 18.5 mV | -0.2, 0.3 mV |
| `make ramp-idle`: settle released after the ramp's end, `amp` less `vcm` at worst afterwards | 48.5 us, -0.9 mV | 78.5 us, -0.3 mV | 27.8 us, -2.1 mV |
| `make idle-long`: bit errors, smallest margin | 0, 142.0 mV | not finished | not finished |

The decode-ramp and ramp-idle figures come from scratch copies of the two testbenches with the internal nodes written out, on the present netlists with rx_core's schematic (`--schematic`); the extracted core was not run for them. The idle-long figure at tt comes from an earlier run with rx_core's schematic and ngspice's default vntol. Its runs at ss_cold and ff_hot on the present netlists were stopped after 25 minutes, because at the speed of the extracted core on a busy machine they would not have finished within their 60-minute limit.

With the carrier on through the 1 ms ramp, settle lets go at 739 us at ss_cold with `vcm` at 0.35 V, `amp` rises up to 1.0 V above `vcm` and `rx_data` reads modulated for 287 us, until the watchdog resets the stage 27 us before the pattern. The pattern still decodes. Three attempts to make the hold wait for a steady supply with a carrier are recorded in `doc/attempts/`: a supply-level sense cannot be placed inside the window of 1.44 to 1.58 V at every corner, a slope trip high enough to let go in time after a 1 us ramp misses the 1 ms ramp at ff_hot, and a clamp on the slope node fires during the slow ramp. With the present trip, a hold that waits for `steady` would let go 78.5 us after the ramp at ss_cold, after the pattern of `decode_ramp` has started. The case stays in `signoff/pending` as `settle_ramp_carrier`.

## Behavioural model

`prowl_wake/model.py` models the receiver from the coil's envelope to `rx_data` and `field`. It steps the chain every two carrier periods (147.5 ns, 64 steps a bit), which resolves the stage's closed-loop corner. The coil, the detector, the stage's low-pass and the restore's internal pole are first-order sections. The slicer, the decision-directed restore and settle_ctl (hold, one-shot, `field`, watchdog) are stepped one sample at a time. It runs about 10,000 bits/s on one core.

The model takes its parameters from block runs at the corner being judged, which the `model` and `model_ber` testbenches make through signoff's header and netlist (schematic blocks with the extracted rx_core):

| Block run | What the model takes from it |
|---|---|
| `benches/model/detector.sp`, the receiver through the coil | Detector step gain at 300 mVpk and 10 %, rise, fall and droop, carrier ripple, end of the power-up hold, one-shot length |
| `benches/model/ota.sp` | Open-loop gain and unity-gain frequency loaded by Cf and the slicer, input capacitance, `amp`'s rails |
| `benches/model/restore.sp`, `sum` held at `vcm` | The restore's static current against `amp` less `vcm`, its slope (gm), offset, limits and internal pole, Cf and Cin, and the pseudo-resistor's conductance |
| `benches/model/slicer.sp` | Trip points about `vth` at `hys` = `10`, decision delay, Voff at `thr` = `10` and `00` |
| `benches/model/noise.sp` | Output noise at `amp` without carrier, 1 kHz to 10 MHz, applied as a seeded white sequence at `det`, and the noise of `det` less `idle` |
| `benches/model/field.sp`, settle_ctl with bias_ref and env_det's `idle`, `det` swept through 50 kohm without carrier | The field comparator's rising and falling trips in `det` less `idle` with `sens` low and high, and its own input noise at the rising trip with `sens` high |

The noise is an estimate from `.noise`, because ngspice's devices are silent in transient. The watchdog count (181 us) is a design value of the cell, and Voff at `thr` = `01` and `11` is interpolated between the two measured codes.

The field block run sweeps `det` above `idle` at 0.1 mV/us, to 160 mV and back with `sens` low and to 100 mV and back with `sens` high. Each trip is read from the sweep's source where `field` crosses half the supply, because the edge of `field` kicks `det` and `idle` by a few millivolts. Halving the rate moves no trip by more than 0.3 mV at any corner. The noise at the field comparator's input adds the density of `det` less `idle` in the receiver at rest to the comparator's own input-referred density at its rising trip with `sens` high. Both are weighted by the comparator's gain to its first stage, normalised at 10 Hz, and integrated from 1 kHz to 10 MHz, because slower noise acts as an offset within a 1 ms idle and offsets belong to the mismatch rows. The model applies the result as a seeded first-order low-pass sequence at the gain's 3 dB corner, with `sens` low and high. The model sets `det` above `idle` from the detector's step gain (about 0.77), while the circuit's level above `idle` is about 0.62 of the coil amplitude, so the model raises `field` at amplitudes that the circuit does not reach with `sens` low. Its `sens` records lie far above the trips either way.

The `model_ber` run of the 10 % rows also steps two records with `sens` high, so they share its block runs. The `sens` record holds 10,000 bits at 150 mVpk and 10 % index with `thr` = `00`, in the same segments as the main record (rows `model_sens_150mv` and `model_sens_length`). The idle record steps 1 ms from power-up without carrier and prints how long `field` was high and how often it rose (row `model_sens_idle`, at most 0 us).

The `model` testbench compares the chain gain at 10 kHz, from the envelope at `rf_in` to `amp`, with a transient of the receiver through the coil at 300 mVpk and 2 % sinusoidal modulation, small enough that `rx_data` stays 1 (the testbench fails otherwise). The restore is active over the first fit, from 100 to 200 us, and the testbench then parks it through its `field` input for the second fit, from 210 to 310 us. Each state is fitted over one whole period, with the tone's harmonics. The row `model_agreement` holds the receiving state and the project's row `model_agreement_parked` the parked one, each to 1 dB.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Chain gain, restore active, transistors and model | 14.63, 14.47 dB | 16.89, 16.93 dB | 11.36, 11.28 dB |
| Chain gain, restore parked, transistors and model | 17.75, 17.64 dB | 17.84, 17.64 dB | 17.61, 17.50 dB |
| Field trips, rising, `sens` low and high | 95.2, 44.2 mV | 78.8, 36.5 mV | 114.9, 54.1 mV |
| `model_ber`: smallest margin of the `sens` record at 150 mVpk (thr = 00) | 44.1 mV | 53.4 mV | 34.2 mV |
| Restore gm, corner, pole | 14.3 nS, 15.2 kHz, 32.7 kHz | 10.9 nS, 10.1 kHz, 28.0 kHz | 18.2 nS, 22.2 kHz, 37.4 kHz |
| Cf | 150.3 fF | 171.1 fF | 130.8 fF |
| Noise at `det` (white estimate), at `amp` | 560 nV/rtHz, 3.48 mV | 489 nV/rtHz, 2.76 mV | 652 nV/rtHz, 4.40 mV |
| `model_ber`: smallest margin at 10 % (thr = 10) and at 5 % (thr = 00) | 145, 44 mV | 154, 54 mV | 137, 38 mV |

The chain gains, trips and `sens` margins come from the CI run of the results table (commit 8010ce8, 4 ns step). The other figures come from `signoff sim signoff/prowl_wake.toml model` and `model_ber` at the three corners on commit a20d569, at a 2 ns step; the CI run gives the same `model_ber` margins. The bit errors of both benches are in the results table above.

Each `model_ber` record holds 10,000 bits with noise: an idle of 30 us to 1 ms before the first carrier, carrier arrival, a balanced stream with runs of 12 modulated bits, and a 150 us carrier gap. The row `model_5pct` is locked without a `thr` code, so the bench uses `thr` = `00` at 5 %, as the pin table advises, and says so. `make model-sweep` runs 10^6 bits at each corner over 250, 300 and 400 mVpk and 4, 5, 7 and 10 % index (83,336 bits a point) into `build/model_sweep/`. On commit a20d569 only 250 mVpk at 4 % showed bit errors: 23,328, 6,577 and 75,939 of 83,336 at tt, ss_cold and ff_hot. Every other point gave none, and at 300 mVpk and 4 % the smallest margins were 9.6, 18.6 and 0.7 mV.

The planted fault `restore_pair_swapped` swaps the gates of bb_restore's input pair, a slip that turns the restore's feedback round. The model's `restore_gm_ns` then reads -14.3, -10.8 and -18.1 nS, and `model_ber_10pct` fails with 5,736, 5,670 and 6,367 errors in 10,000 bits (scratch copy with the patch applied, `signoff sim`).

To drive the correlator's testbench, call `model.receive(bits, bursts, parameters, seed)`. It returns `rx_data` and `field` sampled at fc/8 from power-up. `model.parameters_for_caller()` runs the block runs when signoff names a corner, and otherwise returns the design values, marked as such.

## Wake-pattern correlator

`rtl/wake_corr.sv` raises `wake` when a programmed 16-bit pattern arrives on `rx_data`. Its clock is the carrier divided by 8 (1.695 MHz, 16 clocks a bit at 106 kb/s), so the clock stops whenever the carrier does.

| Port | Direction | Function |
|---|---|---|
| `clk` | in | 1.695 MHz, the 13.56 MHz carrier divided by 8 |
| `rst_n` | in | Asynchronous reset, active low |
| `rx_data` | in | The receiver's bit stream, asynchronous to `clk`, 1 for the unmodulated carrier |
| `field` | in | Carrier present, asynchronous |
| `pattern[15:0]` | in | The wake pattern, first bit received in bit 15 |
| `max_errors[1:0]` | in | The largest Hamming distance that still wakes |
| `clear` | in | Synchronous to `clk`; clears `wake` and restarts the arming count |
| `wake` | out | The pattern has arrived, a level held until `clear` or `rst_n` |
| `bit` | out | The last recovered bit |
| `bit_valid` | out | One clock pulse for each recovered bit |

`rx_data` passes a two-flop synchroniser. A bit counter restarts on every edge and samples the stream 8 clocks later, at the bit centre, and then every 16 clocks until the next edge. Each sample pulses `bit_valid` and is shifted into a 16-bit register. `wake` is set when the register is within `max_errors` of `pattern` and the correlator is armed, and it stays set until `clear`. `pattern` and `max_errors` must be steady while in use.

The correlator arms once 16 bits have been shifted in since reset, since the last `clear` or since `field` rose, so the register then holds only bits received with the carrier present. While `field` is low, the register and the arming count are held clear. Their reset is asserted asynchronously, because the clock stops with the carrier, and it is released two clock edges after `field` rises. A pattern must differ by more than `max_errors` from every step word (1...10...0 or 0...01...1, such as 0xFF00, 0x00FF, 0xFFFE and 0xFFFF), because a carrier that arrives, idles or is lost shifts such words in. `bit` is a SystemVerilog keyword, so the RTL declares the port as the escaped identifier `\bit `, and an instance connects it as `.\bit (net)`.

The `logic` bench writes 50 streams of `rx_data`, `field` and the carrier from the behavioural model at 300 mVpk and 10 % index with noise, with the model's parameters from its own block runs at tt. They hold the pattern exactly and one to four bits off at every `max_errors`, a carrier gap in the middle of the pattern, the step words 0xFF00, 0x00FF, 0xFFF0, 0x0FFF, 0xFFFE and 0x8000 at every `max_errors` through carrier arrival, 1 ms of idle, carrier loss and a modulated run soon after the carrier returns, `clear` inside a repeated pattern, and 200 bits of random data. An Icarus testbench (`benches/wake_corr_tb.sv`) drives the correlator from each stream with the clock stopped while the carrier is off, predicts `wake` from the sent bits and the arming rule, checks `wake` and every recovered bit, and prints `failures`. The reset test (`benches/wake_corr_reset_tb.sv`) drives every input from X, asserts `rst_n`, and counts the outputs that are X or Z afterwards. The planted fault `field_reset_dropped` resets the register and count from `rst_n` alone, and must fail `logic_bench`.

## The correlator's layout

`flow/run.sh` takes wake_corr from `rtl/wake_corr.sv` through the stock OpenROAD-flow-scripts flow for sky130hd (`$FLOW_HOME`), with the settings in `flow/config.mk` and the constraints in `flow/constraint.sdc`. Yosys reads the SystemVerilog with its built-in slang frontend. The flow repairs timing at a slow and a fast corner together, and again after the clock tree is built (`flow/post_cts.tcl`), because the port delays count from the mean clock arrival at the registers. The script then checks the final GDS with the platform's KLayout DRC deck, and times the routed layout once at each corner, with only that corner's Liberty loaded, parasitics extracted by OpenRCX with that corner's rules, and a derate of 5 % early and late on cells and nets.

| Corner | Liberty | Extraction | Checked for |
|---|---|---|---|
| slow | ss, 100 C, 1.60 V | max | setup, recovery |
| fast | ff, -40 C, 1.95 V | min | hold, removal |

The kit has no Liberty at 1.62 or 1.98 V. The fast corner's 1.95 V is 30 mV below the highest supply, which is not timed.

| Port | Constraint | Reason |
|---|---|---|
| `clk` | 590 ns (1.695 MHz), driven by a clkbuf_2 | The carrier divided by eight |
| `rst_n`, `clear`, `pattern`, `max_errors` | Input delay 0 to 295 ns | Driven by registers on `clk` elsewhere on the chip |
| `rx_data`, `field` | At most 10 ns to the first register, no hold check | Asynchronous to `clk`, each enters a two-flop synchroniser |
| `wake`, `bit`, `bit_valid` | Output delay 0 to 295 ns | Read by registers on `clk` elsewhere on the chip |

You can run the flow alone with `flow/run.sh FOLDER`. It writes the build to `FOLDER/orfs` (by default `build/flow/orfs`), and the layout picture to `reports/sky130hd/wake_corr/base/final_all.webp.png` there. The flow's `make lvs` fails as installed and is not run, so the correlator's layout has no LVS.

## Using it

Install the tools listed below, then run one of:

| Command | What it does |
|---|---|
| `make demo` | Builds the Python environment, runs the decode testbench at the typical corner (about 5 minutes on an idle machine) and prints the sent and received patterns |
| `make test` | Builds the Python environment, runs the pytest tests, draws rx_core, then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | Draws rx_core into `build/layout/rx_core.gds` |
| `make layout-png` | Redraws `doc/rx_core_layout.png` from it |
| `make crossings` | Each block's shortest testbench, and decode, at the four crossing corners |
| `make threshold-300` | The threshold testbench over 300 mismatch samples at tt, extracted core (`threshold-300-schematic` on the schematic) |
| `make decode-mismatch` | Decode at tt over 30 mismatch samples |
| `make decode-ramp`, `make ramp-idle`, `make idle-long` | The long runs above, at the three corners |
| `make gmin` | gft at default gmin and at 1e-15 at ss_cold and ss with 85 C, and the main loop with the restore active at four corners |
| `make model-sweep` | The model's bit errors against index and amplitude, 10^6 bits at each corner, into `build/model_sweep/` |
| `make datasheet` | Redraws the datasheet's plots in `doc/` from the CI run in `build/signoff/prowl_wake` (or `DATASHEET_CI`), `make threshold-300` and `make model-sweep`; installs matplotlib into `build/venv` |
| `make range-edge` | The largest coil amplitude decoded at every corner, one burst at 1.5 to 3 Vpk, into `build/signoff/range_edge` |
| `make stimulus` | Retypes the bit stimuli of the history and modulated_run testbenches after an edit of `benches/stimulus.py` |

`.ci/run` installs what it needs and calls `make test`, then prints each testbench's processor minutes and the CI run's own total (see Testbenches and their processor time). It fails on SIGNOFF FAIL or SIGNOFF ERROR. signoff's verdict is its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Pins of prowl_wake_rx

| Pin | Direction | Function |
|---|---|---|
| `rf_in` | input | Coil terminal, AC-coupled inside env_det |
| `trim_os3` to `trim_os0` | input | Slicer offset trim, sign and magnitude; `1000` adds nothing |
| `hys1`, `hys0` | input | Slicer hysteresis: `00` to `11` give about +-20, 30, 40 and 50 mV at `amp` |
| `thr1`, `thr0` | input | Threshold offset Voff = `vth` - `vcm`: `00` to `11` give 100, 150, 200 and 250 mV. Use `10` for 10 % index and `00` for 5 % |
| `sens` | input | Long range: high lowers the rising trip of `field` from about 95 to about 44 mV of `det` above `idle` (tt). Static, set while `field` is low. Use `thr` = `00` with it |
| `rx_data` | output | High for the unmodulated carrier, low during a modulated bit |
| `field` | output | High while the carrier is present |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

The testbenches use `trim_os` = `1000`, `hys` = `10` and `thr` = `10`.

### Long range

`field` rises when `det` stands a set level above `idle`. In settle_ctl that level is half the comparator's tail current across five offset bars on the `det` side of its pair, and the last bar is shorted while `field` is high, for hysteresis. With `sens` high a switch shorts the middle three bars, so the rising trip falls to about 44 mV. At 150 mVpk `det` rises 73, 77 and 69 mV above `idle` at tt, ss_cold and ff_hot (mean over 60 to 74 us in `decode_sens` runs at a 2 ns step), which leaves 29, 41 and 15 mV above the rising trip. The switch is 3 um long, and its on-resistance (about 30 kohm) is part of that trip. With `sens` low the switch is off, and the trips are those that every other row runs with. The data path does not change, and `thr` = `00` gives the largest margin to a step of about 170 to 200 mV at `amp`.

| Trip, `det` less `idle` | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rising, `sens` low | 95.1 mV | 78.7 mV | 114.7 mV |
| Falling, `sens` low | 76.4 mV | 63.0 mV | 92.6 mV |
| Rising, `sens` high | 44.1 mV | 36.2 mV | 53.9 mV |
| Falling, `sens` high | 25.7 mV | 20.9 mV | 32.0 mV |

The trips come from `signoff sim signoff/prowl_wake.toml field_trip --corner tt,ss_cold,ff_hot` (schematic of settle_ctl, env_det and bias_ref). The testbench ramps `det` at 0.1 mV/us through the detector's output resistance, against the detector's own follower, and reads `det` less `idle` just before each edge of `field`. The tail current comes from the beta multiplier, and that current times a poly resistance rises with temperature, so every trip scales by about 0.82 at ss_cold and 1.21 at ff_hot against tt.

| Row | Limit | Figure | Run |
|---|---|---|---|
| `sens_trip`: rising trip with `sens` high, 30 samples at tt | mean less and plus 3 sigma within 35 to 55 mV | 38.0, 51.7 mV (mean 44.9 mV, sigma 2.27 mV) | `signoff sim signoff/prowl_wake.toml field_trip --corner tt --samples 30`, and the CI run |
| `decode_sens`: bit errors at 150 mVpk and 10 %, `thr` = `00`, `sens` high | 0 at every corner | 0, 0, 0 (tt, ss_cold, ff_hot) | the CI run of the results table |
| `decode_sens`: smallest level-to-trip margin | | 40.1, 49.1, 25.7 mV | the same, at a 4 ns step (40.4, 49.3 and 32.8 mV at 2 ns) |

`decode_sens` runs with the extracted rx_core. At ff_hot the margin is set by the modulated level, because the detector's conversion gain at 150 mVpk is about 0.65 there. At tt and ss_cold it is set by the unmodulated bits that follow a modulated one (see the failure note "The slicer's switching kicks vcm, and the restore overshoots"). The slicer's reference device returns its channel charge to `vth` at each decision, `vth` is decoupled to `vcm`, and the kick on `vcm` comes back ten times larger on `amp`. The restore, enabled again during the undershoot that follows each modulated bit, integrates it and leaves `amp` above `vcm` for the next bits. Two trials on bias_ref (`vth` decoupled to `vss`, 4 pF on `vcm`) did not raise the smallest margin, so the item stands in `signoff/pending` as `sens_data_margin`. At 200 mVpk and ff_hot with `sens` high the margin is 52.7 mV (2 ns step), not a few millivolts.

Over 30 samples at ss_cold and at ff_hot the rising trip with `sens` high has a mean less 3 sigma of 29.9 mV and a mean plus 3 sigma of 61.3 mV (the same testbench with `--corner ss_cold,ff_hot --samples 30`). The row holds it at tt alone, where signoff takes its samples. The falling trip with `sens` high stays above the level at which `det` rests without carrier (2.1 mV above `idle`, sigma 4.3 mV over the samples at tt) by more than 5 sigma, so `field` falls when the carrier goes.

### Ports that differ from the architecture

| Cell | Change | Reason |
|---|---|---|
| env_det | New output `idle`, a replica follower without carrier | settle_ctl compares `det` with it, so the carrier threshold tracks the follower over corners |
| settle_ctl | New input `idle` | As above |
| settle_ctl | New input `rx_data` | Its watchdog restarts the settle one-shot after a modulated reading longer than any legal run |
| bias_ref | One bias pin per block: `ibias_det`, `ibias_ota`, `ibias_slc`, `ibias_ctl` | Each sources 250 nA at tt into a diode-connected nfet in its block |
| bb_fbnet | `settle` high closes the switch; the cell inverts it for its pfet switch | The switch is a pfet with its well on `amp` |
| bb_restore | New block: `amp`, `vcm`, `rx_data`, `field`, `settle` in, current into `sum`, with `ibias` | Restores the baseline while the carrier is present; the pseudo-resistor alone cannot |
| bias_ref | Fifth bias pin `ibias_rst` | Biases bb_restore |

## Simulation settings

Every ngspice run uses `set num_threads=1`, and every testbench uses a Newton voltage tolerance of 1e-10 V (`vntol`, in the configuration's `[spice]` options). At ngspice's default of 1e-6 V the stage gained charge at `sum` under the carrier ripple at every time point, which showed as a creep of `amp` of about 0.5 mV/us at ff_hot, and failed a run of 16 modulated bits at 5 % index. A convergence study on that run showed that halving the time step leaves the creep where it was, and that from a vntol of 1e-10 V on the result no longer moves with the method, reltol, vntol or the step (failure note "amp crept upward under the carrier"). Trapezoidal integration is kept, because Gear at a 2 ns step damps the coil to 3 % below its amplitude. The start-up testbench alone uses Gear, to stop trapezoidal ringing on the reference's stiff nodes.

The testbenches that run the carrier through the coil (decode, range, lockup, modulated_run, detector, and the model's detector and chain runs) take a fixed step of 4 ns, and the others a coarser one. A step study at 0.5, 1, 2 and 4 ns (failure note "Margins at a 2 ns step") showed that the margins at tt and ss_cold agree within 1 mV between 2 and 4 ns and within 3 mV of 1 ns. At ff_hot the restore's recovery after a modulated bit takes one of two forms depending on the step, so the smallest margin there spreads over about 30 mV between steps (122 to 154 mV in decode), and 4 ns gives the lower, cautious figures. The tank's amplitude reads 3 % high at 4 ns, so every testbench prints the amplitude it measured at `rf_in`. The long runs outside CI (decode-ramp, idle-long) still step at 2 ns.

ngspice's default gmin (1e-12 S) is kept. At ss_cold the pseudo-resistor in bb_fbnet conducts far less than gmin, so gmin sets the simulated DC path at `sum`. `make gmin` runs the gft testbench at default gmin and at 1e-15, at ss_cold and at ss with 85 C:

| Corner | gmin | `amp` less `vcm` | Margin of T |
|---|---|---|---|
| ss_cold | 1e-12 S | -0.092 mV | 87.89 degrees at 215 kHz |
| ss_cold | 1e-15 S | -0.113 mV | refused, T at 1 mHz at -48.9 degrees |
| ss with 85 C | 1e-12 S | -0.0055 mV | 85.63 degrees at 228 kHz |
| ss with 85 C | 1e-15 S | -0.0064 mV | 85.63 degrees at 228 kHz |

At ss_cold with gmin at 1e-15 only femtoampere conductances remain at `sum`, so T at 1 mHz is not yet real and the extractor refuses the run. The operating point agrees both ways, so the default stays.

## Testbenches and their processor time

signoff runs each testbench at every corner and at every `at` of its rows, and each planted fault runs its testbench again. `.ci/run` prints, after `make test`, the minutes of each testbench with its faults (`python3 -m prowl_wake.cpu_time`), read from signoff's run folders. A run holds one core from the moment its log is opened until its end, so the time between the log's birth and its last change is the run's processor time, a little more where the machine is busy. The table comes from the CI run of the results table (commit 8010ce8, 1,243 s on 8 cores).

| Testbench | Runs in CI, faults included | Processor minutes | Rows |
|---|---|---|---|
| modulated_run | 6 (two rows at 3 corners) | 23.7 | modulated_run_5pct, modulated_run_10pct |
| model | 3 | 18.4 | model_agreement, model_agreement_parked |
| model_ber | 13 (two `at` at 3 corners, the fault `restore_pair_swapped` at 3, and the block runs) | 18.4 | model_5pct, model_ber_10pct, model_ber_length, model_sens_150mv, model_sens_length, model_sens_idle |
| lockup | 3 | 17.6 | lockup_recovery |
| decode | 6 (300 mVpk and 150 mVpk at 3 corners) | 16.8 | decode_tt, decode_corners, supply_current, field_power_up, baseline_idle, decode_sens |
| range | 3 | 14.8 | range_700mv, range_1500mv |
| logic | 6 (the bench and the fault `field_reset_dropped`, each with its block runs) | 6.7 | logic_bench, logic_reset |
| drift | 3 | 6.6 | carrier_drift |
| detector | 3 | 5.1 | detector_gain |
| threshold | 30 | 4.3 | threshold_mismatch |
| gft | 9 (3 corners, the fault `gft_jz_reversed` and its clean run) | 3.0 | loop_stability, gft_reconstruction, pm_extracted |
| flow | 1 | 2.5 (wall time of a run on several cores) | flow_setup, flow_hold, flow_routed |
| field_trip | 30 | 2.0 | sens_trip |
| history | 3 | 1.2 | baseline_recovery |
| gft_restore | 6 | 1.1 | restore_loop_stability |
| startup | 8 (3 corners, the fault `startup_device_deleted`) | 0.3 | startup |
| rx_core's configuration (core_hysteresis, DRC, LVS, extraction, its fault) | 13 | 0.5 | core_hysteresis |
| Sum | | 143.0 | |

The sum stays within the 160 processor minutes that let a machine with 2 cores finish CI within its 120 minutes. `.ci/run` also prints the processor time of every process of `make test`, which was 128.7 minutes of user time and 1.3 of system time in that run, less than the sum because a busy machine stretches the wall time of each run. The carrier testbenches cost half of what they did at 2 ns (see Simulation settings), and the `sens` records of the model share the block runs of the 10 % record, which are most of a `model_ber` run.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: it runs every testbench at every corner, checks the drawn core's DRC, LVS and extraction, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 | Every simulation |
| Magic 8.3 | Draws rx_core from the kit's device generators; signoff extracts and checks it with Magic, netgen and KLayout |
| SKY130 PDK (`sky130A` under `$PDK_ROOT`) | Device models, Magic's device generators and technology, and the standard-cell inverter that loads `rx_data` |
| Python 3 with `venv`, NumPy and pytest | The GFT extractor, the demo and the tests; `make` installs NumPy and pytest from PyPI into `build/venv` |
| KLayout's Python module (in `$PYTHON_EXE`) | The layout picture |
| GNU make, patch | The build, and the planted faults that signoff applies to a copy |
| Icarus Verilog 13 (`iverilog`, `vvp`) | The correlator's testbench and reset test |
| Yosys 0.69 | Synthesises wake_corr, reading SystemVerilog with its built-in slang frontend |
| OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) | Floorplan, placement, clock tree, routing, extraction and timing of wake_corr |
| KLayout 0.30 | Writes wake_corr's GDS and checks it with the platform's DRC deck |

## Files

| Path | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit per block, and the levels `rx_core` and `prowl_wake_rx`. `rx_core.spice` includes `bb_ota.spice` and `slicer.spice`, which is how LVS reads the drawn core's schematic |
| `layout/` | `rx_core.tcl`, the Magic script that draws rx_core, and `render.py`, which draws its picture |
| `benches/` | ngspice testbenches, the model's block decks in `benches/model/`, the correlator's SystemVerilog testbenches and `logic.sh`, and the configurations of the runs outside CI; `stimulus.py` types out the bit stimuli of history and modulated_run (`*_stimulus.spice`, generated, do not edit) |
| `prowl_wake/` | The GFT extractor, the behavioural model with its benches, the correlator's stream writer, the flow's report reader, the range edge's report, the tally of processor minutes, the datasheet's plots and the demo report |
| `rtl/` | `wake_corr.sv`, the wake-pattern correlator |
| `flow/` | `run.sh`, which takes wake_corr through the stock OpenROAD flow, with its settings, constraints, repair after the clock tree and routed timing |
| `tests/` | pytest tests of the extractor, the model, the correlator's testbench, the flow's report reader, the range edge's report, the tally of processor minutes and the datasheet's inputs, on cases in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The receiver's configuration, the locked limits, the drawn core's configuration `rx_core.toml`, and the pending list |
| `doc/` | The datasheet with its plots, the design review, a note on each design failure, and the layout picture |
