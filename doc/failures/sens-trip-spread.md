# The sens trip spread below 35 mV

## Symptom

With `sens` high, the first cut of settle_ctl raised `field` when `det` stood 40.5 mV above `idle` at tt, 33.4 mV at ss_cold and 48.9 mV at ff_hot. Over 30 mismatch samples at tt the rising trip had a mean of 41.2 mV and a sigma of 2.43 mV, so the mean less 3 sigma was 33.9 mV, below the 35 mV of the row `sens_trip` (`signoff sim signoff/prowl_wake.toml field_trip --corner tt --samples 30`, and with `--corner tt,ss_cold,ff_hot`, schematic). The switch then was 0.42/0.5 um and each side of the comparator's pair 8/2 um.

## Cause

With the middle three of the five offset bars shorted, two bars remain, so the trip is about two fifths of the 95 mV trip with `sens` low. The pair runs in weak inversion with its det side raised by the bars, so body effect makes the trip 1.24 to 1.27 times the drop across the bars. That drop is half the tail current times the bars, and the tail current comes from the beta multiplier, whose current times a poly resistance rises with temperature. The trip therefore scales by 0.82 at ss_cold and 1.21 at ff_hot against tt, which leaves a nominal window of only 42.4 to 45.6 mV at tt if every corner is to stay within 35 to 55 mV.

Two parts of about equal size set the spread. The pair's offset gave about 1.4 mV sigma, judged from a scratch copy with four times the pair's area. The rest, about 2 mV, scales with the trip. `ibias_ctl` alone varies by 2.3 % sigma over the same samples, and four times the area in the tail mirror and its diode took less than 0.1 mV off the sigma. The bars' own mismatch is below 0.3 %.

## Fix

Each side of the pair is now 16/4 um, four times the area at the same W/L, so its operating point and headroom are unchanged, and the switch is 0.42/3 um. The switch's on-resistance, about 30 kohm, adds about 4 mV to the two bars and centres the trip. With `sens` low the switch is off and the trips did not rise: at tt they moved from 95.4 and 77.1 mV to 95.1 and 76.4 mV.

| Trip, det less idle | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rising, `sens` low | 95.1 mV | 78.7 mV | 114.7 mV |
| Falling, `sens` low | 76.4 mV | 63.0 mV | 92.6 mV |
| Rising, `sens` high | 44.1 mV | 36.2 mV | 53.9 mV |
| Falling, `sens` high | 25.7 mV | 20.9 mV | 32.0 mV |

Over the 30 samples at tt the rising trip with `sens` high has a mean of 44.9 mV and a sigma of 2.27 mV, so mean less and plus 3 sigma are 38.0 and 51.7 mV, inside the 35 to 55 mV of `sens_trip` by 3.0 and 3.3 mV. The falling trip has a mean of 26.2 mV and a sigma of 1.64 mV. The same runs as above, on the fixed circuit, show this (schematic of settle_ctl, env_det and bias_ref). The row holds the samples at tt alone. At ss_cold and ff_hot the same 30 samples give a mean less 3 sigma of 29.9 mV and a mean plus 3 sigma of 61.3 mV, because the trip follows temperature.

The larger pair also moves the data path a little, by a way not found. `decode` at 300 mVpk and 10 % (extracted rx_core) now decodes with 143.8 mV of smallest margin at ff_hot, against 153.9 mV with the pair of 8/2 um and the short switch, and 151.6 mV with the pair of 8/2 um and the long switch. At tt it reads 126.3 mV against 127.8 mV, and at ss_cold 128.3 mV, where the smaller pair was not run. The detector's step gain is unchanged (0.768, 0.752 at tt and 0.757, 0.738 at ff_hot, `detector`). The pair of 8/2 um with the long switch would keep the decode margin, but its `sens` trip spans 37.5 to 52.9 mV over the samples at tt, 2.5 and 2.1 mV inside the row.

The falling trip with `sens` high must stay above the level at which `det` rests without carrier, or `field` would stay high once the carrier is gone. Over the same samples `det` rests 2.1 mV above `idle` with a sigma of 4.3 mV (follower against replica), so the falling trip clears it by 24.1 mV, more than 5 sigma of the two together. The rest of the margin covers the detector's noise, which is far below a millivolt.

## Measurement

The testbench first read `det` and `idle` at the moment `field` crossed half the supply. Trapezoidal integration rang on `idle` after each edge of `field`, and the comparator kicks `idle` and `det` by up to 2 mV at the edge itself. The testbench now uses Gear integration and reads both 1 us before the edge. At its ramp of 0.1 mV/us the trips differ by at most 0.17 mV from a ramp of 0.05 mV/us, at every corner.
