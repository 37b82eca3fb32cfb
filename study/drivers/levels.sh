#!/usr/bin/env bash
# ============================================================================
# levels.sh  DC levels of Z on the extracted drivers, five corners
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=$root/build/study/drivers/levels
source "$here/../spice.sh"

cd "$root"
signoff extract signoff/odrac.toml cms_wtx_1 cms_otx_1 cms_rx_1

status=0
for corner in typ_1p20V_25C slow_1p08V_125C slow_1p08V_25C slow_1p08V_m40C fast_1p32V_m40C; do
    folder=$build/$corner
    spice_folder "$folder" "$corner"
    cp build/extracted/cms_wtx_1.spice build/extracted/cms_otx_1.spice build/extracted/cms_rx_1.spice "$folder/"
    cp "$here/levels.cir" "$folder/deck.cir"

    if ! run_deck "$folder"; then
        cat "$folder/status"
        status=1
        continue
    fi
    echo "== $corner"
    sed -n -E 's/^([a-z_]+) *= *([^ ]+).*/   \1 \2/p' "$folder/ngspice.log"
done
exit $status
