# settle_ramp_carrier, attempt 1: a supply-level condition on the carrier path

## Change

With a carrier present, the power-up hold was allowed only once a supply sense in settle_ctl read the supply as high enough for `vcm` to be at its value. The allow gate became `rest` and (`steady` or (`carrier` and `supply_ok`)). The no-carrier path was left as it is, so `ramp_idle` is not affected.

Two sense circuits were tried, both hand-written in a scratch copy of settle_ctl:

| Cut | Circuit | Trip |
|---|---|---|
| a | An lvt pfet at the density of the reference's mirror and 250 kohm in series with a 62.5 nA sink from `ibias`. A sense nfet at the density of the pair diode reads the node against a 31 nA load from `pbias`. | Vsg of the mirror plus Vgs of the pair diode plus a small resistor drop |
| b | The same pfet at 250 nA, a longer resistor (`l` of 2500 to 5000 um of `res_high_po`, 0.35 um wide) and a 250 nA sink. A copy of the pfet is compared with 187.5 nA, so the sense trips where the stack current falls to three quarters of its value. | Vsg of the mirror plus a drop across the resistor that scales with the reference current |

The window that the trip must fall in follows from the operating point of the receiver over the supply (table below). The trip must lie above the supply at which `vcm` is within about 15 mV of its value, so that the rise of `amp` after the release (11 times that of `vcm` less 10 times that of `det`) stays below the restore's pull-down of about 5 mV/us. It must lie below the lowest supply of 1.62 V, with room for mismatch, or the fast ramp of `decode` at that corner waits for `steady` (110 us at ss_cold) and misses the pattern.

| Corner | Supply with `vcm` 15 mV short of its value | `vcm` at 1.62 V | `vcm` and `det` above 1.62 V |
|---|---|---|---|
| tt | 1.385 V | 0.598 V | 8.9 mV/V, 26.2 mV/V |
| ss_cold | 1.440 V | 0.604 V | 11.2 mV/V, 23.9 mV/V |
| ff_hot | 1.355 V | 0.598 V | 8.3 mV/V, 29.6 mV/V |
| ss_hot | 1.345 V | 0.613 V | |
| ss_cold_rc_low | 1.475 V | 0.615 V | |

The rows for tt, ss_cold and ff_hot come from run dc1, those for ss_hot and ss_cold_rc_low from run dch2 (runs below). At ss_cold the window is therefore 1.44 to about 1.58 V.

## Runs

All runs are DC sweeps of the supply from 0.6 or 0.8 V to 2.0 V on the schematic, through `signoff sim --schematic` on a scratch copy of the project:

- dc1: the whole receiver without carrier (scratch deck of prowl_wake_rx with the coil), at tt, ss_cold and ff_hot. It gives the table above.
- dch1: bias_ref, env_det and cut a of settle_ctl, at tt, ss_cold, ff_hot, ss_hot, ff_hot_low and ss_cold_rc_low.
- dch2: the same with cut b, at four resistor lengths side by side, at the same six corners.

## Result

Neither cut trips inside the window at every corner. This attempt failed, and no transient was run with it.

| Corner | Cut a, trip | Cut b, l = 4000 um, supply reads low | Cut b, l = 5000 um, supply reads low |
|---|---|---|---|
| tt | 1.10 V | 1.305 to 1.345 V | 1.135 to 1.610 V |
| ss_cold | 1.36 V | never | 1.290 to 1.580 V |
| ff_hot | below 0.8 V | 1.070 to 1.425 V | 0.960 to 1.670 V |
| ss_hot | 1.115 V | 1.015 to 1.550 V | 0.935 to 1.785 V |
| ff_hot_low | below 0.8 V | 1.070 to 1.425 V | 0.960 to 1.670 V |
| ss_cold_rc_low | 1.405 V | never | 1.315 to 1.625 V |

Cut a follows the reference's own thresholds, which spread by about 0.34 V from ss_cold to ff_hot (the mirror's Vsg is 0.79 V and 0.54 V, the pair diode's Vgs 0.60 V and 0.51 V). The window is about 0.28 V wide across those corners, from 1.58 V at ss_cold down to about 1.30 V at ff_hot, so no fixed margin on top of the thresholds fits both.

Cut b takes its margin from the reference current, which is itself starved at a low supply. Below about 1.3 V at ss_cold the sink current has fallen so far that the stack carries it again, and the sense reads a high supply (the sweep shows `supply_ok` high from 0.8 to 1.29 V at ss_cold with l = 5000 um). With l = 4000 um it never reads low at ss_cold. Where it does read low at the upper end, the trip moves from 1.425 V (ff_hot) to 1.785 V (ss_hot), because the resistor's drop grows with temperature. At ss_hot and ss_cold_rc_low the trip of l = 5000 um lies above 1.62 V, where a fast ramp would then never allow the hold with a carrier.

A supply-level or `vcm`-at-value condition can only be built here from the reference's thresholds or from its current, and the first spreads more than the window while the second fails at exactly the low supply that it must catch.
