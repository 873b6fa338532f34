# prowl-wake 13.56 MHz ASK wake-up receiver

prowl-wake turns the voltage of a tag coil tuned to 13.56 MHz into a bit stream at 106 kb/s and raises `wake` when a programmed 16-bit pattern arrives. It decodes down to 300 mVpk of coil amplitude and 10 % modulation index from a 1.62 to 1.98 V supply at -20 to 85 C, and it draws about 10 uA while it listens. It is built in SKY130 at transistor level, and its amplifier and slicer are drawn as one core, rx_core. You connect the coil to `rf_in`, choose the threshold, hysteresis and offset trim with static pins, and read `rx_data` and `field`, or let the wake-pattern correlator read them.

## Block diagram

```
 coil (L, C, R, Q = 20, off chip)
        |
      rf_in --> env_det --det--+--> bb_fbnet + bb_ota --amp--+--> slicer --> rx_data --> wake_corr --> wake, bit, bit_valid
                  |  idle      |       ^ settle   ^ sum      |      ^ vth = vcm + Voff       ^ clk, rst_n, pattern,
                  |            |       |          +- bb_restore <-- rx_data, field, settle      max_errors, clear
                  +------------+--> settle_ctl --settle, field --------------------------------> field
                                       ^ ready, rx_data, sens
                  bias_ref (beta multiplier, start-up): bias currents, vcm, vth (thr[1:0]), ready
```

A native-NMOS source follower (env_det) charges a hold capacitor on the carrier's peaks, so `det` follows the envelope. The capacitive-feedback stage (bb_fbnet around the folded-cascode OTA) amplifies the envelope's steps ten times and inverts them, so `amp` rests at `vcm` during the unmodulated carrier and rises by the step during a modulated bit. The hysteretic slicer compares `amp` with `vth`, which lies Voff above `vcm` on the same resistor string, so the two references' errors cancel. While the carrier is present, the baseline restore (bb_restore) pulls `amp` back to `vcm` during every unmodulated bit, which holds the slicing point against data history and slow drift of the carrier or the supply. The settle controller (settle_ctl) shorts the stage's feedback capacitor at power-up and for a short time after the carrier arrives, drives `field`, and resets the stage once more if `rx_data` reads modulated for longer than any legal run.

## Pins

### Receiver (prowl_wake_rx)

| Pin | Direction | Function |
|---|---|---|
| `rf_in` | input | Coil terminal, AC-coupled inside env_det |
| `trim_os3` to `trim_os0` | input | Slicer offset trim, sign (`trim_os3`) and magnitude; `1000` adds nothing |
| `hys1`, `hys0` | input | Slicer hysteresis |
| `thr1`, `thr0` | input | Threshold offset Voff = `vth` - `vcm` |
| `sens` | input | Long range: high lowers the carrier threshold of `field`. Static, change it only while `field` is low |
| `rx_data` | output | High for the unmodulated carrier, low during a modulated bit. Valid only while `field` is high |
| `field` | output | High while the carrier is present |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

`rx_data` and `field` drive one standard-cell input each (sky130_fd_sc_hd inverter in every testbench).

### Correlator (wake_corr)

| Pin | Direction | Function |
|---|---|---|
| `clk` | input | 1.695 MHz, the carrier divided by 8. It stops with the carrier |
| `rst_n` | input | Asynchronous reset, active low |
| `rx_data`, `field` | input | From the receiver, asynchronous to `clk` |
| `pattern[15:0]` | input | The wake pattern, first bit received in bit 15, steady while in use |
| `max_errors[1:0]` | input | The largest Hamming distance that still wakes, steady while in use |
| `clear` | input | Synchronous to `clk`. Clears `wake` and restarts the arming count |
| `wake` | output | The pattern has arrived. A level held until `clear` or `rst_n` |
| `bit` | output | The last recovered bit (the RTL declares it as the escaped identifier `\bit `, since `bit` is a SystemVerilog keyword) |
| `bit_valid` | output | One clock pulse for each recovered bit |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Carrier frequency | | 13.56 | | MHz |
| Coil amplitude, unmodulated (a), `sens` low | 300 | | 1500 | mVpk |
| Coil amplitude, unmodulated (a), `sens` high, `thr` = `00` | 150 | | | mVpk |
| Modulation index (a - b)/(a + b), `thr` = `10` | 10 | | | % |
| Bit rate | | 106 | | kb/s |
| Coil at the testbenches | | L = 1 uH, C = 135.6 pF, Q = 20 | | |

The 1500 mVpk maximum holds at tt, ss_cold and ff_hot. At 1.62 V it does not hold at every corner: 1.5 Vpk fails to decode at 85 C on slow and on fast transistors.

