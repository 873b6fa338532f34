# The first rx_core layout loaded the slicer and amp with its trunk wiring

## Symptom

With every trunk of rx_core in one bus at the left edge, the extracted core carried 90 fF of wiring on the slicer's `mirror`, 84 fF on `stage1` and 84 fF on `amp`, against 2 to 4 fF estimated in the schematics. `signoff sim signoff/prowl_wake.toml threshold --corner tt` (30 samples, extracted) gave a threshold error at `det` of 0.24 mV mean and 0.40 mV sigma, against 0.01 mV and 0.37 mV on the schematic in the same run with `--schematic`. The gft bench at tt gave 82.1 degrees and a crossing of 213 kHz.

## Cause

Each metal2 track ran from its devices to the bus, up to 120 um, beside the tracks of other nets at 0.3 um spacing. The likely cause of the shifted mean is the extra load on the slicer's first stage, which delays the two trip points on the bench's ramps by different amounts. No run isolated that.

## Fix

Only the ports keep their trunks in the left bus. Every inner net has its trunk beside its devices, the slicer's inverters sit above the logic that they drive, and the MIM stands next to the `amp` trunk. The extracted wiring is now 52 fF on `mirror`, 40 fF on `stage1` and 37 fF on `amp`. The threshold run with 30 samples at tt then gave -0.07 mV mean and 0.33 mV sigma. That row is stated at tt only, so no other corner was run for it.
