#!/usr/bin/env bash
# Install, print the unmet list, then run every test (no gate skipped).
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
start=$(date +%s)
.venv/bin/partivolt unmet
.venv/bin/python -m pytest -ra --durations=25 "$@"
echo "test wall time: $(( $(date +%s) - start )) s"
