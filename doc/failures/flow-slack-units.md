# Routed slack read as 0.000 ns

## Symptom

The first whole run of `flow/run.sh` on wake_corr printed `setup_slack_ns = 0.000` and `hold_slack_ns = 0.000`, and every row of the flow would have passed with them. The paths in the same session's timing log showed 6.925 ns of setup slack and a few hundred picoseconds of hold slack.

## Cause

`flow/time.tcl` wrote `sta::worst_slack_cmd`, which returns seconds, with three decimals, so every slack under a second became 0.000.

## Fix

The slack is converted to the SDC's unit with `sta::time_sta_ui` before it is written. Each corner's report now also carries the clock period in the same unit, and the report reader fails unless it reads 590 ns, so a slip of unit shows. The same run then printed 6.925 ns of setup slack at the slow corner and 0.209 ns of hold slack at the fast one.
