#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${PDK_ROOT:?PDK_ROOT is not set}"
gds=${1:-build/layout/kaofold_core.gds}
cell=${2:-kaofold_core}
run=${SIGNOFF_DIR:-build/antenna}

# under signoff the cell checked is the one whose extracted netlist it hands over
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
  cell=$(awk 'tolower($1) == ".subckt" {print $2; exit}' "$SIGNOFF_NETLIST")
  if [ -z "$cell" ]; then
    echo "antenna: no subcircuit in $SIGNOFF_NETLIST" >&2
    exit 1
  fi
fi

if [ ! -s "$gds" ]; then
  echo "antenna: no layout at $gds" >&2
  exit 1
fi
mkdir -p "$run"
root=$PWD
gds=$(realpath "$gds")

if ! (cd "$run" && ANTENNA_GDS="$gds" ANTENNA_CELL="$cell" magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$root/layout/antenna.tcl" \
    < /dev/null > antenna.log 2>&1); then
  tail -n 20 "$run/antenna.log" >&2
  echo "antenna: Magic failed, see $run/antenna.log" >&2
  exit 1
fi

python3 layout/antenna.py "$run/antenna.log"
