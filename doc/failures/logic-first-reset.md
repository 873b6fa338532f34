# The first stream ran without a reset of the register

## Symptom

With streams from the model at its block-run parameters, `off0_max0`, the first stream, failed 12 times: the pattern arrived exactly and every bit was recovered right, but `wake` stayed low. The arming count read X for the whole stream.

## Cause

The testbench started `rst_n` at 1 and `field` at 0, so the field-gated reset (`rst_n & field`) was already low at time 0. Icarus gives the flops no falling edge there, and the reset pulse that followed changed nothing on the gated reset, so the field synchroniser, the register and the count kept X. The earlier streams from the own generator passed by the order of events at time 0.

## Fix

The testbench leaves `rst_n`, `rx_data` and `field` unknown until the first stream asserts reset, as at power-up, so the gated reset falls from X to 0 and every flop is reset. The correlator is unchanged, and the reset test already starts from unknown inputs.