The 5 % index with `thr` = `00` is decoded by the transistor-level testbench of 16 modulated bits and by the behavioural model, but it is not a guaranteed condition.

## Electrical characteristics

Every figure is given over the three corners of the specification: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low). Min and max are the least and greatest of the three, and typ is tt. The source column says whether a figure comes from the schematics of the blocks around the extracted rx_core ("extracted core"), from rx_core alone, or from the behavioural model. The run column names the testbench, and the CI run section at the end names the run.

| Parameter | Min | Typ | Max | Unit | Source | Testbench |
|---|---|---|---|---|---|---|
| Supply current, listening (idle) | 7.2 | 9.6 | 12.9 | uA | extracted core | decode |
| Supply current, receiving | 7.8 | 9.9 | 13.0 | uA | extracted core | decode |
| Bit errors, 16-bit pattern at 300 mVpk and 10 % | 0 | 0 | 0 | bits | extracted core | decode |
| Smallest distance from a level of `amp` to a trip point | 120.7 | 126.1 | 128.2 | mV | extracted core | decode |
| Bit errors at 150 mVpk and 10 %, `thr` = `00`, `sens` high | 0 | 0 | 0 | bits | extracted core | decode |
| Smallest distance to a trip point at 150 mVpk, `sens` high | 25.7 | 40.1 | 49.1 | mV | extracted core | decode |
| Bit errors at 0.7 and at 1.5 Vpk, 10 % | 0 | 0 | 0 | bits | extracted core | range |
| Carrier threshold of `field`, rising, `sens` low | 78.7 | 95.1 | 114.7 | mV above rest | schematic | field_trip |
| Carrier threshold of `field`, rising, `sens` high | 36.2 | 44.1 | 53.9 | mV above rest | schematic | field_trip |
| Chain delay, carrier step to `rx_data` | 1.67 | 1.81 | 1.84 | us | extracted core | decode |
| Detector step gain at 300 mVpk | 0.758 | 0.770 | 0.770 | | extracted core | detector |
| Reference start-up, worst of 1 us ramp, 1 ms ramp and zero-current start | 5.9 | 6.3 | 7.3 | us | extracted core | startup |
| Slicer hysteresis at `amp`, `hys` = `10` | 77.4 | 85.6 | 94.0 | mV | rx_core alone | core_hysteresis |
| Threshold error at `det`, mean and sigma over 300 mismatch samples, untrimmed | | -0.219, 0.389 | | mV | extracted core, tt only | threshold |
| Watchdog, modulated reading before the stage is reset | 184 | 204 | 225 | us | extracted core | lockup |

The chain gain from the envelope at `rf_in` to `amp` at 10 kHz, and the model's agreement with it, are in the section on the model. The start-up figures come from the schematic of bias_ref, which is not drawn, and every figure of the receiver is simulated with the estimated wire loads of the blocks outside rx_core.

## Trim and threshold codes

| `thr1` `thr0` | Voff = `vth` - `vcm` | Use |
|---|---|---|
| `00` | 100 mV | 5 % index |
| `01` | 150 mV | |
| `10` | 200 mV | 10 % index |
| `11` | 250 mV | |

| `hys1` `hys0` | Hysteresis at `amp` (design) |
|---|---|
| `00` | +-20 mV |
| `01` | +-30 mV |
| `10` | +-40 mV |
| `11` | +-50 mV |

Choose Voff near half the step that a modulated bit makes at `amp`: 390 mV at 10 % and 205 mV at 5 % at the lowest amplitude, so `thr` = `10` for 10 % and `00` for 5 %.

`trim_os[3:0]` moves both trip points together. `trim_os3` selects the direction and `trim_os2` to `trim_os0` the magnitude, in binary weights, and `1000` adds exactly nothing. At tt, code `0111` raises the threshold at `det` by 2.70 mV and `1111` lowers it by 2.70 mV (scratch copies of the threshold testbench at those codes, extracted core), and `0001` moves it by a seventh of that, about 0.39 mV. The untrimmed 3-sigma error is 1.17 mV, so trimming is not needed to meet the 2 mV limit.

## Power-up and carrier arrival

At power-up, bias_ref starts within 7.3 us at every corner and asserts `ready`. settle_ctl keeps the settle switch closed until `ready`, `det` within about 10 mV of its rest and a steady supply, and then for a hold that runs on its own bias current. `field` stays low until a carrier is present, so it cannot pulse during power-up (row `field_power_up`, 0 us at every corner). Before `field` rises, `rx_data` is not valid and may toggle.

