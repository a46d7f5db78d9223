#!/usr/bin/env bash
# Vettra logic checks in Icarus and Verilator lint
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
sources=()
for name in vettra_sync vettra_tdc_decode vettra_lock vettra_pi_filter vettra_regs vettra_swallow vettra_logic; do
  sources+=("$root/rtl/$name.sv")
done

# lint every top
for top in vettra_logic vettra_cosim; do
  echo "rtl: verilator lint of $top" >&2
  verilator --lint-only -Wall --top-module "$top" "${sources[@]}" "$root/rtl/vettra_cosim.sv"
done

# simulate the testbench
echo "rtl: icarus testbench" >&2
iverilog -g2012 -o "$work/tb.vvp" -s vettra_logic_tb "${sources[@]}" "$root/tests/rtl/vettra_logic_tb.sv"
vvp -n "$work/tb.vvp" | tee "$work/tb.log"
grep -qE '^[0-9]+ passed, 0 failed$' "$work/tb.log"
