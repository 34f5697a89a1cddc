#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kits}"

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp

# A fresh run every time, so no stage is taken from an older one
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

cd "$work"
for step in synth floorplan place cts route finish; do
  echo "flow: $step"
  started=$(date +%s)
  if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
       "$step" >"$work/make_$step.log" 2>&1; then
    tail -n 30 "$work/make_$step.log" >&2
    echo "flow: $step failed, see $work/make_$step.log" >&2
    exit 1
  fi
  echo "flow: $step done in $(( $(date +%s) - started )) s"
done
