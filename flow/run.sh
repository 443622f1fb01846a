#!/usr/bin/env bash
# ==============================================================================
# run.sh   OpenROAD flow of the wake-up sequencer and its figures
# ==============================================================================

set -euo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

[[ -f flow/config.mk ]] || fail "run from the project root"
[[ -f ${FLOW_HOME:-}/Makefile ]] || fail "FLOW_HOME does not hold the flow"

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
log=$work/flow.log
figures=$work/figures.txt
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)

# Fresh folders
# make would take results left from an earlier run as up to date.
rm -rf "$work"/{logs,objects,reports,results}/ihp-sg13g2/applmv_seq "$figures"
mkdir -p "$work"

# Synthesis to final layout
# The stock flow's lvs target fails as installed, so the flow stops at finish
# and nothing here uses it.
"${flow[@]}" finish > "$log" 2>&1 \
  || { tail -n 30 "$log" >&2; fail "the flow stopped, see $log"; }

# Clock gates, slack and route count
FLOW_FIGURES=$figures "${flow[@]}" run RUN_SCRIPT="$root/flow/check.tcl" >> "$log" 2>&1 \
  || { tail -n 30 "$log" >&2; fail "the checks failed, see $log"; }

# Figures
for name in setup_slack_ns hold_slack_ns route_violations; do
  grep -Eq "^$name = -?[0-9]+(\.[0-9]+)?$" "$figures" 2> /dev/null \
    || fail "no $name in $figures"
done
cat "$figures"
