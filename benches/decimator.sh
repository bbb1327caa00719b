#!/usr/bin/env bash
set -euo pipefail

work="${SIGNOFF_DIR:-build/decimator_bench}"
command -v verilator >/dev/null || { echo "missing tool: verilator" >&2; exit 1; }
mkdir -p "$work"

verilator --binary --timing --timescale 1ns/1ps --build-jobs 2 \
    --top-module sinc3_tb -Mdir "$work/obj" -o sinc3_tb \
    rtl/sinc3_decimator.sv model/ragsum_integrators.sv model/ragsum_model.sv rtl/tb/sinc3_tb.sv > "$work/verilator.log" 2>&1 || {
    tail -30 "$work/verilator.log" >&2
    exit 1
}

"$work/obj/sinc3_tb" > "$work/sim.log" 2>&1 || { cat "$work/sim.log" >&2; exit 1; }
grep -E '^(mismatch|saturation|valid)' "$work/sim.log" || true
grep -E '^(words_checked|failures) = [0-9]+$' "$work/sim.log" | sort -u > "$work/figures.txt"
[ "$(wc -l < "$work/figures.txt")" -eq 2 ] || { cat "$work/sim.log" >&2; exit 1; }
cat "$work/figures.txt"
