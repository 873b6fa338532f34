# settle_ramp_carrier, attempt 3: a clamped slope sense

## Change

This attempt builds on attempt 2 (the slope sense's trip at a fifth of 31 nA instead of an eighth, and the hold waiting for `steady` with or without a carrier) and adds a clamp on the slope node. A second mirror of the slope diode, twice its width, is compared with a fifth of 31 nA. While the diode carries more than twice the trip current, an inverter turns on a 62.5 nA sink from `ibias` on the slope node.

After a fast ramp the diode's current falls as C·n·Ut/t, so the time to reach the trip is C·n·Ut/I_trip from any start far above it, and only C·n·Ut·(1/I_trip − 1/I_clamp) from a clamp at I_clamp. With the clamp at twice the trip, that halves the recovery of attempt 2. A 1 ms ramp drives 2.4 to 2.7 nA into the diode, below the clamp's 3.1 nA, so the clamp was meant to stay off through a slow ramp.

## Runs

A scratch testbench of bias_ref, env_det and settle_ctl without carrier, with the supply ramped in 1 us (200 us run) and then in 1 ms (1.3 ms run), through `signoff sim --schematic` on a scratch copy of the project at tt, ss_cold and ff_hot (run B_slope). `ready`, `settle`, `steady`, the slope node, `rest`, `allow` and `vcm` were written out and plotted.

## Result

The fast ramp recovers quickly, but the slow ramp is missed at every corner. This attempt failed, and `decode_ramp` was not run with it.

| Figure, schematic, run B_slope | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 us ramp: `ready` | 3.0 us | 4.5 us | 2.2 us |
| 1 us ramp: `steady` | 15.1 us | 21.3 us | 11.0 us |
| 1 us ramp: settle released (hold end, no carrier) | 36.3 us | 50.3 us | 26.2 us |
| 1 ms ramp: `ready` | 549 us | 664 us | 186 us |
| 1 ms ramp: `steady` rises during the ramp | 581 us | 719 us | 376 us |
| 1 ms ramp: settle released | 715 us | 795 us | 730 us |
| 1 ms ramp: supply and `vcm` at that moment | 1.29 V, 0.56 V | 1.29 V, 0.50 V | 1.45 V, 0.59 V |

With the clamp, `steady` comes 12 to 17 us after `ready` on the fast ramp, against 75 to 110 us after power-up without it. On the slow ramp the clamp turns on as the bias comes up at `ready`, because its sink from `ibias` is up before its load from `pbias` and the ramp's current is only 15 % below the clamp level at tt. It then pulls the slope node down to about 0.1 V, below the trip, in about 10 us, and the ramp's 2.7 nA needs 150 to 200 us to lift it back. `steady` reads high in that window, and the hold runs out in it. The same dump leaves the slope node at 0.09 to 0.15 V after a fast ramp, so the clamp does not stop at its level but runs until the sink leaves saturation.

Raising the clamp level clear of the slow ramp at every corner (to about four times the trip) gives back most of the gain, because the recovery scales as 1 − I_trip/I_clamp. Attempt 2 also showed that a trip at a fifth of 31 nA already misses the slow ramp at ff_hot, where the ramp's current is lowest against the bias current.
