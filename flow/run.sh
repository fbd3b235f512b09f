#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
config=$root/flow/config.mk
typical=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# every input but the clock toggles on one clock in ten, which is pessimistic
# for count and test because they stay put between holds
activity=0.1

fail() {
    [ -f "$2" ] && tail -n 30 "$2" >&2
    echo "flow: $1, see $2" >&2
    exit 1
}

# a calling make's flags and variables would reach the flow's own make
orfs() {
    (cd "$work" && env -u MAKEFLAGS -u MFLAGS -u MAKEOVERRIDES -u MAKELEVEL \
        make -f "$FLOW_HOME/Makefile" --no-print-directory DESIGN_CONFIG="$config" WORK_HOME="$work" "$@")
}

# tools' own state
mkdir -p -m 700 "$work/runtime"
export XDG_RUNTIME_DIR=$work/runtime XDG_STATE_HOME=$work/state KLAYOUT_HOME=$work/klayout

# stock flow from a clean folder
rm -rf "${work:?}/logs" "$work/objects" "$work/reports" "$work/results"
orfs > "$work/flow.log" 2>&1 || fail "the stock flow failed" "$work/flow.log"

setting() {
    local line
    line=$(orfs -s "print-$1") || fail "make could not print $1" "$work/flow.log"
    [[ $line == "$1: "?* ]] || { echo "flow: make printed '$line' for $1" >&2; exit 1; }
    echo "${line#"$1: "}"
}
slow=$(setting SLOW_LIB_FILES)
fast=$(setting FAST_LIB_FILES)

results=$work/results/sky130hd/medhold_seq/base
reports=$work/reports/sky130hd/medhold_seq/base
logs=$work/logs/sky130hd/medhold_seq/base
export FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef SEQUENCER_SDC=$root/flow/constraint.sdc
for file in "$FINAL_ODB" "$FINAL_SPEF"; do
    [ -s "$file" ] || fail "$file is missing" "$work/flow.log"
done

# final design, one Liberty at a time
final() {
    LIBERTY=$2 ACTIVITY=$activity openroad -no_init -exit -threads 2 "$root/flow/$3" > "$work/$1.log" 2>&1 ||
        fail "openroad stopped on the $1 corner" "$work/$1.log"
}
final slow "$slow" final_timing.tcl
final fast "$fast" final_timing.tcl
final typical "$typical" final_power.tcl

echo "timing: $(basename "$slow" .lib) and $(basename "$fast" .lib), 5% derate, parasitics from the flow's extraction"
echo "power: $(basename "$typical" .lib), 10 MHz clock, set_power_activity -input -activity $activity"
python3 "$root/flow/figures.py" --slow "$work/slow.log" --fast "$work/fast.log" \
    --route-log "$logs/5_2_route.log" --route-drc "$reports/5_route_drc.rpt" --typical "$work/typical.log"
