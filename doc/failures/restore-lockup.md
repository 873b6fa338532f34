# A fast partial drop of the carrier locked the restore out

## Symptom

In a copy of `decode` at tt with the carrier at 400 mVpk from 25 us, dropping to 300 mVpk from 59 to 60 us, `amp` stayed 743 mV above `vcm` until the pattern, and 8 bits were wrong, every 1 read as 0 (schematic). `field` stayed high throughout. The `lockup` testbench, run on the netlists from before the fix at tt (`signoff sim signoff/prowl_wake.toml lockup --corner tt` on a scratch copy, schematic), shows the same: `amp` 833 mV above `vcm` just before the pattern, 8 bit errors and a margin of -661 mV.

## Cause

The drop lowers `det` by about 60 mV, which the stage turns into a rise of `amp` of about 700 mV, well above `vth`. `rx_data` then reads a modulated bit, and bb_restore runs only while `rx_data` reads the unmodulated carrier, so it stays parked for good. The pseudo-resistor only leaks while `amp` is above `sum`, and nothing else brings `amp` back while the carrier is present.

## Fix

settle_ctl has a watchdog. It counts while `field` is high and `rx_data` reads a modulated bit, and it is cleared as soon as `rx_data` reads the unmodulated carrier. When the count ends, it restarts the settle one-shot, so the switch returns `amp` to `vcm` and the restore takes over after the release. The count is a ramp of about 4 nA on an nmos gate capacitance, from one threshold at 31 nA to that level plus 250 nA across 2 Mohm, so it follows the poly resistor and the gate oxide, and not the supply or the threshold. A MIM capacitor was tried first, and its corner, which moves with the resistor corner, spread the count from 168 us at ff_hot to 261 us at ss_cold.

The `lockup` testbench repeats the drop within 1 us and sends the pattern 300 us after the drop, and the row `lockup_recovery` holds it to no bit error at every corner (`signoff sim signoff/prowl_wake.toml lockup --corner C`, schematic, scratch copies with the internal nodes written out):

| Corner | `amp` less `vcm` at 100 us | Watchdog count | Release after the drop | Bit errors | Margin |
|---|---|---|---|---|---|
| tt | 784 mV | 203.5 us | 218.9 us | 0 | 141.6 mV |
| ss_cold | 771 mV | 225.4 us | 247.9 us | 0 | 135.9 mV |
| ff_hot | 797 mV | 184.2 us | 198.1 us | 0 | 148.1 mV |

The longest legal run, 16 modulated bits, lasts 151.0 us, so the count is longer than it by 52.5 us at tt, 74.4 us at ss_cold and 33.2 us (22 %) at ff_hot, the shortest corner. The count is taken from the fall of `rx_data` to the rise of settle. It is longer while the supply is still low, because the charging pfets then run short of headroom (286 us in `decode_ramp` at ss_cold, where it counts during the ramp).
