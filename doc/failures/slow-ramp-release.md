# settle let go while a slow supply ramp was still rising

## Symptom

In a scratch run of the receiver with a 1 ms supply ramp and no carrier (plain deck through `signoff sim`, tt, schematic), a first cut of the power-up hold, which waited for `ready` and for `det` to come within 10 mV of `idle`, released settle at about 715 us, with the supply at 1.29 V and `vcm` at about 0.55 V. `amp` then rose to 0.79 V as the ramp went on, and stayed 149 mV above `vcm` at 1.2 ms.

## Cause

During a slow ramp `det` tracks `idle` closely, so the rest comparator is satisfied long before the supply has stopped. The string that makes `vcm` needs about 1.5 V of supply before `vcm` reaches its value, and even above 1.62 V `vcm` moves by about 9 mV/V and `det` by about 25 mV/V (operating points of bias_ref and env_det over the supply, scratch, tt). Once released, the stage turns these into 11 times the movement of `vcm` less 10 times that of `det` at `amp`, and with no carrier the restore is parked and cannot take it out.

## Fix

settle_ctl senses a rising supply. The supply's slew through 1.5 pF flows into a diode-connected nmos, whose mirror, four times as wide, must stay below an eighth of 31 nA before `steady` is asserted. A 1 ms ramp gives about 2.4 nA into the diode. Without a carrier, the power-up hold runs only while `ready`, `det` at rest and `steady` all hold. The same scratch run with the fix released settle at about 1055 us and left `amp` 0.9 mV below `vcm` at 1.2 ms. The `ramp_idle` long run (`make ramp-idle`) records this at every corner.

## Open case

With a carrier present the hold does not wait for `steady`. After a fast ramp the diode recovers only as 1/t, so `steady` comes 68.8 us (tt), 96.0 us (ss_cold) and 51.9 us (ff_hot) after power-up in `decode` (scratch copy with the internal nodes written out, schematic), too late for a pattern that follows a carrier at 25 us. settle lets go at 42.7, 46.4 and 39.3 us in the same runs. A cut that cleared the diode until `ready` recovered at once, but then missed a slow ramp for about 200 us after `ready`, because the cleared node has to follow the ramp up to the diode's threshold, and in `ramp_idle` at tt it released settle at 714 us (scratch, schematic).

The cost shows in `decode_ramp` at ss_cold, with the carrier on through the 1 ms ramp (`make decode-ramp`, scratch copy with the internal nodes written out, schematic). settle lets go at 739 us with the supply at 1.20 V and `vcm` at 0.35 V. As `vcm` rises, `amp` rises 11 times as fast, faster than the restore can pull it back, and it stays above `vth` and near the rail, which parks the restore. The watchdog, counting from the rise of `field` at 741 us, restarts the one-shot at 1027 us, settle lets go again at 1048 us, and the pattern from 1075 us decodes with no error and a margin of 138 mV. The stage is therefore right only 27 us before the pattern, and `rx_data` reads modulated bits for 286 us during the ramp. A fresh run of `decode_ramp` on the present netlists (scratch copy with the internal nodes written out, schematic) gives the same figures at ss_cold: release at 739.1 us with the supply at 1.197 V and `vcm` at 0.351 V, `amp` up to 1.0 V above `vcm`, 286.6 us of modulated reading with `field` high, the watchdog's restart at 1026.8 us, release again at 1047.6 us, and no bit error with a margin of 138.3 mV. At tt and ff_hot settle lets go at 708.5 us (1.275 V, `vcm` 0.553 V) and 674.5 us (1.336 V, 0.583 V), and `amp` rises at most 89.9 and 15.5 mV above `vcm` without a modulated reading. This is listed in `signoff/pending` as `settle_ramp_carrier`.

Three ways to close it were tried and failed, each recorded with its runs: a supply-level condition on the carrier path (attempt 1), a higher slope trip (attempt 2) and a clamped slope node (attempt 3), in "settle_ramp_carrier, attempt 1" to "attempt 3". A supply sense cannot be placed between the supply at which `vcm` reaches its value (1.44 V at ss_cold) and the lowest supply of 1.62 V at every corner. A slope trip that catches a 1 ms ramp at ff_hot leaves `steady` too late after a fast ramp at ss_cold, and a clamp that shortens the recovery fires on the slow ramp as the bias comes up. Note also that a hold which waits for `steady` with the present trip lets go 78.5 us after the end of a 1 ms ramp at ss_cold (`ramp_idle`, scratch, schematic), so with the carrier it would let go 3.5 us after the pattern of `decode_ramp` starts, not 20 us before it. Any cure that waits for `steady` on a slow ramp must therefore also shorten the recovery after the slow ramp at ss_cold, which is the same trip that ff_hot does not allow.
