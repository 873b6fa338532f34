# prowl-wake

prowl-wake is a 13.56 MHz ASK wake-up receiver for a wearable patch chip, designed in SKY130 at transistor level. It turns the tag coil's voltage into a bit stream (`rx_data`) at 106 kb/s, down to 10 % modulation index and 300 mVpk coil amplitude, from a 1.62 to 1.98 V supply at -20 to 85 C, and draws under 30 uA. A native-NMOS peak follower detects the envelope, a capacitive-feedback folded-cascode OTA amplifies it ten times, and a hysteretic slicer compares the result with a threshold `vth` taken from the same resistor string as the amplifier's reference `vcm`. A beta-multiplier reference with start-up biases every block, and a settle controller resets the AC-coupled stage at power-up and when the carrier arrives.

The baseband loop is analysed with the General Feedback Theorem. The extractor in `prowl_wake/gft.py` reads three AC runs of the gft testbench and returns the ideal gain H-infinity, the loop gain T, the null loop gain Tn and the direct transmission H0, as defined in "The General Feedback Theorem: A Final Solution for Feedback Systems" (R. D. Middlebrook, IEEE Microwave Magazine, April 2006, section "The GFT for Two Injected Test Signals"). Its known-answer test is the inverting opamp example of "Null Double Injection and the General Feedback Theorem" (R. D. Middlebrook, design-oriented analysis course notes, chapter 11).

```
 coil (L, C, R, Q = 20, testbench)
        |
      rf_in --> env_det --det--+--> bb_fbnet + bb_ota --amp--> slicer --> rx_data
                  |  idle      |       ^ settle   (x10, inverting)  ^ vth = vcm + Voff
                  +------------+--> settle_ctl --settle, field      | trim_os[3:0], hys[1:0]
                                       ^ ready                      |
                  bias_ref (beta multiplier, start-up): ibias_*, vcm, vth (thr[1:0]), ready
```

## Results

Every figure below comes from the schematic netlists (no block is drawn yet), simulated by `signoff`. The runs are named in the last column: "CI" is `signoff run signoff/prowl_wake.toml`, run whole as `make test` does, and a `signoff sim` line names the single run.

RESULTS_TABLE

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
| bias_ref | One bias pin per block: `ibias_det`, `ibias_ota`, `ibias_slc`, `ibias_ctl` | Each sources 250 nA into a diode-connected nfet in its block |
| bb_fbnet | `settle` high closes the switch; the cell inverts it for its pfet switch | The switch is a pfet with its well on `amp` |

## Simulation settings

Every ngspice run uses `set num_threads=1`. ngspice's default gmin (1e-12 S) is kept. At ss_cold the pseudo-resistor in bb_fbnet conducts far less than gmin, so gmin sets the simulated DC path at `sum`. `make gmin` shows that this does not change the results that matter: `amp` - `vcm` at the operating point is -0.059 mV at default gmin and -0.038 mV at 1e-15 at ss_cold, and -0.0034 mV and -0.0041 mV at ss with 85 C; the phase margin at ss with 85 C is 90.88 and 90.87 degrees. At ss_cold with 1e-15 the extractor refuses the run, because T at 1 mHz then has a phase of -52.9 degrees. T from the same files, computed with the low-frequency check left out in an interactive session, crosses unity at the same 263 kHz with the same 92.5 degree margin. With gmin at 1e-15 the gft testbench could therefore not run at ss_cold, so the default stays.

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
