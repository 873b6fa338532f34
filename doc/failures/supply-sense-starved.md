# A supply sense read a low supply as high

## Symptom

A supply sense added to settle_ctl, meant to allow the power-up hold with a carrier only once the supply is high enough for `vcm` to be at its value, read the supply as high from 0.8 to 1.29 V at ss_cold, low from 1.29 to 1.58 V and high again above (DC sweep of bias_ref, env_det and settle_ctl, scratch, schematic). With a shorter resistor it never read low at ss_cold, and at ss_hot it read low up to 1.785 V, above the lowest supply.

## Cause

The sense compared an lvt pfet and a resistor in series with a sink from `ibias` against a copy of that sink, so its margin was the resistor's drop at the reference current. At a low supply the reference is starved, the sink current falls, and the stack carries it again, so the sense reads a high supply exactly where it must read a low one. Where it works, the drop grows with temperature and with the resistor corner, and the trip moves by more than 0.35 V over the corners.

## Fix

None in the design. A sense built from the reference's thresholds instead spreads by about 0.34 V from ss_cold to ff_hot, more than the window between `vcm` at its value and the lowest supply, so the supply-level condition was dropped (attempt 1 of `settle_ramp_carrier`).
