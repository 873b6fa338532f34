# amp crept upward under the carrier

## Symptom

Before bb_restore, `amp` less `vcm` in `decode` was 2.2 mV before the pattern and 40.7 mV after it at tt, and 14.7 mV and 112.3 mV at ff_hot (`signoff sim signoff/prowl_wake.toml decode`, schematic, ngspice's default tolerances). Both levels of `amp` moved up together, so the margin shrank to 124 mV at tt and 71 mV at ff_hot. The charge on `sum` (`amp` + 10 `det` - 11 `sum`, in units of Cf) rose by about 0.25 mV/us from the moment the settle switch opened. With bb_restore in place, the same creep still acted whenever the restore was parked, that is during every modulated bit, and in an earlier cut it locked the receiver after a long modulated run at 5 % index (see the note on the sixteen-bit modulated run).

## Cause

Numerical. ngspice ends the Newton iteration of a time point once every node voltage moves by less than reltol times its value plus vntol (1e-3 and 1e-6 V by default). The creep follows that tolerance and not the time step (table below), so the error that each accepted point leaves in the stage's charge does not average out under the 13.56 MHz ripple, and the stage gains charge at a steady rate.

The convergence study ran the 5 % case of `modulated_run` at ff_hot (thr = 00) from a scratch copy, with the restore parked from 94 us, and took the rise of `amp` less `vcm` and of the stage's charge from 100 to 200 us, each averaged over 1 us (schematic). Times are wall-clock seconds for 205 us on a shared machine.

| Method | reltol | vntol (V) | Step | Rise of `amp` - `vcm` | Rise of charge | Time |
|---|---|---|---|---|---|---|
| trapezoidal | 1e-3 | 1e-6 | 2 ns | 46.3 mV | 50.9 mV | 137 s |
| trapezoidal | 1e-3 | 1e-6 | 1 ns | 38.2 mV | 40.6 mV | 276 s |
| trapezoidal | 1e-4 | 1e-6 | 2 ns | 17.3 mV | 19.3 mV | 170 s |
| trapezoidal | 1e-5 | 1e-6 | 2 ns | -0.6 mV | 1.2 mV | 354 s |
| Gear | 1e-3 | 1e-6 | 2 ns | 35.3 mV | 37.3 mV | 153 s |
| Gear | 1e-4 | 1e-6 | 2 ns | 8.5 mV | 10.5 mV | 170 s |
| Gear | 1e-4 | 1e-6 | 1 ns | 10.3 mV | 12.3 mV | 338 s |
| Gear | 1e-5 | 1e-6 | 2 ns | -1.2 mV | 0.7 mV | 480 s |
| Gear | 1e-5 | 1e-6 | 1 ns | -0.9 mV | 0.9 mV | 453 s |
| Gear | 1e-6 | 1e-6 | 2 ns | -1.3 mV | 0.4 mV | 784 s |
| trapezoidal | 1e-3 | 1e-8 | 2 ns | 0.3 mV | 2.6 mV | 183 s |
| Gear | 1e-3 | 1e-8 | 2 ns | 6.5 mV | 8.7 mV | 183 s |
| trapezoidal | 1e-3 | 1e-10 | 2 ns | -2.8 mV | -0.75 mV | 180 s |
| trapezoidal | 1e-3 | 1e-10 | 1 ns | -2.7 mV | -0.87 mV | 394 s |
| Gear | 1e-3 | 1e-10 | 2 ns | -2.9 mV | -0.73 mV | 199 s |
| Gear | 1e-3 | 1e-10 | 1 ns | -2.4 mV | -0.42 mV | 358 s |
| Gear | 1e-4 | 1e-10 | 2 ns | -2.7 mV | -0.69 mV | 216 s |
| trapezoidal | 1e-3 | 1e-12 | 2 ns | -2.8 mV | -0.77 mV | 197 s |
| Gear | 1e-3 | 1e-12 | 2 ns | -2.8 mV | -0.74 mV | 187 s |

Halving the step leaves the creep where it was, and tightening either tolerance removes it. From vntol = 1e-10 V on, the result no longer moves with the method, reltol, vntol or the step, and tightening reltol alone approaches it from above. abstol has no effect (1e-15 A gave the same figures to 0.1 mV).

Gear integration is no cure by itself, and at a 2 ns step it damps the coil: `decode` at tt read 286 mVpk at `rf_in` with Gear against 296 mVpk with trapezoidal integration.

## Fix

The configuration's `[spice]` options set `vntol=1e-10` for every bench, and trapezoidal integration stays. The start-up bench keeps its own Gear line, for the reason given in the note on its ringing probe currents.

`decode` still decodes at every corner with it (`signoff sim signoff/prowl_wake.toml decode`, schematic), and a decode run takes 1.3 times as long as at the default tolerance (163 s at tt before, on a lightly loaded machine):

| Corner | Bit errors | Smallest margin | `amp` - `vcm` before the pattern, at the end | Run time |
|---|---|---|---|---|
| tt | 0 | 140.0 mV | 0.1, 2.8 mV | 218 s |
| ss_cold | 0 | 136.1 mV | 0.0, 14.4 mV | 226 s |
| ff_hot | 0 | 146.2 mV | -1.1, 0.4 mV | 273 s |

A scratch copy of the same run with `amp`, `vcm`, `vth`, `rx_data`, `field` and `vdd` written out shows both levels of `amp` steady through the pattern at every corner. The sixteen-bit modulated run, where the restore stays parked longest, is shown fixed at every corner in the note on that run, which also lists what still reaches `sum`.

The detector was affected too, because its hold capacitor floats between carrier peaks. With the tighter tolerance its step gain at 300 and 245 mVpk is 0.768 and 0.752 at tt, 0.768 and 0.752 at ss_cold, and 0.756 and 0.738 at ff_hot, against 0.791 and 0.772, 0.763 and 0.767, and 0.771 and 0.754 at the default tolerance (`detector`, schematic, the default from a scratch copy). It still meets its budget of 0.72.

Earlier scratch runs, in which ideal buffers on `vcm` and `vth` seemed to stop the creep, were made at the default tolerances and do not bear on this.

## The restore's share

bb_restore was first added against this creep. Scratch copies with the restore parked (its `field` input tied low) show how much of its work remains at `vntol=1e-10` (schematic, every corner):

| Bench, restore parked | tt | ss_cold | ff_hot |
|---|---|---|---|
| decode: bit errors, smallest margin | 0, 165.2 mV | 0, 162.4 mV | 0, 158.3 mV |
| decode: `amp` - `vcm` before the pattern, at the end | -6.1, -5.8 mV | -18.9, -18.7 mV | -3.8, -3.5 mV |
| history: bit errors of 63 | 37 | 37 | 29 |
| drift: bit errors of 32 | 16 | 16 | 8 |
| drift: `amp` - `vcm` after the falling, the rising drift | 627, -308 mV | 625, -444 mV | 575, -112 mV |

In `decode` the whole creep was the artefact: parked, the baseline ends where it began. `history` and `drift` still fail without the restore, because the data history and the carrier's drift displace the baseline further than the one-sided pseudo-resistor can follow, so both benches, their rows and the restore stay. Their waveforms show `amp` a whole step below `vcm` through the history stimulus and following ten times the drift of `det`.
