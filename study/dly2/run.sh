#!/usr/bin/env bash
# ============================================================================
# run.sh  dly2_1 sizing sweep at both corners, schematic level
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=$root/build/study/dly2
source "$here/../spice.sh"
jobs=${JOBS:-6}

corners="typ_1p20V_25C slow_1p08V_125C"

# ----------------------------------------------------------------------------
# Sizings
# ----------------------------------------------------------------------------

# Widths and lengths in um. The output widths wn1 and wp1 are totals over the
# fingers. A file of the same columns given as the first argument replaces
# the list.
default_sizings="
# name         l0     wn0    wp0    wn1    wp1    fingers
today          0.50   0.30   0.60   0.50   1.00   1
wide_output    0.50   0.30   0.60   0.80   1.00   1
two_fingers    0.50   0.30   0.60   1.60   1.00   2
short_slow     0.31   0.30   0.45   1.60   1.00   2
slow_pmos_40   0.55   0.30   0.40   1.60   1.00   2
slow_pmos_50   0.55   0.30   0.50   1.60   1.00   2
out_pmos_90    0.55   0.30   0.46   1.60   0.90   2
out_pmos_110   0.55   0.30   0.46   1.60   1.10   2
slow_l_50      0.50   0.30   0.46   1.60   1.00   2
slow_l_60      0.60   0.30   0.46   1.60   1.00   2
chosen         0.55   0.30   0.46   1.60   1.00   2
"
if [ $# -gt 0 ]; then
    sizings=$(cat "$1")
else
    sizings=$default_sizings
fi

# the kit's schematic, with its devices called as the model's subcircuits
mkdir -p "$build"
awk '/^\.SUBCKT sg13g2_dlygate4sd1_1 /,/^\.ENDS/' "$kit/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl" \
    | sed 's/^M/XM/' > "$build/sg13g2_dlygate4sd1_1.spice"

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

folders=()
while read -r name l0 wn0 wp0 wn1 wp1 fingers; do
    case $name in ''|'#'*) continue ;; esac
    for corner in $corners; do
        folder=$build/$corner/$name
        spice_folder "$folder" "$corner"
        printf '.param l0 = %su\n.param wn0 = %su\n.param wp0 = %su\n.param wn1 = %su\n.param wp1 = %su\n.param fingers = %s\n' \
            "$l0" "$wn0" "$wp0" "$wn1" "$wp1" "$fingers" > "$folder/sizes.inc"
        cp "$build/sg13g2_dlygate4sd1_1.spice" "$folder/"
        cp "$here/delay.cir" "$folder/deck.cir"
        folders+=("$folder")
    done
done <<< "$sizings"

export -f run_deck
printf '%s\n' "${folders[@]}" | xargs -P "$jobs" -I{} bash -c 'run_deck "$1"; exit 0' _ {}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

status=0
printf '%-12s %-6s %6s %6s %7s %6s %6s %6s %6s %6s %6s\n' \
    sizing corner rise fall skew_% mean srise sfall cin_fF kit_d kit_sf
for folder in "${folders[@]}"; do
    name=$(basename "$folder")
    corner=$(basename "$(dirname "$folder")")
    if [ "$(cat "$folder/status")" != ok ]; then
        cat "$folder/status"
        status=1
        continue
    fi
    awk -v name="$name" -v corner="${corner%%_*}" '
        $2 == "=" { value[$1] = $3 }
        END {
            rise = value["delay_rise"] * 1e12; fall = value["delay_fall"] * 1e12
            mean = (rise + fall) / 2
            printf "%-12s %-6s %6.0f %6.0f %+7.1f %6.0f %6.0f %6.0f %6.2f %6.0f %6.0f\n", name, corner,
                rise, fall, 100 * (fall - rise) / mean, mean,
                value["slew_rise"] * 1e12, value["slew_fall"] * 1e12, value["capacitance"] * 1e15,
                (value["kit_rise"] + value["kit_fall"]) * 0.5e12, value["kit_slew_fall"] * 1e12
        }' "$folder/ngspice.log"
done
exit $status
