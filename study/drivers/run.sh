#!/usr/bin/env bash
# ============================================================================
# run.sh  Runs the driver sizing decks at both corners
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=$root/build/study/drivers
source "$here/../spice.sh"
jobs=${JOBS:-6}

corners="typ_1p20V_25C slow_1p08V_125C"
rates="1.0 1.25 1.5 1.75 2.0 2.5"
variants="small_output large_output even_gates fast_gates slow_gates"
variant_runs="typ_1p20V_25C:1.0 slow_1p08V_125C:1.0 slow_1p08V_125C:1.25"
bisection_steps=2
eye_limit_mv=30

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

# prepare CORNER DECK [RATE [VARIANT]], prints the folder
prepare() {
    local corner=$1 deck=$2 rate=${3:-} variant=${4:-}
    local folder=$build/$corner/${variant:-$deck}${rate:+_$rate}
    spice_folder "$folder" "$corner"

    # ngspice calls the kit devices as subcircuits, so CDL M lines become X lines
    sed 's/^M/XM/' "$root/cells/cms_rx_1.cdl" > "$folder/cms_rx_1.sp"
    awk '/^\.SUBCKT sg13g2_buf_8 /,/^\.ENDS/' "$kit/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl" \
        | sed 's/^M/XM/' > "$folder/sg13g2_buf_8.sp"
    cp "$here/cms_wtx_1.inc" "$here/cms_otx_1.inc" "$here/line_doc.inc" "$folder/"
    if [ -n "$variant" ]; then
        cp "$here/variants/$variant.inc" "$folder/cms_otx_1.inc"
    fi
    cp "$here/$deck.cir" "$folder/deck.cir"
    if [ -n "$rate" ]; then
        python3 "$here/prbs7.py" "$rate" > "$folder/prbs7.inc"
    fi
    echo "$folder"
}

# every run writes its verdict to its status file, which is read after all runs
export -f run_deck
run_all() {
    printf '%s\n' "$@" | xargs -P "$jobs" -I{} bash -c 'run_deck "$1"; exit 0' _ {}
}

# figure FOLDER NAME prints one measure
figure() {
    sed -n -E "s/^$2 *= *([^ ]+).*/\1/p" "$1/ngspice.log" | head -1
}

# measures FOLDER prints every measure but the per-phase eye samples
measures() {
    sed -n -E 's/^([a-z][a-z0-9_]*) *= *([^ ]+).*/\1 \2/p' "$1/ngspice.log" \
        | awk '$1 !~ /^(eye|ybit)[0-9]/ { printf "   %-24s %s\n", $1, $2 }'
}

# A rate passes when both eye edges clear the termination point by the
# specification's receiver step and Y carries every bit.
passes() {
    local folder=$1
    [ "$(cat "$folder/status")" = ok ] || return 1
    awk -v eye="$(figure "$folder" eye_mv)" -v every="$(figure "$folder" y_every_bit)" \
        -v limit="$eye_limit_mv" 'BEGIN { exit !(eye >= limit && every >= 0.5) }'
}

# ----------------------------------------------------------------------------
# Decks at both corners, PRBS7 over the rate grid
# ----------------------------------------------------------------------------

rm -rf "$build"
folders=()
for corner in $corners; do
    for deck in op rx_step swing; do
        folders+=("$(prepare "$corner" "$deck")")
    done
    for rate in $rates; do
        folders+=("$(prepare "$corner" link "$rate")")
    done
done
for variant in $variants; do
    for run in $variant_runs; do
        folders+=("$(prepare "${run%%:*}" link "${run##*:}" "$variant")")
    done
done
run_all "${folders[@]}"

# ----------------------------------------------------------------------------
# Rate bisection between the last pass and the first fail of the grid
# ----------------------------------------------------------------------------

declare -A low high
for corner in $corners; do
    low[$corner]=0
    high[$corner]=0
    for rate in $rates; do
        if passes "$build/$corner/link_$rate"; then
            low[$corner]=$rate
        else
            high[$corner]=$rate
            break
        fi
    done
done

for step in $(seq "$bisection_steps"); do
    batch=()
    for corner in $corners; do
        if [ "${high[$corner]}" != 0 ] && [ "${low[$corner]}" != 0 ]; then
            middle=$(awk -v a="${low[$corner]}" -v b="${high[$corner]}" 'BEGIN { printf "%.3g", (a + b) / 2 }')
            batch+=("$(prepare "$corner" link "$middle")")
        fi
    done
    [ ${#batch[@]} -gt 0 ] || break
    run_all "${batch[@]}"
    for folder in "${batch[@]}"; do
        corner=$(basename "$(dirname "$folder")")
        middle=${folder##*_}
        if passes "$folder"; then low[$corner]=$middle; else high[$corner]=$middle; fi
    done
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

status=0
for file in $(find "$build" -name status | sort); do
    if [ "$(cat "$file")" != ok ]; then
        cat "$file"
        status=1
    fi
done

for corner in $corners; do
    echo
    echo "== $corner"
    for deck in op rx_step swing link_1.0; do
        echo "-- $deck"
        measures "$build/$corner/$deck"
    done
    echo "-- link rates, eye limit $eye_limit_mv mV"
    for rate in $(ls "$build/$corner" | sed -n 's/^link_//p' | sort -g); do
        folder=$build/$corner/link_$rate
        if passes "$folder"; then verdict=pass; else verdict=fail; fi
        printf '   %-6s Gb/s  eye %-12s mV  y_every_bit %-12s %s\n' "$rate" \
            "$(figure "$folder" eye_mv)" "$(figure "$folder" y_every_bit)" "$verdict"
    done
    if [ "${high[$corner]}" = 0 ]; then
        echo "   highest rate passed ${low[$corner]} Gb/s, every rate of the grid passed"
    else
        echo "   highest rate passed ${low[$corner]} Gb/s, lowest failed ${high[$corner]} Gb/s"
    fi
done
echo
echo "== strong driver variants, eye limit $eye_limit_mv mV"
for variant in study $variants; do
    for run in $variant_runs; do
        corner=${run%%:*}
        rate=${run##*:}
        if [ "$variant" = study ]; then folder=$build/$corner/link_$rate; else folder=$build/$corner/${variant}_$rate; fi
        if passes "$folder"; then verdict=pass; else verdict=fail; fi
        printf '   %-13s %-16s %-5s Gb/s  eye %-12s peak %-12s didt %-12s %s\n' "$variant" "$corner" "$rate" \
            "$(figure "$folder" eye_mv)" "$(figure "$folder" lane_peak_ma)" "$(figure "$folder" lane_didt_ma_ns)" "$verdict"
    done
done
exit $status
