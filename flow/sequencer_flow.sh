#!/usr/bin/env bash
# ============================================================================
# sequencer_flow.sh  sequencer through the stock flow, then its slack
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/sequencer/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
number='-?[0-9]+\.[0-9]+'

fail() {
    echo "sequencer_flow: $*" >&2
    exit 1
}

# Work folder
# Some steps write into their working folder, and Yosys and KLayout keep
# state under the home folder, so all of it is pointed into build/flow.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
export TMPDIR=/tmp
export XDG_STATE_HOME=$work/state
export KLAYOUT_HOME=$work/klayout

# Stock flow
make -f "$FLOW_HOME/Makefile" \
    FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=1 \
    finish > flow.log 2>&1 \
    || { tail -n 30 flow.log >&2; fail "the stock flow failed (build/flow/flow.log)"; }
[[ -s $results/6_final.odb ]] || fail "the flow wrote no 6_final.odb"
export FINAL_ODB=$results/6_final.odb

# Routing violations
DRC_REPORT=$work/route_drc.rpt openroad -no_init -threads 1 -exit "$root/flow/route_check.tcl" \
    > route_check.log 2>&1 || fail "the design-rule check failed (build/flow/route_check.log)"
if grep -q '^\[ERROR' route_check.log || [[ ! -f route_drc.rpt ]]; then
    fail "the design-rule check gave no report"
fi
if grep -qvE '^(violation type: |\s+srcs: |\s+bbox = )' route_drc.rpt; then
    fail "unread lines in the design-rule report"
fi
violations=$(grep -c '^violation type: ' route_drc.rpt || true)
echo "route_violations = $violations"

# Slack at each corner
for corner in slow fast; do
    case $corner in
        slow) lib=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    log=timing_$corner.log

    CORNER_LIB=$lib SDC_FILE=$root/flow/constraint.sdc SPEF_FILE=$work/6_final_$corner.spef \
        openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "$log" 2>&1 \
        || fail "timing at the $corner corner failed (build/flow/$log)"
    if grep -q '^\[ERROR' "$log"; then
        fail "timing at the $corner corner reported an error"
    fi

    setup=$(sed -nE "s/^worst slack max ($number)\$/\1/p" "$log")
    hold=$(sed -nE "s/^worst slack min ($number)\$/\1/p" "$log")
    [[ $setup =~ ^$number$ ]] || fail "no setup slack at the $corner corner"
    [[ $hold =~ ^$number$ ]] || fail "no hold slack at the $corner corner"
    echo "setup_slack_${corner}_ns = $setup"
    echo "hold_slack_${corner}_ns = $hold"
done
