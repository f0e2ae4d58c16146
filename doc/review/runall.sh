#!/usr/bin/env bash
# Reruns every review deck, two ngspice runs at a time, and gathers the printed lines in build/review/results.txt.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
out=$root/build/review
rm -rf "$out"
mkdir -p "$out"
cd "$here"

jobs_file=$out/jobs.txt
cat > "$jobs_file" <<'LIST'
a_leak tt_27 tt nom 27 1.80
a_leak ss_85 ss nom 85 1.71
a_leak ff_m40 ff nom -40 1.89
a_leak ss_m40 ss nom -40 1.71
a_leak ff_85 ff nom 85 1.71
a_leak_cold ss_m40 ss nom -40 1.71
a_leak_cold ff_m40 ff nom -40 1.89
a_gidl tt_27 tt nom 27 1.80
a_gidl ss_85 ss nom 85 1.71
a_gidl ff_m40 ff nom -40 1.89
a_gidl ss_m40 ss nom -40 1.71
a_gidl ff_85 ff nom 85 1.71
b_ref tt_nom tt nom 27 1.80
b_ref tt_high tt high 27 1.80
b_ref tt_low tt low 27 1.80
b_ref ss_nom ss nom 27 1.71
b_ref ff_nom ff nom 27 1.89
b_ref ss_high ss high 85 1.71
b_ref ff_low ff low -40 1.89
c_seed tt_mm tt nom 27 1.80 1
c_seed_lvt tt_mm tt nom 27 1.80 1
d_cmfb1 tt_27_180 tt nom 27 1.80
d_cmfb1 tt_27_171 tt nom 27 1.71
d_cmfb1 ss_85_171 ss nom 85 1.71
d_cmfb1 ff_m40_189 ff nom -40 1.89
d_cmfb1 ss_m40_171 ss nom -40 1.71
d_cmfb1 ff_85_171 ff nom 85 1.71
d_cmfb1 ff_m40_171 ff nom -40 1.71
d_cmfb1 tt_m40_171 tt nom -40 1.71
d_window tt_27_180 tt nom 27 1.80
d_window ss_85_171 ss nom 85 1.71
d_window ss_m40_171 ss nom -40 1.71
d_window ff_85_171 ff nom 85 1.71
d_window ff_m40_171 ff nom -40 1.71
d_window tt_m40_171 tt nom -40 1.71
e_pair tt_27 tt nom 27 1.80
e_pair ss_85 ss nom 85 1.71
e_pair ff_m40 ff nom -40 1.89
e_pair ss_m40 ss nom -40 1.71
e_pair ff_85 ff nom 85 1.71
LIST
xargs -P 2 -L 1 ./run_one.sh < "$jobs_file" > "$out/results.unsorted"
sort "$out/results.unsorted" > "$out/results.txt"

# The floating-node deck is expected to misbehave, so it bypasses the failure filter.
for deck in a_gmin a_gmin_strict; do
  for corner in "tt_27 tt nom 27 1.80" "ss_m40 ss nom -40 1.71"; do
    set -- $corner
    folder=$out/$deck/$1
    mkdir -p "$folder"
    shift
    "$here/corner.sh" "$@" > "$folder/corner.spice"
    printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$folder/.spiceinit"
    cp "$here/$deck.sp" "$folder/"
    (cd "$folder" && OMP_NUM_THREADS=1 ngspice -b "$deck.sp" > run.log 2>&1) || true
    grep -E '^res ' "$folder/run.log" | sed "s#^#$deck ${folder##*/} #" >> "$out/results.txt" || true
  done
done

"$root/.venv/bin/python" a_solve.py "$out" a_leak > "$out/a_solve.txt"
"$root/.venv/bin/python" a_solve.py "$out" a_leak_cold ss_m40 ff_m40 >> "$out/a_solve.txt"
cat "$out/a_solve.txt"
wc -l "$out/results.txt"
