# The field block run's noise point took the high state at ss_cold

## Symptom

In a clean-clone CI run of commit 8ca2ff4, every `model` and `model_ber` run at ss_cold stopped with "field.sp: field was high at the noise analysis's bias (1.00 of vdd)", so seven model rows had no value at ss_cold and the planted fault `restore_pair_swapped` could not be judged. tt and ff_hot ran.

## Cause

The noise analysis of the field block run sets `det` 2 mV below the rising trip with `sens` high and takes an operating point. That point lies between the comparator's falling and rising trips, where both states of `field` are solutions. After the comparator's pair grew to 16/4 um, the operating point at ss_cold found the high state, in which the hysteresis bar is shorted and the pair is far from balance, so the noise of the trip could not be read there.

## Fix

The deck now carries `.nodeset v(field)=0`, which starts the operating point in the low state that the rising trip belongs to. The trips of the sweep did not move, and the operating point of the noise analysis now has `field` low and the comparator's first stage near mid-supply at every corner: `field` at 6e-9, 5e-9 and 1e-8 of vdd and `cmp` at 0.60, 0.51 and 0.67 of vdd at tt, ss_cold and ff_hot (the field block runs of the clean-clone CI run of commit 8010ce8). The sweep's waveforms were not plotted again after the change.
