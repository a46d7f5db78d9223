#!/usr/bin/env bash
# Vettra logic checks in Verilator lint, Icarus and Yosys
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
sources=()
for name in vettra_sync vettra_tdc_decode vettra_lock vettra_pi_filter vettra_divide vettra_band_table \
            vettra_band_count vettra_search vettra_aux vettra_trim vettra_sequencer vettra_regs \
            vettra_swallow vettra_logic; do
  sources+=("$root/rtl/$name.sv")
done

# lint every top
for top in vettra_logic vettra_cosim; do
  echo "rtl: verilator lint of $top" >&2
  verilator --lint-only -Wall --top-module "$top" "${sources[@]}" "$root/rtl/vettra_cosim.sv"
done

# synthesise, which read_slang does without a plugin
echo "rtl: yosys synthesis of vettra_logic" >&2
yosys -q -p "read_slang ${sources[*]} --top vettra_logic; synth -top vettra_logic; tee -o $work/stat.txt stat" \
  > "$work/yosys.log" 2>&1 || { cat "$work/yosys.log" >&2; echo "rtl: synthesis failed" >&2; exit 1; }
cells=$(awk '$2 == "cells" { count = $1 } END { print count }' "$work/stat.txt")
[[ -n $cells ]] || { echo "rtl: no cell count from yosys" >&2; exit 1; }
echo "rtl: vettra_logic synthesises to $cells generic cells" >&2

# simulate each testbench and add up its cases
passed=0
failed=0
for bench in vettra_unit_tb vettra_logic_tb; do
  echo "rtl: icarus $bench" >&2
  iverilog -g2012 -o "$work/$bench.vvp" -s "$bench" "${sources[@]}" "$root/tests/rtl/$bench.sv"
  vvp -n "$work/$bench.vvp" | tee "$work/$bench.log"
  summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/$bench.log" | tail -n 1 || true)
  if [[ -z $summary ]]; then
    echo "rtl: $bench ended without a summary" >&2
    failed=$((failed + 1))
    continue
  fi
  grep -E '^MISS ' "$work/$bench.log" >> "$work/misses.txt" || true
  passed=$((passed + $(echo "$summary" | awk '{ print $1 }')))
  failed=$((failed + $(echo "$summary" | awk '{ print $3 }')))
done

# listed misses fail no build; each stands in signoff/pending
if [[ -s $work/misses.txt ]]; then
  echo "rtl: listed misses:" >&2
  cat "$work/misses.txt" >&2
fi
echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
