#!/usr/bin/env bash
set -euo pipefail

work="${SIGNOFF_DIR:-build/decimator_reset}"
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
mkdir -p "$work"

iverilog -g2012 -o "$work/reset.vvp" rtl/sinc3_decimator.sv rtl/tb/sinc3_reset_tb.sv
vvp -n "$work/reset.vvp" > "$work/sim.log" 2>&1 || { cat "$work/sim.log" >&2; exit 1; }
grep -E '^unknown_outputs = [0-9]+$' "$work/sim.log" || { cat "$work/sim.log" >&2; exit 1; }
