#!/usr/bin/env bash
# wake_corr through the stock OpenROAD flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
run=${1:-${SIGNOFF_DIR:-$root/build/flow}}
build=$run/orfs

# check the tools
for tool in yosys openroad klayout python3 taskset; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed"; exit 1; }
done
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || { echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts"; exit 1; }
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A ]] || { echo "flow: PDK_ROOT does not hold sky130A"; exit 1; }
[[ -f $root/rtl/wake_corr.sv ]] || { echo "flow: rtl/wake_corr.sv is missing"; exit 1; }

# Yosys's abc hangs with TERM unset or dumb, or with a long TMPDIR.
[[ ${TERM:-dumb} == dumb ]] && export TERM=xterm
export TMPDIR=$(mktemp -d /tmp/wcXXXX)
trap 'rm -rf "$TMPDIR"' EXIT

# run the stock flow in a fresh build folder
rm -rf "$build"
mkdir -p "$build"
export PROJECT_ROOT=$root
flow_make() {
    make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$build" "$@"
}
echo "flow: synthesis to routing and final report in $build"
start=$(date +%s)
if ! flow_make finish > "$build/flow.log" 2>&1; then
    tail -n 40 "$build/flow.log"
    echo "flow: the stock flow failed, see $build/flow.log"
    exit 1
fi
echo "flow: the stock flow took $(( $(date +%s) - start )) s"
results=$build/results/sky130hd/wake_corr/base
reports=$build/reports/sky130hd/wake_corr/base
for file in 6_final.odb 6_final.gds; do
    [[ -s $results/$file ]] || { echo "flow: the stock flow left no $file"; exit 1; }
done

# Check the final GDS with the platform's KLayout deck. The deck asks for four threads, so it is
# held to two of this job's CPUs.
echo "flow: KLayout DRC of the final GDS"
cpus=$(python3 -c 'import os; print(",".join(str(cpu) for cpu in sorted(os.sched_getaffinity(0))[:2]))')
if ! taskset -c "$cpus" make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$build" drc >> "$build/flow.log" 2>&1; then
    tail -n 20 "$build/flow.log"
    echo "flow: the KLayout DRC failed, see $build/flow.log"
    exit 1
fi

# time the routed design, one corner at a time
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
time_corner() {
    echo "flow: timing at the $1 corner"
    TIME_CORNER=$1 TIME_LIB=$lib/$2 TIME_RC_RULES=$rules/$3 \
    TIME_ODB=$results/6_final.odb TIME_SDC=$root/flow/constraint.sdc \
    TIME_SPEF=$build/time_$1.spef TIME_REPORT=$reports/time_$1.rpt \
        openroad -no_init -no_splash -exit "$root/flow/time.tcl" > "$reports/time_$1.log" 2>&1 || {
        tail -n 20 "$reports/time_$1.log"
        echo "flow: timing at the $1 corner failed, see $reports/time_$1.log"
        exit 1
    }
}
time_corner slow sky130_fd_sc_hd__ss_100C_1v60.lib rules.openrcx.sky130A.max.calibre
time_corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre

# print the figures
python3 -m prowl_wake.flow_report "$build"
