"""Partivolt: a coupled sky130 bus by waveform relaxation with transverse partitioning."""
from pathlib import Path

PACKAGE_DIR = Path(__file__).resolve().parent
REPO_DIR = PACKAGE_DIR.parents[1]
