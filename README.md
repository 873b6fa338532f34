# prowl-wake

prowl-wake is a 13.56 MHz ASK wake-up receiver for a wearable patch chip, designed in SKY130 at transistor level. It turns the tag coil's voltage into a bit stream (`rx_data`) at 106 kb/s, down to 10 % modulation index and 300 mVpk coil amplitude, from a 1.62 to 1.98 V supply at -20 to 85 C, and draws under 30 uA. A native-NMOS peak follower detects the envelope, a capacitive-feedback folded-cascode OTA amplifies it ten times, and a hysteretic slicer compares the result with a threshold `vth` taken from the same resistor string as the amplifier's reference `vcm`. A beta-multiplier reference with start-up biases every block, and a settle controller resets the AC-coupled stage at power-up and when the carrier arrives. While the carrier is present, a baseline restore pulls `amp` back to `vcm` during every unmodulated bit, so neither the data nor a slow drift of the carrier or the supply moves the slicing point.

The baseband loop is analysed with the General Feedback Theorem. The extractor in `prowl_wake/gft.py` reads three AC runs of the gft testbench and returns the ideal gain H-infinity, the loop gain T, the null loop gain Tn and the direct transmission H0, as defined in "The General Feedback Theorem: A Final Solution for Feedback Systems" (R. D. Middlebrook, IEEE Microwave Magazine, April 2006, section "The GFT for Two Injected Test Signals"). Its known-answer test is the inverting opamp example of "Null Double Injection and the General Feedback Theorem" (R. D. Middlebrook, design-oriented analysis course notes, chapter 11).

```
 coil (L, C, R, Q = 20, testbench)
        |
      rf_in --> env_det --det--+--> bb_fbnet + bb_ota --amp--+--> slicer --> rx_data
                  |  idle      |       ^ settle   ^ sum      |      ^ vth = vcm + Voff
                  |            |       |          +- bb_restore <-- rx_data, field, settle
                  +------------+--> settle_ctl --settle, field      trim_os[3:0], hys[1:0]
                                       ^ ready
                  bias_ref (beta multiplier, start-up): ibias_*, vcm, vth (thr[1:0]), ready
```

## Results

Every figure below comes from the schematic netlists (no block is drawn yet), simulated by `signoff`. The last column names the run, with C standing for the corner of the column.

