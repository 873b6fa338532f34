# amp creeps upward while receiving

## Symptom

In `decode`, `amp` less `vcm` is 2.2 mV before the pattern and 40.7 mV after it at tt, and 14.7 mV and 112.3 mV at ff_hot (`signoff sim signoff/prowl_wake.toml decode`, schematic). Both levels of `amp` move up together, so the margin shrinks (124 mV at tt, 71 mV at ff_hot) although no bit is lost in the 16-bit pattern. The charge on `sum` (`amp` + 10 `det` - 11 `sum`) rises by about 0.25 mV/us from the moment the settle switch opens, with or without modulation.

## Cause

Not found yet. The pseudo-resistor and the settle switch carry under 1e-18 A on average, so no DC current flows through them. With `vcm` and `vth` replaced by ideal buffers of the same bias_ref taps, in a scratch copy of the tt run, the creep stops (end baseline -1.2 mV, margin 164 mV), and buffering either one alone removes about two thirds of it. A 5 pF decoupling capacitor on `vcm` in place of 1 pF made it worse (end baseline 68 mV). Both taps are high-impedance nodes that the OTA's input pair and the slicer's reference pair kick at the carrier frequency, and `vth` is decoupled to `vcm`.

## Fix

Open, and listed in `signoff/pending` as `baseline_creep`. A baseline restore (see the note on baseline recovery) would also remove it.
