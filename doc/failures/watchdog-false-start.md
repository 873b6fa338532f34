# The watchdog latched as soon as it started counting

## Symptom

In a scratch testbench of settle_ctl alone at tt (plain deck through `signoff sim`, schematic, with `rx_data` driven low from a source and a 50 ns step limit), the watchdog fired within 0.1 us of `rx_data` going low and stayed fired, so settle was held for good. At ss_cold and ff_hot it counted normally. With a 5 ns step limit it counted normally at every corner, with the sense load of the first cut (one unit) and with the final one (two units).

## Cause

When counting starts, the 250 nA into the 2 Mohm string needs a moment to lift the trip device's source (`watch_ref`) from near vss, while the ramp already sits at the start level. With the coarse step, the sense node fell far enough in that moment for its latch to close. Once closed, the latch's pull-down and the trip device, now conducting from `watch_ref` into the sense node, carried the 250 nA away from the string, so `watch_ref` never rose and the trip device stayed on. In the receiver such a false start would also clear itself, because the restarted one-shot returns `rx_data` to the unmodulated level, but it would close settle at the start of every modulated bit.

## Fix

The sense load is now two units, twice the start level's current, so at the start of counting the trip device carries well under its load even with `watch_ref` at vss, and the trip point moves up by only n Ut ln 2. The latch at a 50 ns step is still seen at tt with either load, so it is an artefact of the step, and the watchdog is judged only from runs at the 2 ns step of the decoding testbenches. No false start shows in `decode` or `lockup` at any corner (schematic, scratch copies with the internal nodes written out).
