# A higher slope trip missed the slow ramp at ff_hot

## Symptom

With `steady` pulled up by a fifth of 31 nA instead of an eighth, `ramp_idle` at ff_hot released settle at 733.7 us, with the supply at 1.45 V and still rising, and `amp` ended 104 to 110 mV below `vcm` (scratch copy with the internal nodes written out, schematic). tt and ss_cold released 25.8 and 47.3 us after the ramp's end.

## Cause

A 1 ms ramp drives the slope diode with the MIM capacitor's current at the ramp's slew, which is lowest against the bias current at ff_hot (low capacitor corner, highest reference current). The higher trip left no margin there, and `steady` rose slowly through the last 400 us of the ramp until the allow gate read it as high at about 0.6 V.

## Fix

The trip stays at an eighth of 31 nA. The faster recovery that the higher trip was meant to give after a fast ramp is recorded as attempt 2 of `settle_ramp_carrier`.