When the carrier arrives, `det` rises, settle_ctl raises `field` and closes the settle switch again for a one-shot of 10 to 20 us, so `amp` starts from `vcm`. Send the first bit at least 50 us after the carrier starts, and the first bit must follow a carrier at least 75 us after power-up. These are the conditions of the decode testbench, which turns the carrier on at 25 us and sends the pattern from 75 us. The model's idle-length sweep covers idles up to 1 ms before the first carrier.

If a step of the carrier (for example from 400 to 300 mVpk within 1 us) leaves `amp` above `vth`, `rx_data` reads modulated and the restore parks. The watchdog then resets the stage after 184 to 225 us of modulated reading, longer than any legal run of 16 modulated bits (151 us), and a pattern sent 300 us after the step decodes (row `lockup_recovery`).

A 1 ms supply ramp with the carrier already on is a known limitation. The hold then does not wait for a steady supply, and at ss_cold `rx_data` reads modulated for about 290 us during and after the ramp, until the watchdog resets the stage 27 us before a pattern sent 75 us after the ramp, which still decodes (`make decode-ramp`, schematic). There `rx_data` is valid again 48 us after the ramp ends, so if your supply can ramp slowly with the carrier present, do not read `rx_data` before then. The case stands in the project's list of open items.

## Baseband loop (General Feedback Theorem)

The loop of the OTA and its capacitive feedback is analysed with the General Feedback Theorem ("The General Feedback Theorem: A Final Solution for Feedback Systems", R. D. Middlebrook, IEEE Microwave Magazine, April 2006). A voltage and a current are injected between `sum` and the OTA's input, and the extractor returns the ideal gain H-infinity, the loop gain T, the null loop gain Tn and the direct transmission H0 from three AC runs. H0 is derived as H-infinity T / Tn. The gain is from the coil's induced voltage to `amp`, with no carrier, so the detector is at its small-signal rest.

| At 10 kHz | tt | ss_cold | ff_hot |
|---|---|---|---|
| H-infinity | 5.88 dB | 7.38 dB | 4.13 dB |
| T | 30.87 dB | 28.25 dB | 33.02 dB |
| Tn | 58.27 dB | 56.05 dB | 60.60 dB |
| H0 | -21.52 dB | -20.41 dB | -23.45 dB |
| Phase margin of T | 87.1 deg at 261 kHz | 87.9 deg at 215 kHz | 85.0 deg at 309 kHz |
| Restore loop margin | 65.4 deg at 14.3 kHz | 70.2 deg at 9.7 kHz | 60.2 deg at 20.3 kHz |

The table comes from `signoff sim signoff/prowl_wake.toml gft --corner tt,ss_cold,ff_hot` (extracted core) and the restore loop from gft_restore in the CI run. H-infinity (1 + 1/Tn)/(1 + 1/T) reproduces the directly simulated H within 3e-6 dB.

![Loop gain T](datasheet_loop_gain.png)

## Decoding

![decode at tt](datasheet_decode.png)

The plot shows the decode testbench at tt. The supply ramps in 1 us, the carrier starts at 25 us and the pattern 0111 1010 0001 0110 follows from 75 us.

## Long range and overload

With `sens` high, `field` rises once `det` stands about 44 mV above its rest (36 to 54 mV over the corners) instead of about 95 mV, so the receiver finds a carrier of 150 mVpk. Set `thr` = `00` with it, and change `sens` only while `field` is low. Over 30 mismatch samples at tt the rising threshold lies within 38.0 and 51.7 mV at mean less and plus 3 sigma. The margin to a trip point at 150 mVpk is 25.7 mV at ff_hot, where the detector's conversion gain at this amplitude is about 0.65.

With `sens` low the receiver decodes coil amplitudes up to 1.5 Vpk at tt, ss_cold and ff_hot. At 1.62 V and 85 C, on slow and on fast transistors, 1.5 Vpk fails to decode. Above 1.5 Vpk `det` reaches the supply at ss_cold and the modulation is lost: at 1.75 Vpk every bit reads unmodulated at ss_cold, and from 2 Vpk on no corner decodes (`make range-edge`, 2 ns step, extracted core). At 1.5 Vpk and ss_cold the margin is 6.4 mV in the CI run. At 3 Vpk the follower's gate swings beyond its 3.3 V rating, so limit the coil's swing at the board if the reader can come that close.

## Threshold error

![Threshold error over 300 samples](datasheet_threshold.png)

The threshold error is the midpoint of the two trip points, referred to `det` through the stage's gain, less its design value Voff/10 (`make threshold-300`, extracted core, tt).

## Wake-pattern correlator

