#!/usr/bin/env bash
# Vettra behavioural loop run
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
rundir=${1:-/tmp/vettra_loop_behavioural}

# build the logic with the loop presets
rm -f "$rundir/loop.log" "$rundir/prescaler_states.txt"
"$root/scripts/build_cosim.sh" "$rundir" -GRatio=2 -GBandPreset=16 -GFinePreset=70 \
  -GIntPreset=70 -GKpMant=19 -GKpExp=5 -GKiShift=5
cp "$here/prescaler_states.txt" "$rundir/"

# run the deck where the library and state table are
echo "run_loop: ngspice in $rundir" >&2
cd "$rundir"
status=0
ngspice -b "$here/loop_behavioural.sp" > loop.log 2>&1 || status=$?
if [[ $status -ne 0 ]] || grep -qiE '^\s*(error|fatal)|aborted|timestep too small|failed' loop.log; then
  grep -iE 'error|fatal|aborted|timestep|failed' loop.log | head -20 >&2
  echo "run_loop: ngspice failed (exit $status)" >&2
  exit 1
fi
grep -E '^[a-z_]+ = ' loop.log

# Pass when the run starts at e = +17 (8 LSB, reference first), lock rises and
# holds, and the last 20 errors stay within 3 half LSBs.
if ! awk '/^e_first = /{first=$3} /^lock_held = /{held=$3} /^tail_max_abs_e = /{tail=$3}
          END{exit !(first == 17 && held == 1 && tail != "" && tail <= 3)}' loop.log; then
  echo "run_loop: loop check failed" >&2
  exit 1
fi
echo "run_loop: locked" >&2
