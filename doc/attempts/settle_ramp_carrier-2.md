# settle_ramp_carrier, attempt 2: a faster slope sense

## Change

The power-up hold waited for `steady` with or without a carrier, so the carrier no longer stood in for a steady supply. To bring `steady` early enough after a fast ramp, the slope sense's trip was raised: `steady` was pulled up with a fifth of 31 nA (five stacked units) instead of an eighth, which puts the trip of the slope diode at about 1.55 nA against about 0.97 nA.

After a fast ramp the diode's current falls as C·n·Ut/t, so the time to reach the trip scales as 1/I_trip, and the new trip was expected to bring `steady` about 0.63 times as soon (tt about 47 us, ss_cold about 70 us, from 75 us and 110 us). A 1 ms ramp drives about 2.4 nA into the diode at ss_cold, which leaves a margin of about 1.5 against the new trip.

## Runs

Scratch copies of the project with the change, `settle`, `field`, `ready`, the supply, `vcm`, `det`, `amp`, `rx_data`, `steady`, `carrier`, the hold ramp and `vth` written out by a `wrdata` line and plotted, schematic:

- `signoff sim signoff/prowl_wake.toml decode --corner tt,ss_cold,ff_hot -j 3 --schematic` (run A_decode)
- `signoff sim benches/long.toml ramp_idle --corner tt,ss_cold,ff_hot -j 3 --schematic` (run A_ramp_idle)

## Result

| Figure, schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| decode: `ready` | 3.0 us | 4.5 us | 2.1 us |
| decode: `steady` | 45.7 us | 63.0 us | 34.3 us |
| decode: settle released | 52.6 us | 72.9 us | 39.3 us |
| decode: bit errors, smallest margin | 0, 133.4 mV | 0, 137.2 mV | 0, 162.0 mV |
| decode: `amp` less `vcm` at 24 us, at 74 us | 0.34, 1.30 mV | -1.72, -2.66 mV | 0.18, -0.16 mV |
| decode: `field` high before the carrier | 0 us | 0 us | 0 us |
| ramp_idle: settle released after the ramp's end | 25.8 us | 47.3 us | -266.3 us |
| ramp_idle: supply and `vcm` at the release | 1.80 V, 0.600 V | 1.62 V, 0.604 V | 1.45 V, 0.594 V |
| ramp_idle: `amp` less `vcm` at 1000, 1100 and 1299 us, worst | -0.93 mV | -0.34 mV | -109.6 mV |

This attempt failed on two counts:

- At ss_cold, decode's settle let go at 72.9 us, 2.1 us before the pattern instead of at least 20 us. The pattern decoded, but the stage was released inside the budget's 20 us.
- At ff_hot, `ramp_idle` let go at 733.7 us, with the supply at 1.45 V and still rising. `steady` rose slowly from about 600 us and was read as high by the allow gate at about 0.6 V, because a 1 ms ramp at ff_hot drives the least current against the highest bias current, and the new trip left no margin there. `amp` then ended 104 to 110 mV below `vcm`.

The trip that the slow ramp needs at ff_hot and the trip that the fast ramp needs at ss_cold do not overlap. The present trip, at an eighth of 31 nA, meets the slow ramp at ff_hot, where `ramp_idle` lets go 27.8 us after the ramp's end (48.5 us at tt, 78.5 us at ss_cold, run base_ramp_idle on an unchanged scratch copy, schematic). A fifth brings `steady` at 63 us at ss_cold on the fast ramp, still too late for a release by 55 us, and already misses the slow ramp at ff_hot.
