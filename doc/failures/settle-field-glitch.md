# field pulsed during the supply ramp

## Symptom

In the first cut of settle_ctl, `field` pulsed high during a 1 us supply ramp with no carrier, because the comparator's output stage came up before its bias.

## Cause

The comparator's second stage sinks a mirrored 31 nA, which is absent while the bias reference starts, so its output floats up with the supply.

## Fix

`field` is gated with `ready` in a NAND before its buffer, so it stays low until the bias reference is up.
