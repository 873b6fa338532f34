# Minimum-length logic leaked tens of nanoamperes at ff and 85 C

## Symptom

In scratch benches of the first cuts of settle_ctl and bb_restore (plain ngspice on the schematic, not kept), each minimum-length (0.15 um) gate leaked about 40 to 50 nA at ff and 85 C, against a budget of 1 uA for the whole of settle_ctl.

## Cause

Subthreshold leakage of short-channel devices with Vgs = 0 at the fast, hot corner.

## Fix

The timer and control logic of settle_ctl uses 0.5 um channels. The slicer's output and select inverters still use 0.15 um channels and were not changed.
