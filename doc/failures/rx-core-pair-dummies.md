# LVS kept the slicer pairs' dummies

## Symptom

LVS of rx_core found 45 nfet_01v8 in the layout against 43 in the schematic, with `vss` on two extra gates and bodies.

## Cause

The end dummies of the slicer's two pairs had drain and source on the tail and their gates on `vss`. signoff drops a dummy as shorted only when its gate is on the same net as its drain and source.

## Fix

The dummies' gates are tied to their own tail as well, so each dummy is off with Vgs = 0. LVS then matched 96 devices and 15 ports.
