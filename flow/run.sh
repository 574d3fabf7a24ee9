#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh
# Sequencer through the stock ORFS flow, with its figures
# ----------------------------------------------------------------------
set -uo pipefail

fail() { echo "flow: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ]  || fail "PDK_ROOT is not set"
root=$(cd "$(dirname "$0")/.." && pwd) || fail "cannot find the project root"

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/flow
fi
design=ihp-sg13g2/sequencer/base

# Fresh run
rm -rf "$work" && mkdir -p "$work" || fail "cannot make $work"
cd "$work" || fail "cannot enter $work"

# The make runs in the work folder, because the flow drops stray files
# (such as the extractor's totCap) in the current directory.
start=$(date +%s)
make --file="$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 \
    || fail "make finish failed, see $work/flow.log"
echo "flow: finished in $(( $(date +%s) - start )) s wall time" >&2

python3 "$root/tools/flow_figures.py" "$work/reports/$design" "$work/logs/$design"
