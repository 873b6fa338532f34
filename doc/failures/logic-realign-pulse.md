# The sampler's last free-running pulse was counted as a second bit

## Symptom

In the first testbench, 40 of the 50 streams failed with "2 bit_valid pulses for bit 2", the first bit after the carrier arrived, although `wake` matched its prediction everywhere.

## Cause

Before the carrier, `rx_data` holds still and the bit synchroniser samples every 16 clocks at whatever phase reset left it. The carrier's first edge realigns it, so one pulse from the old phase and one from the new one fell into the same window, which ran from one bit's check to the next. The correlator was right: `field` was still low at the first pulse, so it was never shifted in.

## Fix

The window for a bit's `bit_valid` opens 4 clocks after the bit's delayed start, after any realignment, and closes at 17 clocks. A pulse between two windows is counted on its own, and fails the stream where both bits around it were counted.
