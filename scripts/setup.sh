#!/usr/bin/env bash
# Installs everything Partivolt uses on a fresh machine that has the kit ($PDK_ROOT/sky130A):
# Debian packages for any missing tool, then a venv (.venv) with the package and its tests.
# Works with an empty HOME. Idempotent. Says what it installs as it goes.
set -euo pipefail
cd "$(dirname "$0")/.."
start=$(date +%s)
say() { echo "setup: $*"; }

# tool on PATH -> Debian package that provides it (the chip image ships newer builds in /usr/local/bin)
declare -A DEB=([ngspice]=ngspice [magic]=magic [netgen]=netgen-lvs [klayout]=klayout [yosys]=yosys [git]=git)
missing=()
for exe in "${!DEB[@]}"; do command -v "$exe" >/dev/null || missing+=("${DEB[$exe]}"); done
python3 -c 'import sys, venv, ensurepip; sys.exit(sys.version_info < (3, 11))' 2>/dev/null || missing+=(python3 python3-venv)
if [ ${#missing[@]} -gt 0 ]; then
  say "installing Debian packages: ${missing[*]} (apt-get update, then install)"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq "${missing[@]}"
else
  say "tools found on PATH: ${!DEB[*]} python3 (no Debian package needed)"
fi
command -v sta >/dev/null || { echo "nokit: OpenSTA (sta) is not on PATH; it ships with OpenROAD, not Debian" >&2; exit 3; }
command -v openroad >/dev/null || { echo "nokit: OpenROAD (openroad, for OpenRCX) is not on PATH; it is not in Debian" >&2; exit 3; }
[ -d "${PDK_ROOT:-/nonexistent}/sky130A" ] || { echo "nokit: sky130A (PDK_ROOT='${PDK_ROOT:-}' has no sky130A)" >&2; exit 3; }
say "kit sky130A at $PDK_ROOT/sky130A; OpenSTA $(command -v sta), OpenROAD $(command -v openroad)"

if [ ! -x .venv/bin/python ]; then
  say "creating the venv .venv ($(python3 --version))"
  python3 -m venv .venv
fi
say "pip: installing partivolt (editable) with numpy, scipy, pandas, matplotlib, liberty-parser, spicelib, pytest into .venv"
# one line a package as pip takes it (about a minute on a fresh machine; seconds when all are there)
.venv/bin/python -m pip install --disable-pip-version-check --progress-bar off -e '.[test]' 2>&1 \
  | grep -E '^(Collecting|Successfully installed|ERROR|error)' | sed 's/^/setup:   /' || true
.venv/bin/python -c 'import numpy, scipy, pandas, matplotlib, liberty, spicelib, pytest, partivolt' \
  || { echo "setup: the venv lacks a package (see pip's lines above)" >&2; exit 1; }
say "done in $(( $(date +%s) - start )) s"
