#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
run=build/flow/clkgen
rm -rf "$run"
mkdir -p "$run"

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$run" \
    FLOW_VARIANT=base finish > "$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  echo "clkgen_flow: the flow failed, see $run/flow.log" >&2
  exit 1
fi
echo "clkgen_flow: the flow took $(( $(date +%s) - start )) s"

python3 flow/figures.py "$run"
