# Margins at a 2 ns step

## Symptom

The carrier testbenches ran at a fixed step of 2 ns, which was taken as the reference when a coarser step was tried to save processor time. At tt and ss_cold a 4 ns step moved the smallest margins of decode, lockup and both modulated runs by less than 1 mV. At ff_hot it lowered decode's margin from 153.9 to 126.4 mV, lockup's from 151 to 125.1 mV, the 10 % modulated run's from 154 to 131.0 mV and the 5 % run's from 39 to 28.2 mV. Decode at 1 ns and at 0.5 ns then showed that the figure at ff_hot does not converge with the step.

## Cause

Two effects of the step act on the carrier testbenches.

The coil's amplitude grows with the step, because trapezoidal integration lowers the tank's resonance toward the carrier (the bench tank, 1 uH and 135.6 pF, resonates 0.8 % above 13.56 MHz). A tank-only deck driven for 300 mVpk reads 290.9 mVpk at 0.5 ns, 292.2 at 1 ns, 296.9 at 2 ns and 301.0 at 4 ns. Every modulated level at `amp` therefore lies about 2 % high at 2 ns and 3 % high at 4 ns against the converged tank. The unmodulated levels, which the restore sets, do not move with it, and they set the smallest margin at every corner and step below, so the margins do not carry this bias.

The restore's recovery after a modulated bit falls into one of two forms, and which one depends on the step. At ff_hot, after the first 0 to 1 edge at 86 us, `amp` overshoots `vcm` by about 12 mV at 0.5 and 2 ns and by about 35 mV at 1 and 4 ns before the restore brings it back, and the later unmodulated bits sit correspondingly closer to the lower trip point. The steps do not approach one value as they shrink, so no step gives a converged margin there. At tt a 3 ns step showed the same kind of jump (151.8 mV against 132.0 and 132.6 mV at 2 and 4 ns, schematic rx_core). Which event inside the restore or the slicer decides between the two forms was not found.

Smallest margin of decode at 300 mVpk and 10 % (`signoff sim signoff/prowl_wake.toml decode`, extracted rx_core, scratch copies with the step changed; the ss_cold figure at 2 ns is the CI run's):

| Step | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.5 ns | | | 144.1 mV |
| 1 ns | 130.5 mV | 126.5 mV | 122.2 mV |
| 2 ns | 127.8 mV | 126 mV | 153.9 mV |
| 4 ns | 127.9 mV | 126.2 mV | 126.4 mV |

Every run decoded the pattern without error. The modulated runs at ff_hot (`signoff sim signoff/prowl_wake.toml modulated_run --corner ff_hot`, scratch copies) follow the same way: at 5 % with thr = 00 the margin is 30.7 mV at 1 ns, 39 mV at 2 ns and 28.2 mV at 4 ns, and at 10 % with thr = 10 it is 133.6, 154 and 131.0 mV, each with no bit error.

## Fix

The carrier testbenches (decode, lockup, modulated_run, detector, range and the model's detector and chain runs) step at 4 ns, which halves their processor time. At tt and ss_cold their margins agree with the 2 ns runs within 1 mV. At ff_hot the 4 ns figures lie in the lower of the two forms, within 4.2 mV of the 1 ns runs of decode and both modulated runs, so the margins printed there are the cautious ones. The margins at ff_hot carry a numerical spread of about 30 mV between steps, which is far smaller than the margins themselves, and every bit-counting row reads the same errors at every step tried.

The coil's amplitude is still 3 % high at 4 ns. Each testbench prints the amplitude that it measured at `rf_in`, and the detector's step gain is taken over that measured step, so its gain figure does not carry the bias.

Open: the event that chooses between the two forms of the recovery.
