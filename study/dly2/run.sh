#!/usr/bin/env bash
# ============================================================================
# run.sh  dly2_1 sizing sweep at three corners, schematic level
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=$root/build/study/dly2
source "$here/../spice.sh"
jobs=${JOBS:-6}
# input slew, 20% to 80%, the kit tables' middle one unless SLEW is given
slew=${SLEW:-0.3294n}

corners="typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C"

# ----------------------------------------------------------------------------
# Sizings
# ----------------------------------------------------------------------------

# Each stage is NMOS width/PMOS width/length in um, input stage first, and an
# xN suffix splits both widths into N fingers. A file of the same columns
# given as the first argument replaces the list.
default_sizings="
# two stages, long-channel first stage
today             0.30/0.46/0.55  1.60/1.00/0.13x2
first_l80_p30     0.30/0.30/0.80  1.60/1.00/0.13x2
first_l80_p80     0.30/0.80/0.80  1.60/1.00/0.13x2
first_l30_p46     0.30/0.46/0.30  1.60/1.00/0.13x2
first_l30_p120    0.30/1.20/0.30  1.60/1.00/0.13x2
# two stages, both long-channel
both_long_20      0.30/0.46/0.45  1.60/1.40/0.20x2
both_long_25      0.30/0.46/0.45  1.60/1.60/0.25x2
# four stages, long-channel first pair
long_first        0.30/0.60/0.44  0.30/0.60/0.44  0.80/1.00/0.13  0.80/1.00/0.13
# four stages, long-channel middle pair, outer pair alike
long_middle       0.80/1.33/0.13  0.30/0.40/0.20  0.30/0.40/0.20  0.80/1.33/0.13
long_middle_p70   0.80/1.15/0.13  0.30/0.70/0.20  0.30/0.70/0.20  0.80/1.15/0.13
# four stages, narrow first pair, wide last pair
wide_last_20      0.30/0.50/0.13  0.30/0.50/0.20  0.80/1.25/0.20  0.80/1.25/0.13
wide_last_p50     0.30/0.50/0.13  0.30/0.50/0.13  0.80/1.25/0.275 0.80/1.25/0.13
wide_last_p70     0.30/0.70/0.13  0.30/0.70/0.13  0.80/1.25/0.275 0.80/1.25/0.13
wide_last_q115    0.30/0.60/0.13  0.30/0.60/0.13  0.80/1.15/0.275 0.80/1.15/0.13
wide_last_q133    0.30/0.60/0.13  0.30/0.60/0.13  0.80/1.33/0.275 0.80/1.33/0.13
chosen            0.30/0.60/0.13  0.30/0.60/0.13  0.80/1.25/0.275 0.80/1.25/0.13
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

# cell_lines STAGE... prints subcircuit dly2 as a chain from a to x. The kit
# model derives the diffusion of each device from ng when as and ad are left
# out, which matches the row cell's contact columns.
cell_lines() {
    local count=$# index=0 input=a output stage size fingers wn wp length
    if (( count % 2 )); then
        echo "an odd number of stages inverts A" >&2
        return 1
    fi
    echo ".subckt dly2 a x vdd vss"
    for stage in "$@"; do
        index=$((index + 1))
        output=n$index
        (( index == count )) && output=x
        size=${stage%x*}
        fingers=1
        [[ $stage == *x* ]] && fingers=${stage##*x}
        IFS=/ read -r wn wp length <<< "$size"
        printf 'xmn%d %s %s vss vss sg13_lv_nmos w=%su l=%su ng=%s\n' "$index" "$output" "$input" "$wn" "$length" "$fingers"
        printf 'xmp%d %s %s vdd vdd sg13_lv_pmos w=%su l=%su ng=%s\n' "$index" "$output" "$input" "$wp" "$length" "$fingers"
        input=$output
    done
    echo ".ends"
}

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

folders=()
while read -r name stages; do
    case $name in ''|'#'*) continue ;; esac
    for corner in $corners; do
        folder=$build/$corner/$name
        spice_folder "$folder" "$corner"
        # shellcheck disable=SC2086
        cell_lines $stages > "$folder/cell.inc"
        cp "$build/sg13g2_dlygate4sd1_1.spice" "$folder/"
        sed "s/^\.param slew = .*/.param slew = $slew/" "$here/delay.cir" > "$folder/deck.cir"
        folders+=("$folder")
    done
done <<< "$sizings"

export -f run_deck
printf '%s\n' "${folders[@]}" | xargs -P "$jobs" -I{} bash -c 'run_deck "$1"; exit 0' _ {}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

status=0
rows=$build/rows.txt
: > "$rows"
printf '%-16s %-6s %6s %6s %7s %6s %6s %6s %6s %6s %6s\n' \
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
            printf "%-16s %-6s %6.0f %6.0f %+7.1f %6.0f %6.0f %6.0f %6.2f %6.0f %6.0f\n", name, corner,
                rise, fall, 100 * (fall - rise) / mean, mean,
                value["slew_rise"] * 1e12, value["slew_fall"] * 1e12, value["capacitance"] * 1e15,
                (value["kit_rise"] + value["kit_fall"]) * 0.5e12, value["kit_slew_fall"] * 1e12
        }' "$folder/ngspice.log" | tee -a "$rows"
done

# skew at each corner, its range over the corners and the fall slew against
# the kit gate's at the corner where it comes closest
echo
printf '%-16s %7s %7s %7s %6s %8s\n' sizing typ slow fast range sfall/kit
awk '
    { skew[$1, $2] = $5; ratio = $8 / $11
      if (!($1 in worst) || ratio > worst[$1]) worst[$1] = ratio
      if (!($1 in seen)) { seen[$1] = 1; order[++count] = $1 } }
    END {
        for (i = 1; i <= count; i++) {
            name = order[i]; low = 1e9; high = -1e9
            for (c = 1; c <= 3; c++) {
                corner = c == 1 ? "typ" : c == 2 ? "slow" : "fast"
                value = skew[name, corner] + 0
                if (value < low) low = value
                if (value > high) high = value
            }
            printf "%-16s %+7.1f %+7.1f %+7.1f %6.1f %8.2f\n", name, skew[name, "typ"],
                skew[name, "slow"], skew[name, "fast"], high - low, worst[name]
        }
    }' "$rows"
exit $status
