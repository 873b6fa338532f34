# A clamp on the slope node dumped it at bias start-up

## Symptom

A clamp that sank 62.5 nA from the slope node while the slope diode carried more than twice the trip current brought `steady` 12 to 17 us after `ready` on a 1 us ramp, but on a 1 ms ramp `steady` rose during the ramp (581, 719 and 376 us at tt, ss_cold and ff_hot) and settle was released at 715, 795 and 730 us (testbench of bias_ref, env_det and settle_ctl, scratch, schematic).

## Cause

The clamp's sink comes from `ibias` and its load from `pbias`, so at `ready` the sink is up before the load and the clamp turns on. Its threshold was only about 15 % above the slow ramp's current at tt. Once on, it pulled the slope node to about 0.1 V, far below the trip, before the comparator turned it off, and the ramp's 2.7 nA then needed 150 to 200 us to lift the 1.5 pF back.

## Fix

None in the design. The clamp was removed, and the attempt is recorded as attempt 3 of `settle_ramp_carrier`.
