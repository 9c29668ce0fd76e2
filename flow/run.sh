#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    cal_logic through OpenROAD-flow-scripts on ihp-sg13g2, then timed
# ------------------------------------------------------------------------------
set -euo pipefail

# Only the three figures reach stdout; logs go to stderr.
exec 3>&1 1>&2

fail() { echo "flow/run.sh: $*" >&2; exit 1; }

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
FLOW_DIR=$ROOT/flow
WORK=$ROOT/build/flow

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
# the caller's PDK may name another kit
export PDK=ihp-sg13g2
# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp
export NUM_CORES=2
export LC_ALL=C
HOME=${HOME:-/tmp}
export HOME

[[ -f $FLOW_HOME/Makefile ]] || fail "no OpenROAD-flow-scripts at FLOW_HOME=$FLOW_HOME"
[[ -d $FLOW_HOME/platforms/ihp-sg13g2 ]] || fail "no ihp-sg13g2 platform in $FLOW_HOME"
for tool in make openroad yosys klayout python3 awk; do
    command -v "$tool" >/dev/null || fail "$tool not found on PATH"
done
yosys -q -p 'help read_slang' >/dev/null 2>&1 || fail "yosys has no read_slang"

OPENROAD_EXE=$(command -v openroad)
YOSYS_EXE=$(command -v yosys)
KLAYOUT_CMD=$(command -v klayout)
OPENSTA_EXE=$(command -v sta || true)

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

VARIANT=base
RESULTS=$WORK/results/ihp-sg13g2/cal_logic/$VARIANT
REPORTS=$WORK/reports/ihp-sg13g2/cal_logic/$VARIANT
LOGS=$WORK/logs/ihp-sg13g2/cal_logic/$VARIANT
OBJECTS=$WORK/objects/ihp-sg13g2/cal_logic/$VARIANT

# Start afresh, so that no figure comes from an earlier run.
rm -rf "$RESULTS" "$REPORTS" "$LOGS" "$OBJECTS" "$WORK/sta"
mkdir -p "$WORK/sta"
cd "$WORK"

echo "flow/run.sh: ORFS on cal_logic, log in $WORK/flow.log"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$FLOW_DIR/config.mk" \
        WORK_HOME="$WORK" FLOW_VARIANT=$VARIANT NUM_CORES=$NUM_CORES \
        OPENROAD_EXE="$OPENROAD_EXE" YOSYS_EXE="$YOSYS_EXE" \
        ${OPENSTA_EXE:+OPENSTA_EXE="$OPENSTA_EXE"} KLAYOUT_CMD="$KLAYOUT_CMD" \
        all >"$WORK/flow.log" 2>&1 </dev/null; then
    tail -n 40 "$WORK/flow.log"
    fail "the flow failed (see $WORK/flow.log)"
fi
echo "flow/run.sh: flow done in $(( $(date +%s) - start )) s"

for f in "$RESULTS/6_final.odb" "$RESULTS/6_final.gds" "$RESULTS/6_final.spef"; do
    [[ -s $f ]] || fail "the flow left no $f"
done

# ------------------------------------------------------------------------------
# Timing, one corner a session
# ------------------------------------------------------------------------------

PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2
declare -A LIB=(
    [slow]=$PLATFORM_DIR/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$PLATFORM_DIR/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
    out=$WORK/sta/$corner.txt
    antenna=0
    [[ $corner == slow ]] && antenna=1
    if ! CAL_CORNER=$corner CAL_LIB=${LIB[$corner]} CAL_ODB=$RESULTS/6_final.odb \
         CAL_SPEF=$RESULTS/6_final.spef CAL_SDC=$FLOW_DIR/cal_logic.sdc \
         CAL_OUT=$out CAL_ANTENNA=$antenna \
         openroad -exit -no_init -threads $NUM_CORES "$FLOW_DIR/sta.tcl" \
         >"$WORK/sta/$corner.log" 2>&1 </dev/null; then
        tail -n 20 "$WORK/sta/$corner.log"
        fail "timing at the $corner corner failed (see $WORK/sta/$corner.log)"
    fi
done

# number after a key in a file, or failure
num() {
    local v
    v=$(awk -v k="$2" '$1 == k { print $2 }' "$1" 2>/dev/null | tail -n 1)
    [[ $v =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $2 figure in $1"
    echo "$v"
}
worst() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f", (a + 0 < b + 0 ? a : b) }'; }
# One assignment each, so that set -e stops on a figure that can't be read.
setup_slow=$(num "$WORK/sta/slow.txt" setup)
setup_fast=$(num "$WORK/sta/fast.txt" setup)
hold_slow=$(num "$WORK/sta/slow.txt" hold)
hold_fast=$(num "$WORK/sta/fast.txt" hold)
antennas=$(num "$WORK/sta/slow.txt" antenna)
[[ $antennas =~ ^[0-9]+$ ]] || fail "antenna count $antennas is not a count"
setup=$(worst "$setup_slow" "$setup_fast")
hold=$(worst "$hold_slow" "$hold_fast")
echo "flow/run.sh: setup $setup_slow (slow) $setup_fast (fast), hold $hold_slow (slow) $hold_fast (fast)"

# ------------------------------------------------------------------------------
# Router violations
# ------------------------------------------------------------------------------

# The report of the last iteration holds a 'violation type:' line for each,
# and its count must agree with the router's log.
drc_rpt=$REPORTS/5_route_drc.rpt
[[ -f $drc_rpt ]] || fail "no detailed-route DRC report $drc_rpt"
drc=$(grep -c 'violation type:' "$drc_rpt" || true)
[[ $drc =~ ^[0-9]+$ ]] || fail "can't count $drc_rpt"
drt_log=$LOGS/5_2_route.log
[[ -f $drt_log ]] || fail "no detailed-route log $drt_log"
logged=$(grep -oE 'DRT-0199\]  *Number of violations = [0-9]+' "$drt_log" | tail -n 1 | grep -oE '[0-9]+$' || true)
[[ $logged =~ ^[0-9]+$ ]] || fail "no violation count in $drt_log"
(( logged == drc )) || fail "the router's log says $logged violations, its report $drc"

echo "flow/run.sh: slow and fast timed; DRC $drc, antenna $antennas; $(( $(date +%s) - start )) s in all"

printf 'setup_slack_ns = %s\nhold_slack_ns = %s\nroute_violations = %d\n' \
    "$setup" "$hold" $(( drc + antennas )) >&3
