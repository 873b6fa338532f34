# A displaced baseline is never restored

## Symptom

The history bench opens the settle switch inside a run of modulated bits, so the stage rests a whole step away from its proper level. Every later modulated bit then reads 1: `history` gives 37 bit errors at tt, ss_cold and ff_hot (`signoff sim signoff/prowl_wake.toml history`, schematic), and `amp` ends 348 mV below `vcm` at tt.

## Cause

The only DC path across Cf is the one-sided pseudo-resistor in bb_fbnet. It conducts only while `amp` is below `sum`, and then only with a few tens of picoamperes at a few hundred millivolts, so a whole step takes milliseconds to recover. The same weakness leaves a baseline moved by a slow change of carrier amplitude, or by supply movement after settling, where it is.

## Fix

Not fixed yet. The row `baseline_recovery` stays in `signoff/pending`. A decision-directed restore (a nanoampere transconductor from `amp` into `sum`, enabled only while `rx_data` reads the unmodulated carrier) was simulated in scratch benches with ideal stand-ins for bias_ref and settle_ctl and recovered the history bench. It is not in the design, because it forms a second low-frequency loop through the pseudo-resistor that the GFT probe does not break, which makes T at 1 mHz read -180 degrees, and because its operating point has a second state with `rx_data` low.
