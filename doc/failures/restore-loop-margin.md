# A larger restore pair cost the restore loop its margin

## Symptom

To lower bb_restore's share of the threshold error, its input pair was doubled to 64 um2 a side (w=16 nf=4 l=4). The restore loop's phase margin then fell to 54.5 degrees at ff_hot, crossing at 33 kHz, against 60.4 degrees at 20 kHz with the first cut's pair (scratch copies of `gft_restore` at ff_hot, schematic, restore probe read by `python3 -m prowl_wake.gft DIR --prefix restore`). Over 100 samples at tt (scratch copies of `threshold`), the restore's offset at `amp` did not fall either: 2.68 mV sigma with the first cut's sizes, and 2.7 to 3.4 mV with the larger pairs and smaller mirrors tried.

## Cause

The dump device takes most of the 8 nA tail, so the pair's W/L against the dump's sets the current at balance, and with it the restore's transconductance and the loop's crossing. Doubling W/L from 2 to 4 moved the crossing up by 1.6 times. The pole that eats the margin sits at the mirror, which runs at under 1 nA at balance. Its gm of about 2e-8 S against two gates of 8 um2 places it near the crossing. Because the crossing and that pole scale with the same current, their ratio is fixed by Cf over the mirror's gate capacitance. The mirror's mismatch is also most of the restore's offset, so the pair's area buys little.

## Fix

bb_restore keeps the first cut's sizes (pair w=8 nf=2 l=4, mirror w=2 nf=2 l=4). `signoff sim signoff/prowl_wake.toml gft_restore --corner tt,ss_cold,ff_hot` (schematic) gives 65.5, 70.3 and 60.4 degrees at 14.3, 9.7 and 20.3 kHz. A smaller mirror (w=2 nf=2 l=2) gave 63.5 degrees at ff_hot but 3.2 to 3.4 mV of offset sigma, and a larger one loses margin, so the restore's offset stays the largest single part of the threshold error.
