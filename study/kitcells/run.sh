#!/usr/bin/env bash
# ============================================================================
# run.sh  Kit cells on their own extraction at the middle index
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=$root/build/study/kitcells
source "$here/../spice.sh"

python=$root/.venv/bin/python
magicrc=$kit/libs.tech/magic/ihp-sg13g2.magicrc
kit_gds=$kit/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
corners=(typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C)
jobs=${JOBS:-6}

arguments="$*"
check=0
if [[ ${1:-} == --check ]]; then
    check=1
    shift
fi
cells=("$@")
[[ ${#cells[@]} -gt 0 ]] || cells=(sg13g2_dlygate4sd1_1)

# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

# extract_cell CELL GDS FOLDER writes FOLDER/CELL.spice. The kit's models add
# their own gate overlap and fringe capacitance unless pre_layout=0, and Magic
# has extracted those already, so every MOS line gets pre_layout=0. A cell
# that relies on a row's tap cell has a floating well and substrate here, so
# the bodies are tied to VDD and VSS as the tap would tie them.
extract_cell() {
    local cell=$1 gds=$2 folder=$3
    rm -rf "$folder"
    mkdir -p "$folder"
    if ! (cd "$folder" && EXTRACT_GDS=$gds EXTRACT_CELL=$cell EXTRACT_NETLIST=magic.spice \
            magic -dnull -noconsole -rcfile "$magicrc" "$here/extract.tcl" < /dev/null > magic.log 2>&1) \
        || ! grep -q '^EXTRACT DONE' "$folder/magic.log" || [[ ! -s $folder/magic.spice ]]; then
        echo "FAILED extraction of $cell: $(grep -m1 'EXTRACT FAILED' "$folder/magic.log" || echo 'see magic.log')" >&2
        return 1
    fi
    awk '
        FNR == NR {
            if ($1 ~ /^X/ && $6 ~ /^sg13_(lv|hv)_pmos$/) tie[$5] = "VDD"
            if ($1 ~ /^X/ && $6 ~ /^sg13_(lv|hv)_nmos$/) tie[$5] = "VSS"
            next
        }
        /^X/ && $6 ~ /^sg13_(lv|hv)_[np]mos$/ {
            for (i = 2; i <= 5; i++) if ($i in tie) $i = tie[$i]
            print $0 " pre_layout=0"
            next
        }
        /^C/ {
            for (i = 2; i <= 3; i++) if ($i in tie) $i = tie[$i]
            if ($2 != $3 && $4 + 0 != 0) print $1, $2, $3, $4
            next
        }
        { print }' "$folder/magic.spice" "$folder/magic.spice" > "$folder/$cell.spice"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# bench TREE ARGS... runs bench.py with the odrac package of TREE
bench() {
    local tree=$1
    shift
    PYTHONPATH=$tree "$python" "$here/bench.py" "$@"
}

# measure TREE CELL CORNER NETLIST FOLDER SOURCE prints one row of figures
measure() {
    local tree=$1 cell=$2 corner=$3 netlist=$4 folder=$5 source=$6
    spice_folder "$folder" "$corner"
    bench "$tree" deck "$cell" "$corner" "$netlist" "$folder"
    if ! run_deck "$folder"; then
        cat "$folder/status" >&2
        return 1
    fi
    bench "$tree" figures "$cell" "$corner" "$source" "$folder"
}

status=0
rows=$build/rows
rm -rf "$rows"
mkdir -p "$rows"

# throttle waits until fewer than $jobs runs are going
throttle() {
    while (( $(jobs -rp | wc -l) >= jobs )); do
        wait -n || status=1
    done
}

# kit cells, the corners side by side
for cell in "${cells[@]}"; do
    extract_cell "$cell" "$kit_gds" "$build/extract/$cell" || { status=1; continue; }
    for corner in "${corners[@]}"; do
        bench "$root" liberty "$cell" "$corner" kit_lib \
            "$kit/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$corner.lib" > "$rows/$cell.$corner.0"
        throttle
        measure "$root" "$cell" "$corner" "$build/extract/$cell/$cell.spice" \
            "$build/run/$cell/$corner" extracted > "$rows/$cell.$corner.1" &
    done
done

# dly2_1 of git HEAD against its committed Liberty, on the netlists of signoff
# extract and of extract.tcl. The decks come from this tree, so a commit from
# before the fast corner is run there too, and its missing Liberty row is
# left out.
if (( check )); then
    head=$build/head
    rm -rf "$head"
    mkdir -p "$head"
    git -C "$root" archive HEAD | tar -x -C "$head"
    (cd "$head" && "$python" -m odrac.build gds --cells dly2_1 > "$build/head.log" 2>&1 \
        && signoff extract signoff/odrac.toml dly2_1 >> "$build/head.log" 2>&1) \
        || { echo "FAILED dly2_1 build or signoff extract at HEAD, see $build/head.log" >&2; exit 1; }
    extract_cell dly2_1 "$head/build/gds/dly2_1.gds" "$build/extract/dly2_1" || exit 1
    for corner in "${corners[@]}"; do
        if [[ -f $head/lib/odrac_$corner.lib ]]; then
            bench "$head" liberty dly2_1 "$corner" odrac_lib "$head/lib/odrac_$corner.lib" > "$rows/dly2_1.$corner.0"
        fi
        throttle
        measure "$root" dly2_1 "$corner" "$head/build/extracted/dly2_1.spice" \
            "$build/run/dly2_1/signoff/$corner" signoff > "$rows/dly2_1.$corner.1" &
        throttle
        measure "$root" dly2_1 "$corner" "$build/extract/dly2_1/dly2_1.spice" \
            "$build/run/dly2_1/extracted/$corner" extracted > "$rows/dly2_1.$corner.2" &
    done
fi

for job in $(jobs -p); do
    wait "$job" || status=1
done

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

echo "# Generated by study/kitcells/run.sh $arguments"
bench "$root" header
names=("${cells[@]}")
(( check )) && names+=(dly2_1)
for cell in "${names[@]}"; do
    for corner in "${corners[@]}"; do
        for row in "$rows/$cell.$corner".*; do
            if [[ -s $row ]]; then
                cat "$row"
            else
                echo "FAILED no figures in $row" >&2
                status=1
            fi
        done
    done
done
exit $status
