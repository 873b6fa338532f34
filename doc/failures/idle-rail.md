# amp sat at the rail between power-up and the carrier

## Symptom

In `decode`, with no carrier yet, the settle switch opened at 12.0 us at tt, 15.1 us at ss_cold and 9.5 us at ff_hot while `det` was still rising (0.52 V at 12 us at tt, against 0.72 V at rest), and `amp` went to about 0.05 V at tt and ss_cold and to 0.13 to 0.23 V at ff_hot until the carrier's one-shot settled the stage again (`signoff sim signoff/prowl_wake.toml decode --corner C` on scratch copies with the internal nodes written out, schematic). Decoding was not affected. An earlier version of this note called the cause open and the effect harmless.

## Cause

settle_ctl held the switch for a fixed 7 to 11 us after `ready`. The detector's gate network (3 pF of coupling and 1 pF of filter behind 1 Mohm) is charged by the 250 nA of `ibias_det`, so `det` and its replica `idle` take 35 us at tt and about 45 us at ss_cold to settle after a 1 us ramp. Once the switch is open, every millivolt that `det` still rises moves `amp` down by 10 mV. A slow supply ramp has the same effect through `vcm` and `det`, which is described in the note on the slow ramp.

## Fix

The power-up hold now starts only once `ready` is high, `det` is within about 10 mV of `idle` and no supply ramp is sensed, or once a carrier is seen, and it stays done until `ready` falls. A second comparator in settle_ctl, a copy of the carrier comparator with its offset resistor on the `idle` side, tells when `det` has come to rest. Without a carrier the switch therefore stays closed, and `amp` rests at `vcm`, until the detector and the supply are still.

The results, from the schematic, are in the table. `baseline_idle_mv` is `amp` less `vcm` at 24 us in `decode` (row `baseline_idle`), where the switch is still closed at every corner, so that row shows the stage held rather than released. The rest after release is shown by `idle_long`, which leaves 1 ms of idle after a 1 us ramp, and `ramp_idle`, which ramps the supply over 1 ms with no carrier (`make idle-long` and `make ramp-idle`, on scratch copies with the internal nodes written out).
