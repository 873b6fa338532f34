# amp sits at the rail between power-up and the carrier

## Symptom

In `decode` at tt (`signoff sim signoff/prowl_wake.toml decode --corner tt`, schematic, a copy of its run with the internal nodes written out), the settle switch opens about 14 us after power-up while `det` is still rising (0.43 V at 10 us, 0.70 V at 24 us), and `amp` goes to 0.05 V until the carrier arrives. The carrier's one-shot settles the stage again, so decoding is not affected.

## Cause

settle_ctl holds the switch for a fixed 5 to 10 us after `ready`, and `ready` rises before the detector's gate bias (1 Mohm and 3 pF) and hold capacitor have settled.

## Fix

Open. The hold must last until `det` and `vcm` are stable, which is the same rule as for a slow supply ramp; it is listed in `signoff/pending` as `settle_until_stable`.
