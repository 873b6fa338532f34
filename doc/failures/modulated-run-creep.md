# amp climbed through a long run of modulated bits

## Symptom

In a scratch run of an earlier cut of the receiver, through the coil at ff_hot, 300 mVpk, 5 % index, thr = 00 and hys = 10, the pattern 11, sixteen modulated bits, 1111010110 lifted `amp` less `vcm` at the bit centres by 72 mV over the sixteen bits, from 219 to 291 mV, while bb_restore was parked. The first unmodulated bit then landed at +79 mV, above the lower trip point, so `rx_data` stayed low, the restore stayed parked, and 7 of the next 10 bits were wrong. The same pattern from an ideal `det` source did not creep.

The `modulated_run` bench sends that pattern. With ngspice's default tolerances it still shows the climb on the present netlists, though the bits now decode (`signoff sim` of a scratch copy with the default options, `modulated_run` at 5 %, schematic):

| Corner | Rise over the run | Smallest margin | Bit errors |
|---|---|---|---|
| tt | 24.7 mV | 33.3 mV | 0 |
| ss_cold | -5.4 mV | 44.3 mV | 0 |
| ff_hot | 68.2 mV | 8.7 mV | 0 |

## Cause

The numerical creep described in the note on `amp` creeping upward under the carrier. It acts whenever the restore is parked, and a run of modulated bits is the longest such stretch while receiving.

## Fix

The configuration's `vntol=1e-10` removes it. `modulated_run` holds the case at every corner in two rows of the project's own, `modulated_run_5pct` (thr = 00) and `modulated_run_10pct` (thr = 10). The bench sets `thr1` and `thr0` as parameters, counts every bit as an error until it is measured and read right, and starts its margin below zero, so a run that stops early fails.

Figures from `signoff sim signoff/prowl_wake.toml modulated_run` (schematic). The rise is `amp` less `vcm` at the centre of the last modulated bit less that at the first. It is now negative, because the stage is still settling from the step at the first bit centre, and no part of it grows with time.

| Corner | Index | Rise over the run | Smallest margin | Bit errors | Run time |
|---|---|---|---|---|---|
| tt | 5 % | -11.5 mV | 43.5 mV | 0 | 316 s |
| ss_cold | 5 % | -19.6 mV | 42.3 mV | 0 | 310 s |
| ff_hot | 5 % | -0.7 mV | 51.3 mV | 0 | 286 s |
| tt | 10 % | -22.5 mV | 139.9 mV | 0 | 294 s |
| ss_cold | 10 % | -38.5 mV | 132.2 mV | 0 | 318 s |
| ff_hot | 10 % | -8.6 mV | 153.9 mV | 0 | 334 s |

The waveforms of a scratch copy of the same runs with `amp`, `vcm`, `vth`, `det`, `sum`, `rx_data`, `field` and the restore's enable written out show the fix at every corner and index: from 120 to 240 us `amp` less `vcm` moves by 1.2 mV at most, and the stage's charge stays within 1.6 mV from 100 to 240 us.

What still reaches `sum` while the restore is parked was measured with zero-volt sources in series with each device on `sum`, in a scratch copy of the 5 % run, averaged from 100 to 200 us (schematic, `vntol=1e-10`):

| Corner | Pseudo-resistor | Settle switch | Restore output | OTA input |
|---|---|---|---|---|
| tt | 0.17 pA in | 0.17 pA in | 0.0007 pA in | 0.012 pA in |
| ss_cold | 0.15 pA in | 0.16 pA in | 0.16 pA in | 0.47 pA in |
| ff_hot | 0.47 pA in | 0.25 pA in | 0.002 pA out | 0.85 pA out |

Every current is below 1 pA, and the two switches and the pseudo-resistor leak into `sum`, which moves `amp` towards `vcm`. At 150 fF a picoampere moves `amp` by 1 mV over the sixteen bits. No circuit fault carries current into `sum`, so the circuit was not changed.
