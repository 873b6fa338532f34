# amp crept upward while receiving

## Symptom

Before bb_restore, `amp` less `vcm` in `decode` was 2.2 mV before the pattern and 40.7 mV after it at tt, and 14.7 mV and 112.3 mV at ff_hot (`signoff sim signoff/prowl_wake.toml decode`, schematic). Both levels of `amp` moved up together, so the margin shrank to 124 mV at tt and 71 mV at ff_hot. The charge on `sum` (`amp` + 10 `det` - 11 `sum`) rose by about 0.25 mV/us from the moment the settle switch opened.

## Cause

Not found. The pseudo-resistor and the settle switch carry under 1e-18 A on average. With `vcm` and `vth` replaced by ideal buffers of the same bias_ref taps, in a scratch copy of the tt run, the creep stopped, and buffering either one alone removed about two thirds of it. A 5 pF decoupling capacitor on `vcm` in place of 1 pF made it worse.

## Fix

bb_restore holds the unmodulated level at `vcm` while the carrier is present, which removes the creep: the end baseline in `decode` is now 4.1 mV at tt. The mechanism itself is still unexplained, and it still acts while bb_restore is parked, which happens only without carrier.
