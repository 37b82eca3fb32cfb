#!/usr/bin/env bash
# ============================================================================
# run.sh  dlyp4_1 delays in four select states at both corners
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=$root/build/study/dlyp4
export PDK=ihp-sg13g2
export PDK_ROOT=/opt/pdk
export OMP_NUM_THREADS=1
kit=$PDK_ROOT/$PDK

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
        rm -rf "$folder"
        mkdir -p "$folder"
        {
            echo "set num_threads=1"
            for library in psp103 psp103_nqs r3_cmc mosvar; do
                echo "osdi '$kit/libs.tech/ngspice/osdi/$library.osdi'"
            done
        } > "$folder/.spiceinit"
        case $corner in
            typ_1p20V_25C)   printf '.lib %s mos_tt\n.temp 25\n.param vsupply = 1.2\n' "$kit/libs.tech/ngspice/models/cornerMOSlv.lib" ;;
            slow_1p08V_125C) printf '.lib %s mos_ss\n.temp 125\n.param vsupply = 1.08\n' "$kit/libs.tech/ngspice/models/cornerMOSlv.lib" ;;
        esac > "$folder/corner.inc"
        printf '.param s1 = %s\n.param s0 = %s\n' "${state:0:1}" "${state:1:1}" > "$folder/select.inc"
        cp build/extracted/dlyp4_1.spice "$folder/"
        cp "$build/sg13g2_dlygate4sd1_1.spice" "$folder/"
        cp "$here/delay.cir" "$folder/deck.cir"

        # a run fails on a non-zero exit, an error or a failed measure
        if ! (cd "$folder" && ngspice -b deck.cir > ngspice.log 2>&1) \
                || grep -qiE 'failed|error' "$folder/ngspice.log"; then
            echo "FAILED $folder"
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
