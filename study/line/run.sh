#!/usr/bin/env bash
# ============================================================================
# run.sh  Field solve of the Metal5 line cross-sections
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=$root/build/study/line
mkdir -p "$build"
rm -f "$build"/solve_*.txt

gcc -O2 -Wall -o "$build/field2d" "$here/field2d.c" -lm

# width, space and neighbours (0 for a lone wire), Metal5 over Metal4
cases="0.42:0.42:1 0.2:0.42:1 0.2:2.1:1 0.2:0.42:0"
pitches=${PITCHES:-"0.01 0.005"}
margins=${MARGINS:-"10 20"}

# One process per solve, at most JOBS at a time.
jobs=${JOBS:-6}
pids=()
for entry in $cases; do
    IFS=: read -r width space neighbours <<< "$entry"
    for margin in $margins; do
        for pitch in $pitches; do
            while (( $(jobs -rp | wc -l) >= jobs )); do wait -n; done
            "$build/field2d" "$width" "$space" "$pitch" "$margin" "$neighbours" \
                > "$build/solve_${width}_${space}_${neighbours}_${margin}_${pitch}.txt" &
            pids+=($!)
        done
    done
done
for pid in "${pids[@]}"; do wait "$pid"; done

printf '%6s %6s %7s %6s %10s %9s %8s %8s %8s %8s %8s %10s %9s\n' \
    width space pitch margin neighbours nodes total left right plane box iterations balance
cat "$build"/solve_*.txt | sort -k5,5r -k1,1r -k2,2n -k4,4n -k3,3r
