# Carrier edges on a bit decision left the logic bench without a prediction

## Symptom

The first streams with a carrier gap could not be written. With the carrier's edges on bit boundaries and `field` falling 5 us after the carrier, every placement of the loss left some bit whose count was undecided, and the generator gave up on the `gap` cases.

## Cause

The clock is the carrier divided by 8, so it stops with the carrier, while `field` lags the carrier. A bit whose decision falls between the loss and the fall of `field` is never shifted in, and the first windows (field within 4 clocks of the decision, clock running from 4 to 15 clocks after the bit's delayed start) together covered more than a whole bit.

## Fix

The windows now follow the correlator's real timing: `field` must hold from 7.5 to 14 clocks after the bit's delayed start, and the carrier only from 9 to 14 clocks, and only where `field` is high. The generator moves a carrier edge that lands in a window by one clock at a time. The testbench applies the same windows and fails a stream whose edges fall inside one.
