#!/usr/bin/env bash
# Install, then run the main job on the default case: the 4-line met1 bus at tt_025C_1v80.
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
exec .venv/bin/partivolt run "$@"
