#!/usr/bin/env bash
# ============================================================================
# setup.sh  Debian packages and the Python venv of the project
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

# debian packages
missing=()
while read -r package; do
    [ -z "$package" ] && continue
    dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done < debian-packages.txt
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
fi

# python venv
if [ ! -x .venv/bin/python ] || ! cmp -s requirements.txt .venv/requirements.txt; then
    rm -rf .venv
    python3 -m venv .venv
    .venv/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
    cp requirements.txt .venv/requirements.txt
fi
.venv/bin/python -c "import klayout.db, pytest; from c4m.pdk.ihpsg13g2 import tech"
