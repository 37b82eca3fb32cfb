#!/usr/bin/env bash
# ============================================================================
# levels.sh  DC levels of Z on the extracted drivers, both corners
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=$root/build/study/drivers/levels
export PDK=ihp-sg13g2
export PDK_ROOT=/opt/pdk
export OMP_NUM_THREADS=1
kit=$PDK_ROOT/$PDK

cd "$root"
signoff extract signoff/odrac.toml cms_wtx_1 cms_otx_1 cms_rx_1

status=0
for corner in typ_1p20V_25C slow_1p08V_125C; do
    folder=$build/$corner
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
    cp build/extracted/cms_wtx_1.spice build/extracted/cms_otx_1.spice build/extracted/cms_rx_1.spice "$folder/"
    cp "$here/levels.cir" "$folder/deck.cir"

    # a run fails on a non-zero exit, an error or a failed measure
    if ! (cd "$folder" && ngspice -b deck.cir > ngspice.log 2>&1) \
            || grep -qiE 'failed|error' "$folder/ngspice.log"; then
        echo "FAILED $folder"
        status=1
        continue
    fi
    echo "== $corner"
    sed -n -E 's/^([a-z_]+) *= *([^ ]+).*/   \1 \2/p' "$folder/ngspice.log"
done
exit $status
