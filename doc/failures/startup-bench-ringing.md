# Start-up probe currents alternated after lock

## Symptom

With ngspice's default trapezoidal integration, the bias currents in `startup` alternated by about 10 % from one time step to the next after the start-up edge, so no run ever looked settled within 5 %.

## Cause

Trapezoidal ringing on the stiff nodes of the reference's diode stack after the fast start-up edge.

## Fix

The start-up bench uses Gear integration (`.options method=gear`). The circuit was not changed.
