"""ngspice in batch mode: one run folder a job, one thread a run, many runs in parallel.

A run's measurements are read from its log (`.meas` lines print full precision,
unlike `$&x`); any failed measure or error line is a SimulationError naming the deck.
"""
import os
import re
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .. import procs
from ..errors import SimulationError, UsageError
from ..tools import executable

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)(?:\s|$)")
_FAIL = re.compile(r"(measure.*failed|failed.*measure|\berror\b|no such vector|"
                   r"timestep too small|singular matrix|simulation\(s\) aborted)", re.I)
# ngspice prints these harmless lines that contain the word "error"
_BENIGN = re.compile(r"(no\s+error|error\s*=\s*0|reltol|errorcheck)", re.I)


@dataclass
class Run:
    deck: Path
    log: str
    raw: Path | None

    def measures(self):
        """Every `name = value` line of the log, in order (loops repeat names)."""
        out = []
        for line in self.log.splitlines():
            m = _MEAS.match(line)
            if m:
                out.append((m.group(1).lower(), float(m.group(2))))
        return out

    def measure(self, name):
        """The one value of a measure that appears once."""
        vals = [v for n, v in self.measures() if n == name.lower()]
        if len(vals) != 1:
            raise SimulationError(f"{self.deck}: measure {name} found {len(vals)} times, expected once")
        return vals[0]


def workers():
    """Parallel ngspice processes: PARTIVOLT_JOBS (a positive whole number) or the cores this process
    may run on."""
    text = os.environ.get("PARTIVOLT_JOBS", "").strip()
    if text:
        if not (text.isdigit() and int(text) >= 1):
            raise UsageError(f"PARTIVOLT_JOBS='{text}' is not a positive whole number (parallel ngspice runs)")
        return int(text)
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


def run(deck, raw=None):
    """Run one deck in its own folder (the deck's folder). `raw`: file name to write with -r."""
    deck = Path(deck).resolve()
    folder = deck.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    cmd = [executable("ngspice"), "-b", deck.name]
    if raw:
        cmd[2:2] = ["-r", raw]
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = procs.run(cmd, cwd=folder, capture_output=True, text=True, env=env)
    log = p.stdout + p.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    bad = [l for l in log.splitlines() if _FAIL.search(l) and not _BENIGN.search(l)]
    if p.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit {p.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {detail}")
    rawpath = folder / raw if raw else None
    if rawpath is not None and not rawpath.is_file():
        raise SimulationError(f"ngspice wrote no {raw} for {deck}")
    return Run(deck=deck, log=log, raw=rawpath)


def run_many(decks, raw=None, jobs=None, progress=None):
    """Run decks in parallel (each in its own folder); results in the order given.
    progress(done, total): called as each run ends (a long batch shows its count)."""
    decks = list(decks)
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        futures = [pool.submit(run, d, raw=raw) for d in decks]
        if progress:
            for done, _ in enumerate(as_completed(futures), start=1):
                progress(done, len(futures))
        return [f.result() for f in futures]


def read_raw(path, names=None):
    """Traces of an ngspice raw file as {name: numpy array} plus 'time'."""
    from spicelib import RawRead
    rr = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
    wanted = names or rr.get_trace_names()
    out = {}
    for n in wanted:
        tr = rr.get_trace(n)
        if tr is None:
            raise SimulationError(f"{path}: no trace {n}")
        out[n.lower()] = tr.get_wave(0)
    out["time"] = abs(rr.get_axis(0))
    return out
