"""The wire share of the sweep's drivers over a list of lengths, at tt, 1.8 V, 25 C: the measurement
that chooses the spec's [sweep.lengths] (docs/sweep.md, "The two lengths, by measurement").

    .venv/bin/python scripts/sweep_lengths.py [LENGTH_UM ...]

One wire_shares call a length (partivolt.sweep.run: each path and its R x 1e-4 twin), every driver of
the spec's [sweep] at once; prints the share table and each path's delay.
"""
import sys
from dataclasses import replace

import pandas as pd

from partivolt import spec as spec_mod
from partivolt.kit import Kit
from partivolt.sweep import path, run
from partivolt.workdirs import run as run_folder, run_dir

LENGTHS = (25, 50, 100, 200, 500, 1000, 2000, 3000, 4000, 5000, 6000, 7000, 8000, 10000, 15000)


def main(argv):
    lengths = [float(a) for a in argv] or LENGTHS
    spec = spec_mod.load()
    kit = Kit(spec.kit)
    base = [p for p in path.paths(spec) if p.length_name == "wire"]
    tables = []
    with run_folder("sweep-lengths"):
        for length in lengths:
            print(f"length {length:g} um", flush=True)
            tables.append(run.wire_shares(kit, spec, [replace(p, length_um=length) for p in base],
                                          run_dir("sweep-lengths", f"{length:g}"), 1.8, 25.0))
    df = pd.concat(tables)
    print(df.pivot_table(index="length_um", columns=["driver", "edge"], values="share").round(3).to_string())
    print(df.pivot_table(index="length_um", columns=["driver", "edge"], values="delay_ns").round(3).to_string())


if __name__ == "__main__":
    main(sys.argv[1:])