wake_corr synchronises `rx_data` with two flops, recovers the bit clock with a counter that restarts on every edge and samples at the bit centre, shifts each bit into a 16-bit register, and sets `wake` when the register is within `max_errors` of `pattern` and the correlator is armed. It arms only after 16 bits since reset, `clear` or the rise of `field`. While `field` is low, the register and the arming count are held clear by an asynchronous reset, because the clock stops with the carrier, and the reset is released two clock edges after `field` rises.

A pattern must differ by more than `max_errors` from every step word, that is every word of the form 1...10...0 or 0...01...1 (0xFF00, 0x00FF, 0xFFFE, 0xFFFF and so on), because a carrier that arrives, idles or is lost shifts such words in.

The correlator is synthesised and routed on sky130hd by the kit's stock OpenROAD flow (`flow/run.sh`). It is timed at the slow corner (ss, 100 C, 1.60 V) for setup and at the fast corner (ff, -40 C, 1.95 V) for hold, with a 5 % derate.

| Figure | Value | Source |
|---|---|---|
| Clock | 1.695 MHz (590 ns) | constraint |
| Worst setup slack, slow corner | 9.38 ns, on the bounded wire from `rx_data` or `field` to its first flop (286 ns on paths timed against `clk`) | routed layout |
| Worst hold slack, fast corner | 0.202 ns | routed layout |
| Routing, DRC, antenna and electrical violations | 0 | routed layout |
| Cells | 178 and 67 tap cells, 2,268 um2 of cells in a core of 4,723 um2 | routed layout |

## Behavioural model and bit-error rate

The Python model (`prowl_wake/model.py`) steps the chain from the coil's envelope to `rx_data` and `field` every two carrier periods. It takes every parameter from block runs at the corner it models: the detector's gain and droop, the OTA's gain and bandwidth, the restore's transconductance, limits, offset and internal pole, Cf and Cin, the slicer's trip points and delay, settle_ctl's hold and one-shot, and the noise at `det` from a `.noise` run (an estimate, since ngspice's devices are silent in transient).

| Chain gain at 10 kHz, envelope at `rf_in` to `amp` | tt | ss_cold | ff_hot |
|---|---|---|---|
| Receiving (restore active), transistors | 14.59 dB | 16.87 dB | 11.34 dB |
| Receiving, model | 14.46 dB | 16.92 dB | 11.26 dB |
| Restore parked, transistors | 17.75 dB | 17.83 dB | 17.59 dB |
| Restore parked, model | 17.62 dB | 17.63 dB | 17.48 dB |

While the carrier is present the restore makes the stage a high-pass near 10 to 22 kHz, so the receiving gain at 10 kHz lies 1 to 6 dB below the parked one. The model agrees with the transistors within 0.2 dB in both states (the `model` testbench in the CI run, schematic blocks with the extracted rx_core against the model).

At 300 mVpk the model decodes 10,000 random bits with noise, idles of 30 us to 1 ms before the carrier, runs of 12 modulated bits and a 150 us carrier gap without error at 10 % (`thr` = `10`) and at 5 % (`thr` = `00`) at every corner. Over 10^6 bits at each corner (`make model-sweep`), errors appear only at 250 mVpk and 4 % index.

![Bit-error rate from the model](datasheet_ber.png)

## Layout

![rx_core layout](rx_core_layout.png)

rx_core (the OTA and the slicer) measures 21,593 um2. Its input pair and the slicer's two pairs are common-centroid with dummies, and its mirrors are interdigitated. It is DRC clean in KLayout and Magic and matches its schematic in LVS (`signoff run signoff/rx_core.toml`).

## Where the figures come from

| Figures | Run |
|---|---|
| Electrical characteristics, long range and overload, restore loop, model rows, correlator rows | `.ci/run` on a fresh clone of commit 8010ce8 (`signoff run` on each configuration, carrier testbenches at a 4 ns step) |
| Decoding and loop-gain plots, supply current and start-up in the table | `make test` on commit 2b4c50b, at a 2 ns step, whose circuits differ only by the `sens` switch and the larger field comparator pair of settle_ctl |
| Range edge | `make range-edge` on commit 4816620, at a 2 ns step |
| Slicer hysteresis, layout area, DRC and LVS | `signoff run signoff/rx_core.toml` in the same run |
| GFT table | `signoff sim signoff/prowl_wake.toml gft --corner tt,ss_cold,ff_hot`, whose margins equal the CI run's |
| Threshold histogram | `make threshold-300` |
| Offset trim steps | scratch copies of the threshold testbench at trim codes `0111` and `1111`, tt |
| Bit-error plot | `make model-sweep` on commit a20d569, whose model and circuits are those of this release |
| Correlator's timing and size | the flow testbench in the same `make test` run |

`make datasheet` redraws the four plots from those runs, and `make layout-png` the layout picture.

