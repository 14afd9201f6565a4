"""python -m partivolt.char [corner] [--sample]: build the corner's Liberty; --sample also copies
it to samples/ (the committed sample, to be refreshed whenever a cell or the method changes)."""
import shutil
import sys

from .. import REPO_DIR
from .. import spec as spec_mod
from ..errors import PartivoltError
from ..kit import Kit
from .library import build_library

SAMPLE_DIR = REPO_DIR / "samples"


def main(argv=None):
    args = list(sys.argv[1:] if argv is None else argv)
    sample = "--sample" in args
    names = [a for a in args if a != "--sample"]
    try:
        spec = spec_mod.load()
        corner = spec.corner(names[0] if names else None)
        path = build_library(Kit(spec.kit), spec, corner)
    except PartivoltError as e:
        print(e, file=sys.stderr)
        return e.exit_code
    print(path)
    if sample:
        print(shutil.copy(path, SAMPLE_DIR / path.name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
