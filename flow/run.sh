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
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# every input but the clock toggles on one clock in ten. The figure is kept for
# comparison only, because count, test and rst_n stay put between holds and pk
# and stop change a few times an event.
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
export ACTIVITY_VCD=$work/activity.vcd
netlist=$results/6_final.v
for file in "$FINAL_ODB" "$FINAL_SPEF" "$netlist"; do
    [ -s "$file" ] || fail "$file is missing" "$work/flow.log"
done

# final design, one Liberty at a time
final() {
    LIBERTY=$2 ACTIVITY=$activity openroad -no_init -exit -threads 2 "$root/flow/$3" > "$work/$1.log" 2>&1 ||
        fail "openroad stopped in its $1 run" "$work/$1.log"
}
final slow "$slow" final_timing.tcl
final fast "$fast" final_timing.tcl
final typical "$typical" final_power.tcl

# switching of the routed netlist
rm -f "$ACTIVITY_VCD"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/activity_bench.vvp" \
    "$root/flow/activity_bench.sv" "$netlist" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" > "$work/activity_bench.log" 2>&1 ||
    fail "the activity testbench did not compile" "$work/activity_bench.log"
vvp -n "$work/activity_bench.vvp" +vcd="$ACTIVITY_VCD" >> "$work/activity_bench.log" 2>&1 ||
    fail "the activity testbench stopped" "$work/activity_bench.log"
[ -s "$ACTIVITY_VCD" ] || fail "the activity testbench wrote no VCD" "$work/activity_bench.log"
final activity "$typical" final_activity.tcl

echo "timing: $(basename "$slow" .lib) and $(basename "$fast" .lib), 5% derate, parasitics from the flow's extraction"
echo "power: $(basename "$typical" .lib) at 10 MHz, power_uw and its parts with the switching of the routed netlist in flow/activity_bench.sv (window, events and holds in activity_*), power_input_0p1_uw with set_power_activity -input -activity $activity"
python3 "$root/flow/figures.py" --slow "$work/slow.log" --fast "$work/fast.log" \
    --route-log "$logs/5_2_route.log" --route-drc "$reports/5_route_drc.rpt" --typical "$work/typical.log" \
    --activity "$work/activity.log" --activity-bench "$work/activity_bench.log"
