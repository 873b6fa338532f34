# field pulsed after ready with no carrier

## Symptom

In `decode` with no carrier yet, `field` was high from 2.99 to 3.58 us at tt and from 2.15 to 2.80 us at ff_hot, just after `ready` rose, while `vcm` was still near 0.19 V and `det` and `idle` were far from rest (`signoff sim signoff/prowl_wake.toml decode`, schematic, a scratch copy of the run with the internal nodes written out). At ss_cold no pulse showed. `field` is an output pin and enables bb_restore, so the pulse is a false carrier report. An earlier cut of settle_ctl pulsed during the supply ramp itself, and gating `field` with `ready` removed that pulse but not this one.

## Cause

The comparator's second stage sinks 31 nA mirrored from `ibias`, and its pull-up is driven by the first stage, whose tail also runs on `ibias`. `ready` comes from the lock detector of bias_ref and rises before the bias current into settle_ctl has reached its value (`ibias` of settle_ctl was at 0.41 V of its 0.56 V at 3.0 us at tt). Until the current arrives, the first stage leaves its output near 1 V, the pull-up of the second stage is on and its sink is not, so the stage reads a carrier, and the gate with `ready` lets it through.

## Fix

`field` is now gated with `ready` and with the end of a power-up hold, a capacitor charged by a mirror of `ibias`, so the hold cannot end before the bias current flows. Without a carrier the hold starts only once `det` has come within about 10 mV of `idle` and the supply has stopped rising, and with a carrier it starts at once, so the comparator's bias and inputs are near their rest in either case. The one-shot and the hysteresis now follow the comparator's own decision, and only `field` waits for the hold.

`decode` prints `field_early_us`, the time that `field` is above half the supply before the carrier starts at 25 us, and the row `field_power_up` holds it to 0 at every corner. With the fix it reads 0 at tt, ss_cold and ff_hot (scratch copies of `signoff sim signoff/prowl_wake.toml decode --corner C` with the internal nodes written out, schematic). During the 1 us ramp itself, below about 0.9 V of supply, `field` follows the supply by capacitive division at about 55 % of it, which no reader at that supply can resolve; it stays below half the final supply at every corner.
