# The power-up hold read as done at a low supply

## Symptom

In `ramp_idle` at ff_hot (`signoff sim benches/long.toml ramp_idle --corner ff_hot` on a scratch copy with the internal nodes written out, schematic), settle never closed: it stayed low through the whole 1 ms ramp, `ready` rose at 200 us with the supply at 0.4 V, and `amp` was left 262 mV above `vcm` at 1.1 ms. At tt and ss_cold the same cut held settle until the end of the ramp.

## Cause

At ff_hot on a 1 ms ramp, `ready` from bias_ref rises at about 0.4 V of supply, long before the bias or `vcm` is up. The hold of that cut was a capacitor reset to vdd by a pfet and discharged by a current, with a latched sense node that read high at the end of the count. At 0.4 V the reset pfet cannot charge the capacitor, so the ramp still sat near vss, and the sense node and its latch floated high. The run gate, which keeps the hold done once it is done, took that as a finished hold when `ready` rose.

## Fix

The hold now charges its capacitor up from vss at 31 nA while it runs, and is cleared to vss otherwise. An uncharged capacitor, which is what a power-up leaves, therefore always reads as a hold not yet done, and the run and `field` gates read the ramp itself rather than a latch. settle reads it through a buffer whose first stage has 2 um channels. With this change `ramp_idle` lets go 49 us (tt), 78 us (ss_cold) and 28 us (ff_hot) after the end of the ramp, with `amp` within 2.1 mV of `vcm` from then to 1.3 ms.
