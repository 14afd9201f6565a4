#!/usr/bin/env bash
# Installs everything Partivolt uses on a fresh machine that has the kit ($PDK_ROOT/sky130A):
# Debian packages for any missing tool, then a venv (.venv) with the package and its tests.
# Works with an empty HOME. Idempotent.
set -euo pipefail
cd "$(dirname "$0")/.."

# tool on PATH -> Debian package that provides it (the chip image ships newer builds in /usr/local/bin)
declare -A DEB=([ngspice]=ngspice [magic]=magic [netgen]=netgen-lvs [klayout]=klayout [yosys]=yosys [git]=git)
missing=()
for exe in "${!DEB[@]}"; do command -v "$exe" >/dev/null || missing+=("${DEB[$exe]}"); done
python3 -c 'import sys, venv, ensurepip; sys.exit(sys.version_info < (3, 11))' 2>/dev/null || missing+=(python3 python3-venv)
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: installing Debian packages: ${missing[*]}"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq "${missing[@]}"
fi
command -v sta >/dev/null || { echo "nokit: OpenSTA (sta) is not on PATH; it ships with OpenROAD, not Debian" >&2; exit 3; }
[ -d "${PDK_ROOT:-/nonexistent}/sky130A" ] || { echo "nokit: sky130A (PDK_ROOT='${PDK_ROOT:-}' has no sky130A)" >&2; exit 3; }

if [ ! -x .venv/bin/python ]; then
  python3 -m venv .venv
fi
.venv/bin/python -m pip install -q --disable-pip-version-check -e '.[test]'