| Row or figure | Limit | tt | ss_cold | ff_hot | Run (schematic) |
|---|---|---|---|---|---|
| decode: bit errors, 16-bit pattern at 300 mVpk and 10 % | 0 | 0 | 0 | 0 | `signoff sim signoff/prowl_wake.toml decode --corner C` |
| decode: smallest level-to-trip margin | | 148 mV | 160 mV | 155 mV | same |
| decode: `amp` less `vcm` before the pattern and at the end | | 4.1, 4.0 mV | -2.3, 3.9 mV | 5.9, -0.4 mV | same |
| decode: chain delay | | 1.59 us | 1.65 us | 1.47 us | same |
| Detector step gain at 300 mVpk, 245 mVpk (step at `det` over the coil's step) | 0.72 (budget) | 0.786, 0.773 | 0.766, 0.766 | 0.771, 0.754 | `signoff sim signoff/prowl_wake.toml detector --corner C` |
| Detector step at `det`, 300 mVpk and 10 % | 39 mV (budget) | 42.4 mV | 41.3 mV | 41.5 mV | same |
| Detector rise above its idle replica over the coil amplitude, 300 mVpk | | 0.631 | 0.645 | 0.607 | same |
| Supply current, idle and receiving (from the transient) | 30 uA at tt | 9.1, 9.6 uA | 6.9, 7.6 uA | 12.4, 12.5 uA | same |
| Start-up time, worst of 1 us ramp, 1 ms ramp and zero-current start | 20 us | 6.3 us | 7.3 us | 5.9 us | `signoff sim signoff/prowl_wake.toml startup --corner C` |
| Start-up branch current after lock | | 2e-9 nA | 0 | 6e-7 nA | same |
| GFT phase margin of T | 55 deg | 88.8 deg | 89.6 deg | 86.8 deg | `signoff sim signoff/prowl_wake.toml gft --corner C` |
| Unity crossing of T | | 286 kHz | 233 kHz | 346 kHz | same |
| Reconstruction error of H | 0.1 dB | 1.5e-9 dB | 1.1e-8 dB | 2.4e-6 dB | same |
| `amp` less `vcm` at the operating point | | 0.05 mV | -0.11 mV | 0.11 mV | same |
| Threshold error at `det`, mismatch before trim, mean and sigma of 30 samples | 2 mV at 3 sigma, on the extracted core | 0.25, 0.42 mV | | | `signoff sim signoff/prowl_wake.toml threshold --samples 30` (tt) |
| Hysteresis at `amp`, hys = 10, mean of 30 samples | | 86.9 mV | | | same |
| history: bit errors after a whole-step baseline error, a long modulated run and a balanced stream | 0 | 0 | 0 | 0 | `signoff sim signoff/prowl_wake.toml history --corner C` |
| drift: bit errors after the carrier falls and rises by 100 mVpk over 20 ms | 0 | 0 | 0 | 0 | `signoff sim signoff/prowl_wake.toml drift --corner C` |
| decode after a 1 ms supply ramp with the carrier already on: bit errors, margin (outside CI) | 0 | 0, 149 mV | not run | not run | `make decode-ramp` |

The threshold row is judged by signoff on the extracted core, which is not drawn yet, so the schematic figures above are not its verdict. history, drift and the detector's step gain are the project's own rows; the first two were added after the second review of the plan. All runs were made from the netlists committed with this file, and `signoff run` in CI repeats each of them at every corner.

Rows that are not met, and parts that are not built, are listed in `signoff/pending`, which CI prints at the end of every run.

## Using it

Install the tools listed below, then run one of:

| Command | What it does |
|---|---|
| `make demo` | Builds the Python environment, runs the decode testbench at the typical corner (about 3 minutes) and prints the sent and received patterns |
| `make test` | Builds the Python environment, runs the extractor's tests, then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs what it needs and calls `make test`. It fails on SIGNOFF FAIL or SIGNOFF ERROR. Longer runs stay outside CI: `make decode-ramp` decodes after a 1 ms supply ramp with the carrier already on, and `make gmin` repeats the gft testbench at ngspice's default gmin and at 1e-15.

## Pins of prowl_wake_rx

| Pin | Direction | Function |
|---|---|---|
| `rf_in` | input | Coil terminal, AC-coupled inside env_det |
| `trim_os3` to `trim_os0` | input | Slicer offset trim, sign and magnitude; `1000` adds nothing |
| `hys1`, `hys0` | input | Slicer hysteresis: `00` to `11` give about +-20, 30, 40 and 50 mV at `amp` |
| `thr1`, `thr0` | input | Threshold offset Voff = `vth` - `vcm`: `00` to `11` give 100, 150, 200 and 250 mV. Use `10` for 10 % index and `00` for 5 % |
| `rx_data` | output | High for the unmodulated carrier, low during a modulated bit |
| `field` | output | High while the carrier is present |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

The testbenches use `trim_os` = `1000`, `hys` = `10` and `thr` = `10`.

### Ports that differ from the architecture

| Cell | Change | Reason |
|---|---|---|
| env_det | New output `idle`, a replica follower without carrier | settle_ctl compares `det` with it, so the carrier threshold tracks the follower over corners |
| settle_ctl | New input `idle` | As above |
| bias_ref | One bias pin per block: `ibias_det`, `ibias_ota`, `ibias_slc`, `ibias_ctl` | Each sources 250 nA at tt into a diode-connected nfet in its block |
| bb_fbnet | `settle` high closes the switch; the cell inverts it for its pfet switch | The switch is a pfet with its well on `amp` |
| bb_restore | New block: `amp`, `vcm`, `rx_data`, `field`, `settle` in, current into `sum`, with `ibias` | Restores the baseline while the carrier is present; the pseudo-resistor alone cannot |
| bias_ref | Fifth bias pin `ibias_rst` | Biases bb_restore |

## Simulation settings

Every ngspice run uses `set num_threads=1`. ngspice's default gmin (1e-12 S) is kept. At ss_cold the pseudo-resistor in bb_fbnet conducts far less than gmin, so gmin sets the simulated DC path at `sum`. `make gmin` runs the gft testbench at default gmin and at 1e-15, at ss_cold and at ss with 85 C. The operating point agrees: `amp` - `vcm` is -0.114 mV and -0.136 mV at ss_cold, and -0.0087 mV and -0.0094 mV at ss with 85 C. So does the loop at ss with 85 C, with a margin of 88.10 degrees both ways. At ss_cold with 1e-15 the extractor refuses the run, because T at 1 mHz then has a phase of -48.5 degrees, as only femtoampere conductances remain at `sum`. T from the same files, computed in an interactive session with the low-frequency check left out, crosses unity at the same 233 kHz with the same 89.55 degree margin as at default gmin. With gmin at 1e-15 the gft testbench could not be judged at ss_cold, so the default stays.

The baseband loop is analysed at the operating point without carrier, where bb_restore is parked. While it is active, it adds a slow path from `amp` to `sum` that gives T a phase of -180 degrees at 1 mHz, so the GFT check at the lowest frequency cannot be met in that state; a scratch run of an earlier cut with ideal bias stand-ins read the margin off the crossing as 93.1 degrees with it active against 93.3 degrees parked, at tt. That was not repeated with the final netlists.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: it runs every testbench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | Every simulation |
| SKY130 PDK (`sky130A` under `$PDK_ROOT`) | Device models and the standard-cell inverter that loads `rx_data` |
| Python 3 with `venv`, NumPy and pytest | The GFT extractor, the demo and the tests; `make` installs NumPy and pytest from PyPI into `build/venv` |
| GNU make, patch | The build, and the planted fault that signoff applies to a copy |

## Files

| Path | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit per block, and the levels `rx_core` and `prowl_wake_rx` |
| `benches/` | ngspice testbenches; `stimulus.py` types out the history testbench's stimulus (`history_stimulus.spice`, generated, do not edit) |
| `prowl_wake/` | The GFT extractor and the demo report |
| `tests/` | pytest tests of the extractor on small decks in `tests/cases/`, and the planted fault in `tests/faults/` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | The design review and a note on each design failure |
