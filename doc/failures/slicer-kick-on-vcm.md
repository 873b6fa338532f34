# The slicer's switching kicks vcm, and the restore overshoots

Status: open. The cause is found and two changes were tried, but neither raises the smallest margin of `decode_sens`.

## Symptom

With `thr` = `00` the data path's margin falls short of the 60 mV that Voff less the hysteresis allows on the unmodulated side. In the unmodulated bits that follow a modulated one, `amp` sits above `vcm`, so the level comes closer to the lower trip point. All runs below are `decode` with the extracted rx_core and `sens` high (`signoff sim signoff/prowl_wake.toml decode --corner C --at coil_vpk=A --at thr1=0 --at thr0=0 --at sens=1`, with scratch copies that also wrote out `idle`, `sum` and the restore's nodes).

| Case | Smallest margin | Bit that sets it | `amp` less `vcm` there |
|---|---|---|---|
| 200 mVpk, ff_hot, circuits of commit 18ce1e3 | 49.0 mV | 13, unmodulated | 11.1 mV |
| 200 mVpk, ff_hot, present circuits | 52.7 mV | 11, unmodulated | 7.4 mV |
| 150 mVpk, tt, present circuits | 40.4 mV | 14, unmodulated | 19.7 mV |
| 300 mVpk, tt, present circuits | 20.4 mV | 14, unmodulated | 39.6 mV |

At 200 mVpk and ff_hot with `sens` low, `det` stays below the rising trip of 115 mV, `field` never rises and the restore never runs. The pattern then decodes with 60.2 mV (commit 18ce1e3) and 61.0 mV (present circuits) of margin, all on the unmodulated side.

## Cause

When `amp` rises through `vth`, the slicer's reference device turns off and returns its channel charge to `vth`, and it draws the charge back when `amp` falls again. `vth` is decoupled to `vcm`, and both sit on the high-impedance resistor string, so `vcm` steps by about +14 mV and -12 mV and recovers in about 1.5 us (200 mVpk, ff_hot). The stage's noise gain of 11 puts ten times that on `amp` less `vcm`. The isolated modulated bits show it as a peak of 365 mV on a level of 255 mV, and the end of each modulated bit as an undershoot to -75 mV.

The restore is enabled again as soon as `rx_data` reads the carrier, while the undershoot is still decaying. It integrates the undershoot, although the undershoot would have recovered without it, and leaves `amp` above `vcm` for the next bits, by more as the step grows. With `thr` = `10` the same overshoot costs little, because the lower trip point is 100 mV further away.

## Trials

Both trials were scratch copies of bias_ref, run through the same decode runs.

| Change | 150 mVpk, tt | 150 mVpk, ff_hot | 200 mVpk, ff_hot |
|---|---|---|---|
| None (present circuits) | 40.4 mV | 32.7 mV | 52.7 mV |
| `vth` decoupled to `vss` instead of `vcm` | 46.7 mV | 29.6 mV | 59.0 mV |
| 4 pF on `vcm` in place of 1 pF | not run | 32.1 mV | not run |

Decoupling `vth` to `vss` keeps the kick off `vcm`, but `vth` itself then carries it for longer, and at 150 mVpk and ff_hot the raised threshold costs the modulated bits 3 mV. The larger capacitor on `vcm` leaves the modulated side where it was and slows the settling of `vcm` at power-up from about 10 us to about 30 us (within 2 mV at ff_hot), which the settle hold does not wait for.

At 150 mVpk and ff_hot the smallest margin belongs to the modulated bits. There `amp` reaches only about 173 mV above `vcm`, because the detector's conversion gain at this amplitude and corner is about 0.65, so neither trial can raise it. Changes that act on the cause itself, such as holding the restore off for a few microseconds after each edge of `rx_data`, touch bb_restore and every row of the restore and the model, and were not tried.
