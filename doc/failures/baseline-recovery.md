# A displaced baseline was never restored

## Symptom

The history testbench opens the settle switch inside a run of modulated bits, so the stage rests a whole step away from its proper level. With only the pseudo-resistor across Cf, every later modulated bit read 1: 37 bit errors at tt, ss_cold and ff_hot, and `amp` ended 348 mV below `vcm` at tt (`signoff sim signoff/prowl_wake.toml history`, schematic, before bb_restore was added).

## Cause

The one-sided pseudo-resistor in bb_fbnet conducts only while `amp` is below `sum`, and then only a few tens of picoamperes at a few hundred millivolts, so a whole step takes milliseconds to recover. A baseline moved by a slow change of carrier amplitude or by supply movement after settling stays where it is for the same reason.

## Fix

bb_restore, a decision-directed restore: while `field` is high, `settle` is low and `rx_data` reads the unmodulated carrier, a transconductor with an 8 nA tail drives `sum` until `amp` equals `vcm`, and it is parked otherwise. The history testbench now decodes with no error at every corner.

Two faults of the first cut of bb_restore were found on the way. Parked on `vcm`, its output current formed a loop through the OTA's non-inverting input, which the GFT probe does not break, and T read 180 degrees at 1 mHz; it now parks on its own mirror input. Parked there, its output switch's junction on `sum` saw 0.3 V, and gmin alone moved `amp` 137 mV from `vcm` at the operating point; the switch's well now sits on `vcm`.
