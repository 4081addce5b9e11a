#!/usr/bin/env bash
set -euo pipefail

cells="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
rtl="${RTL:-rtl/kaofold_clkgen.sv}"
work="${SIGNOFF_DIR:-build/clkgen_sim}"
mkdir -p "$work"

command -v iverilog >/dev/null || { echo "clkgen_sim: iverilog is not installed" >&2; exit 1; }
command -v vvp >/dev/null || { echo "clkgen_sim: vvp is not installed" >&2; exit 1; }
for file in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$rtl"; do
  [ -f "$file" ] || { echo "clkgen_sim: $file is missing" >&2; exit 1; }
done

# the flops switch one unit after their clock, the gates in zero time
iverilog -g2012 -Wall -Wno-timescale -Wno-implicit-dimensions -DFUNCTIONAL -DUNIT_DELAY=#1 \
  -o "$work/clkgen.vvp" -s clkgen_tb -s reset_tb -s clkgen_summary \
  tests/clkgen/clkgen_tb.sv tests/clkgen/reset_tb.sv tests/clkgen/clkgen_summary.sv "$rtl" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" > "$work/iverilog.log" 2>&1 \
  || { cat "$work/iverilog.log" >&2; echo "clkgen_sim: compile failed" >&2; exit 1; }

vvp -n "$work/clkgen.vvp" > "$work/vvp.log" 2>&1 || status=$?
cat "$work/vvp.log"
if [ "${status:-0}" -ne 0 ]; then
  echo "clkgen_sim: vvp exited with $status" >&2
  exit 1
fi

# a run that stops before the summary has no count
if ! tail -n 1 "$work/vvp.log" | grep -Eq '^failures = [0-9]+$'; then
  echo "clkgen_sim: the simulation ended before its summary" >&2
  exit 1
fi
