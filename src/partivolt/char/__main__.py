"""python -m partivolt.char [corner|all] [--sample]: build the corner's Liberty (full grid) into
out/<spec>/liberty/<corner>/latest/ (partivolt.workdirs); with --sample, build the spec's sample (its cells on its sub-grid) at the corner(s)
and write it to samples/partivolt_<corner>.lib (the committed sample a corner, to be refreshed
whenever a cell or the method changes: a test compares each with a fresh characterisation).
Either is judged as it is written (partivolt.validate.judge): what misses is left out and printed."""
import sys

from .. import REPO_DIR
from .. import spec as spec_mod
from ..errors import PartivoltError
from ..kit import Kit
from ..workdirs import case_name, publish, run, run_dir, stage_dir
from ..validate.judge import judged_library, summary

SAMPLE_DIR = REPO_DIR / "samples"


def sample_path(corner):
    return SAMPLE_DIR / f"partivolt_{corner.name}.lib"


def main(argv=None):
    args = list(sys.argv[1:] if argv is None else argv)
    sample = "--sample" in args
    names = [a for a in args if a != "--sample"]
    try:
        spec = spec_mod.load()
        kit = Kit(spec.kit)
        with run("char"):
            for corner in spec.select(names[0] if names else None):
                if sample:
                    judged = judged_library(kit, spec, corner, workdir=run_dir(corner.name, "char-sample"),
                                            out=sample_path(corner), sample=True, say=print)
                    path = judged.path
                else:
                    case = case_name(spec, "liberty", corner.name)
                    judged = judged_library(kit, spec, corner, workdir=run_dir(corner.name, "char"),
                                            out=stage_dir(case) / f"partivolt_{corner.name}.lib", say=print)
                    path = publish(case) / f"partivolt_{corner.name}.lib"
                print(f"{corner.name}: {summary(judged)}", flush=True)
                print(path, flush=True)
    except PartivoltError as e:
        print(e, file=sys.stderr)
        return e.exit_code
    return 0


if __name__ == "__main__":
    sys.exit(main())
