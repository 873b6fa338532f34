# A decode run that stopped early read as a pass

## Symptom

Run with plain ngspice outside signoff, a copy of `decode` whose transient could not start (its start time set past its stop time, so ngspice reported "tran simulation(s) aborted") printed `bit_errors = 0` and `margin_mv = 1000`. The same deck with the transient cut at 120 us printed `bit_errors = 7` and a margin of -237 mV, both made from samples left over from earlier bits.

## Cause

The decoding loops started the error count at 0 and the margin at 1 V, and only ever raised the one and lowered the other. A `meas` that fails keeps the value from the previous bit, or leaves nothing, and the loop went on with it. decode_ramp, history and drift had the same loop.

## Fix

In decode, decode_ramp, history, drift, lockup and idle_long, every bit counts as an error until its sample, its level and its trip point have all been measured and it reads right, and the margin stays at -1 V unless every bit was measured. Each sample is set to an impossible value before its `meas`, so a failed `meas` shows. The same two copies of `decode` at tt, run with plain ngspice, now print `bit_errors = 16` and `margin_mv = -1000` for the aborted transient, and `bit_errors = 11` with `margin_mv = -1000` for the run cut at 120 us, of which 5 bits were measured.
