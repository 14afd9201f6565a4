"""Run folders and output folders: nothing is shared between two runs that can be alive at once.

    runs/<run id>/                  one run's scratch folder (a CLI run, a test session): decks, logs,
                                    raw files, and out/<case>/, where its outputs are staged
    out/<case>/<run id>/            what one run that ended well wrote, moved there from its stage
    out/<case>/latest -> <run id>   the last run of that case that ended well (moved only then)

A run id is its start time, its job and its process id, made unique by mkdtemp
(20261217-041502-run-8812-k3x9). A case names what made the outputs (case_name): the spec (its file
name and a digest of its text), the bus (lines, layer, length) and the corner, so that a 12-line run
never replaces a 4-line one and an edited spec never replaces the results of another. A run that
fails or is interrupted publishes nothing: earlier results stay as they were, and its partial
outputs stay in its run folder. PARTIVOLT_RUNS and PARTIVOLT_OUT move the two roots.
"""
import contextlib
import hashlib
import os
import shutil
import tempfile
import time
from pathlib import Path

from . import REPO_DIR
from .errors import NotWritable

RUN_ENV = "PARTIVOLT_RUN"       # the current run folder, inherited by child processes
LATEST = "latest"
_begun = []                     # the run folders this process began (run()), in order


def runs_root():
    return Path(os.environ.get("PARTIVOLT_RUNS", REPO_DIR / "runs"))


def out_root():
    return Path(os.environ.get("PARTIVOLT_OUT", REPO_DIR / "out"))


def new_run_folder(job):
    """A fresh, unique run folder under runs_root() (never an existing one)."""
    root = runs_root()
    root.mkdir(parents=True, exist_ok=True)
    stamp = time.strftime("%Y%m%d-%H%M%S")
    return Path(tempfile.mkdtemp(prefix=f"{stamp}-{job}-{os.getpid()}-", dir=root))


@contextlib.contextmanager
def run(job):
    """`with run('run') as folder:` this process's current run folder is a new one until the block
    ends (then the previous one is current again)."""
    folder = new_run_folder(job)
    _begun.append(folder)
    before = os.environ.get(RUN_ENV)
    os.environ[RUN_ENV] = str(folder)
    try:
        yield folder
    finally:
        if before is None:
            os.environ.pop(RUN_ENV, None)
        else:
            os.environ[RUN_ENV] = before


def last_run():
    """The run folder this process began last (None if none): named when a run is interrupted."""
    return _begun[-1] if _begun else None


def current_run():
    """The current run folder; a process that began none (a script, a library call) gets its own."""
    folder = os.environ.get(RUN_ENV)
    if not folder or not Path(folder).is_dir():
        folder = new_run_folder("proc")
        os.environ[RUN_ENV] = str(folder)
    return Path(folder)


def run_id(folder=None):
    return Path(folder or current_run()).name


def run_dir(*parts):
    """A folder of the current run, e.g. run_dir('tt_025C_1v80', 'char', 'INV_X1')."""
    d = current_run().joinpath(*parts)
    d.mkdir(parents=True, exist_ok=True)
    return d


# --- outputs ------------------------------------------------------------------------------------------

def spec_tag(spec):
    """'spec-1a2b3c': the spec's file name and the first 6 hex digits of its text's SHA-256."""
    digest = hashlib.sha256(Path(spec.path).read_bytes()).hexdigest()[:6]
    return f"{Path(spec.path).stem}-{digest}"


def bus_tag(bus):
    """'bus4_met1_300um'"""
    return f"bus{bus['lines']}_{bus['layer']}_{float(bus['length']):g}um"


def case_name(spec, *parts):
    """The case folder of outputs, relative to out/: the spec's tag, then `parts`
    (e.g. case_name(spec, bus_tag(spec.bus), corner.name) -> 'spec-1a2b3c/bus4_met1_300um/tt_025C_1v80')."""
    return str(Path(spec_tag(spec), *parts))


def stage_dir(case):
    """Where the current run writes the outputs of `case` until it publishes them."""
    d = current_run() / "out" / case
    d.mkdir(parents=True, exist_ok=True)
    return d


def publish(case):
    """Move the staged outputs of `case` to out/<case>/<run id>/ and point out/<case>/latest at them
    (an atomic rename: a reader sees the old or the new run, never half of one). Returns the folder."""
    stage = current_run() / "out" / case
    dest_case = out_root() / case
    dest = dest_case / run_id()
    try:
        dest_case.mkdir(parents=True, exist_ok=True)
        tmp = dest_case / f".{run_id()}.incoming"
        shutil.copytree(stage, tmp)             # copy, not move: the run folder keeps its record
        os.replace(tmp, dest)
        link = dest_case / f".{LATEST}.{run_id()}"
        link.symlink_to(dest.name)
        os.replace(link, dest_case / LATEST)
    except OSError as e:
        raise NotWritable(f"cannot publish to {dest_case}: {e.strerror}; the outputs are in {stage}") from None
    return dest


def latest(case):
    """out/<case>/latest resolved, or None if no run of the case has ended well."""
    link = out_root() / case / LATEST
    return link.resolve() if link.exists() else None


def check_writable(folder, what):
    """Refuse (NotWritable, one line) a folder that cannot be made or written, before any work. It is
    probed, not made: a folder made and removed again in its nearest existing ancestor (or in it)."""
    folder = Path(folder).absolute()
    env = "PARTIVOLT_OUT" if what == "output folder" else "PARTIVOLT_RUNS"
    base = folder
    while not base.exists() and base != base.parent:
        base = base.parent
    try:
        if not base.is_dir():
            raise NotADirectoryError(20, "a file stands in its path")
        os.rmdir(tempfile.mkdtemp(prefix=".probe-", dir=base))
    except OSError as e:
        raise NotWritable(f"{what} {folder} is not writable ({e.strerror}): give a writable one with {env}") from None


def source_commit():
    """The checkout's commit (short hash, '+ changes' when the tree differs from it), for a report to
    name the run that made it; 'no git checkout' where there is none."""
    import subprocess
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO_DIR, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPO_DIR,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git checkout"
    return head + (" + changes" if dirty else "")
