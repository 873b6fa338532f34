# The restore loop lost its margin when its pair grew

## Symptom

With bb_restore's input pair doubled to 64 um2 a side (w=16 nf=4 l=4) to lower its offset, the restore loop's phase margin was 54.5 degrees at ff_hot, crossing at 33 kHz, against 60.4 degrees at 20 kHz with the first cut's pair. A pair of the same area at half the width (w=8 l=8) crossed at 9.8 kHz with 58.5 degrees. These are scratch copies of `gft_restore` at ff_hot, schematic, with the restore probe read by `python3 -m prowl_wake.gft DIR --prefix restore`.

## Cause

The dump device takes most of the 8 nA tail, so the pair's W/L against the dump's sets the current at balance, and with it the restore's transconductance and the loop's crossing. Doubling W/L from 2 to 4 moved the crossing up by 1.6 times. The pole that then eats the margin sits at the mirror. It runs at under 1 nA at balance, so its gm of about 2e-8 S against the two gates of 8 um2 each places it near the crossing. Because both the crossing and that pole scale with the same current, their ratio is fixed by Cf over the mirror's gate capacitance, and only a smaller mirror moves it.

## Fix

The pair is back to a W/L of 2 at twice the first cut's area (w=12 nf=3 l=6), and the mirror devices are halved to 4 um2 (w=2 nf=2 l=2). `signoff sim signoff/prowl_wake.toml gft_restore --corner tt,ss_cold,ff_hot` (schematic) gives 68.4, 72.6 and 63.5 degrees at 14.1, 9.8 and 19.5 kHz. The smaller mirror raises the restore's offset at `amp` from 1.8 to 2.6 mV sigma (30 samples at tt, scratch copies of `threshold`), which the threshold budget still holds.
