#!/usr/bin/env bash
# ============================================================================
# run.sh  dlyp4_1 delays in four select states at both corners
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=$root/build/study/dlyp4
source "$here/../spice.sh"

cd "$root"
signoff extract signoff/odrac.toml dlyp4_1

# the kit's schematic, with its devices called as the model's subcircuits
mkdir -p "$build"
awk '/^\.SUBCKT sg13g2_dlygate4sd1_1 /,/^\.ENDS/' "$kit/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl" \
    | sed 's/^M/XM/' > "$build/sg13g2_dlygate4sd1_1.spice"

status=0
printf '%-16s %-5s %8s %8s %8s %8s %9s %9s\n' corner S1S0 rise_ps fall_ps srise_ps sfall_ps kit_sfall fall/rise
for corner in typ_1p20V_25C slow_1p08V_125C; do
    for state in 00 01 10 11; do
        folder=$build/$corner/$state
        spice_folder "$folder" "$corner"
        printf '.param s1 = %s\n.param s0 = %s\n' "${state:0:1}" "${state:1:1}" > "$folder/select.inc"
        cp build/extracted/dlyp4_1.spice "$folder/"
        cp "$build/sg13g2_dlygate4sd1_1.spice" "$folder/"
        cp "$here/delay.cir" "$folder/deck.cir"

        if ! run_deck "$folder"; then
            cat "$folder/status"
            status=1
            continue
        fi
        awk -v corner="$corner" -v state="$state" '
            $2 == "=" { value[$1] = $3 }
            END {
                printf "%-16s %-5s %8.0f %8.0f %8.0f %8.0f %9.0f %9.3f\n", corner, state,
                    value["delay_rise"] * 1e12, value["delay_fall"] * 1e12,
                    value["slew_rise"] * 1e12, value["slew_fall"] * 1e12,
                    value["kit_slew_fall"] * 1e12, value["fall_by_rise"]
            }' "$folder/ngspice.log"
    done
done
exit $status
