#!/usr/bin/env bash
# run_one.sh DECK TAG FET PASSIVE TEMP VDD [MM]
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
deck=$1 tag=$2; shift 2
folder=$(cd "$here/../.." && pwd)/build/review/$deck/$tag
rm -rf "$folder"; mkdir -p "$folder"
"$here/corner.sh" "$@" > "$folder/corner.spice"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$folder/.spiceinit"
cp "$here/$deck.sp" "$folder/"
status=0
(cd "$folder" && OMP_NUM_THREADS=1 ngspice -b "$deck.sp" > run.log 2>&1) || status=$?
if [ $status -ne 0 ] || grep -Eiq 'error|no such|singular|failed|aborted|too small' "$folder/run.log"; then
  echo "FAIL $deck $tag (exit $status)"; grep -Ei 'error|no such|singular|failed|aborted|too small' "$folder/run.log" | head -5; exit 1
fi
grep -E '^(res|out) ' "$folder/run.log" | sed "s#^#$deck $tag #"
