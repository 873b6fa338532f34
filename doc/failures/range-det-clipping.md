# det reached the supply above 1.5 Vpk

## Symptom

`make range-edge` sends the 16-bit pattern in one burst at 10 % index with `thr` = `10`, and decodes it at every corner only up to 1.5 Vpk (extracted rx_core, schematics of the other blocks). At 1.75 Vpk every bit at ss_cold reads as the unmodulated carrier (received word 0xFFFF, 8 bit errors). tt still decodes there, but with a margin of -33.8 mV and a chain delay of 5.0 us against 1.2 us at 1.5 Vpk. ff_hot decodes with 116 mV. From 2 Vpk on, no corner decodes. The row `range_1500mv` is met, but at ss_cold its margin is 64.2 mV against 123.0 mV at 0.7 Vpk (`signoff sim signoff/prowl_wake.toml range --corner tt,ss_cold,ff_hot`).

| Coil amplitude | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0.7 Vpk | `det` below vdd, step gain at `det` | 571 mV, 0.81 | 433 mV, 0.81 | 699 mV, 0.80 |
| 1.5 Vpk | `det` below vdd, step gain at `det` | 10.7 mV, 0.51 | 1.4 mV, 0.11 | 67.4 mV, 0.77 |
| 1.75 Vpk | `det` below vdd, step gain at `det` | 1.4 mV, 0.07 | 0.3 mV, 0.007 | 6.5 mV, 0.34 |
| 1.5 Vpk | `amp` lowest and highest | 0.42, 1.74 V | 0.50, 1.03 V | 0.08, 1.91 V |

The 0.7 Vpk figures come from the first burst of `range`, the others from `make range-edge`. The step gain is the step at `det` over the coil's step at the end of the four modulated bits 7 to 10.

## Cause

The peak follower in env_det is a native nfet with its drain on vdd, so `det` cannot rise above the supply. Its gate rests near 0.7 V and swings by the full coil amplitude. Once the modulated peak, 0.82 of the unmodulated one at 10 % index, also lifts `det` to the supply, both levels read the same and the step at `det` vanishes. Between the two, the modulated level is reached only through the follower's droop, which is slow and small. The supply is lowest at ss_cold (1.62 V), so that corner fails first.

`amp` also runs into the OTA's swing at 1.5 Vpk wherever `det` still passes the step: it flattens at 1.74 V at tt and 1.91 V at ff_hot, and undershoots to 78 mV at ff_hot after each modulated bit while the restore pulls it back. That costs no bit, because the undershoot lies on the unmodulated side of `vth`.

The follower's gate swings from -2.2 to +3.7 V at 3 Vpk, so its gate-to-drain voltage reaches 4.2 V at ff_hot, more than its 3.3 V rating. Any cure for the clipping must also keep the gate inside that rating.

## Status

Not fixed. Both range rows are met at tt, ss_cold and ff_hot, and the largest coil amplitude decoded at those corners is 1.5 Vpk. At 1.62 V and 85 C, on slow and on fast transistors, 1.5 Vpk fails to decode for the same cause, `det` at the supply: every modulated bit reads as the unmodulated carrier. The circuit is not mended for it, and the case stands in `signoff/pending` as `range_1500mv_low_supply`. The cure named in the architecture's section "Range" is a linear gain step ahead of the follower, chosen while settle is closed at the carrier's arrival. A junction clamp at `rf_in` is ruled out there, because it drifts about -4 mV/C for two junctions.
