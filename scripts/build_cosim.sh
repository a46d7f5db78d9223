#!/usr/bin/env bash
# Build the co-simulated loop logic for d_cosim
set -euo pipefail

usage() {
  echo "usage: $0 OUTDIR [-GName=value ...]" >&2
  exit 2
}

[[ $# -ge 1 ]] || usage
outdir=$1
shift
for option in "$@"; do
  [[ $option == -G?*=?* ]] || { echo "build_cosim: not a parameter override: $option" >&2; exit 2; }
done

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rtl=$root/rtl
sources=(vettra_sync vettra_tdc_decode vettra_lock vettra_pi_filter vettra_divide vettra_band_table
         vettra_band_count vettra_search vettra_aux vettra_trim vettra_sequencer vettra_regs vettra_swallow
         vettra_logic)

# refuse flags that gcc 12 miscompiles under
for flags in "${CFLAGS:-}" "${CXXFLAGS:-}" "${CPPFLAGS:-}"; do
  if [[ $flags == *march=native* ]]; then
    echo "build_cosim: remove -march=native from the compiler flags" >&2
    exit 1
  fi
done

# start from a clean folder
if [[ -d $outdir ]]; then
  rm -rf "$outdir/vettra_cosim_obj_dir" "$outdir/vettra_cosim.so" "$outdir/vettra_cosim.v" "$outdir/build.log"
  if [[ -n $(ls -A "$outdir") ]]; then
    echo "build_cosim: $outdir holds files other than an earlier build" >&2
    exit 1
  fi
fi
mkdir -p "$outdir"
outdir=$(cd "$outdir" && pwd)

# vlnggen names the library after the first .v file it is given
cp "$rtl/vettra_cosim.sv" "$outdir/vettra_cosim.v"
arguments=(vettra_cosim.v)
for name in "${sources[@]}"; do
  arguments+=("$rtl/$name.sv")
done

echo "build_cosim: verilating into $outdir ($*)" >&2
status=0
(cd "$outdir" && ngspice vlnggen -- --x-initial-edge --top-module vettra_cosim "$@" "${arguments[@]}") \
  > "$outdir/build.log" 2>&1 || status=$?

# ngspice can exit 0 after a failed step, so check the log and the library
if [[ $status -ne 0 ]] || grep -qE '%Error|error:|Error [0-9]|\*\*\* ' "$outdir/build.log" \
   || [[ ! -s $outdir/vettra_cosim.so ]]; then
  cat "$outdir/build.log" >&2
  echo "build_cosim: build failed (exit $status)" >&2
  exit 1
fi
# d_cosim takes the output ports in the order of vlnggen's list, which must be
# the order of the deck's nodes
order=$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' "$outdir/vettra_cosim_obj_dir/outputs.h" | tr '\n' ' ')
if [[ $order != "codes_o status_o " ]]; then
  echo "build_cosim: vlnggen lists the outputs as '$order', not 'codes_o status_o'" >&2
  exit 1
fi
echo "build_cosim: built $outdir/vettra_cosim.so" >&2
