#!/usr/bin/env bash
# ============================================================================
# rcx.sh  Capacitance of the probe wires from OpenRCX
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=$root/build/study/line/rcx
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
rm -rf "$build"
mkdir -p "$build"
cd "$build"

# width, space and neighbours (0 for a lone wire); 100 um of Metal5
cases="0.2:0.42:1 0.42:0.42:1 0.2:2.1:1 0.2:0.42:0"

printf '%6s %6s %10s %10s %10s %10s\n' width space neighbours ground couple total
for entry in $cases; do
    IFS=: read -r width space neighbours <<< "$entry"
    case=w${width}_s${space}_n${neighbours}
    python3 "$here/probe_def.py" "$width" "$space" "$neighbours" > "$case.def"
    CASE=$case openroad -exit -no_init "$here/probe_rcx.tcl" > "$case.log" 2>&1

    # middle net in aF/um: its ground lines have one node and its coupling
    # lines two; SPEF capacitance is in pF over 100 um
    awk -v width="$width" -v space="$space" -v neighbours="$neighbours" '
        /^\*D_NET/ { middle = 0 }
        /^\*P mid / { middle = 1; found = 1 }
        /^\*CAP/ { inside = 1; next }
        /^\*(RES|END)/ { inside = 0 }
        inside && middle { if (NF == 3) ground += $3; else if (NF == 4) couple += $4 }
        END {
            if (!found || ground == 0) { print "no capacitance for mid" > "/dev/stderr"; exit 1 }
            printf "%6s %6s %10s %10.1f %10.1f %10.1f\n", width, space, neighbours,
                10000 * ground, 10000 * couple, 10000 * (ground + couple)
        }' "$case.spef"
done
