# Contact stacks at the long resistors' ends lost their via3

## Symptom

After the long resistor column was moved, LVS of rx_core found the lower ends of the column's `tap_hi50` and `tap_lo50` resistors open.

## Cause

The stack centres were taken from the middle of the resistor contacts, which lie on a 2.5 nm grid. Each edge was then rounded to the 5 nm grid on its own, which made some via3 squares 0.315 um wide, and Magic writes no cut in a contact under its 0.32 um minimum.

## Fix

Every stub, stack and via is centred on the 5 nm grid before its edges are taken. DRC and LVS of rx_core then passed.
