# KLU slowed the carrier benches once the core was extracted

## Symptom

With `.options klu` in decode, a decode run at tt (`signoff sim signoff/prowl_wake.toml decode --corner tt`, extracted rx_core, about five runs sharing the machine) had not finished after 20 minutes, and decode at the four crossing corners (`make crossings`) was stopped by the 30-minute limit. The same deck without the option finished in 414 s beside it.

## Cause

KLU had been chosen on runs with the schematic of rx_core, where it gave the same figures 12 % faster than ngspice's default sparse solver. The extracted core adds about 700 capacitor lines on its internal nets, and on that matrix KLU is several times slower than the default solver. The cause inside the solver was not looked into.

## Fix

The carrier benches (decode, decode_ramp, detector, modulated_run) use the default solver again, as they did for every CI figure before the option was added.
