"""Every child process of a run (ngspice, Magic, KLayout, Netgen, OpenRCX, OpenSTA, Yosys) starts
here, so that an interrupt can stop them all.

Each child gets a process group of its own: Ctrl-C at the terminal then reaches only Partivolt,
which kills every live group (the child and anything it started) and starts no new one.
"""
import os
import signal
import subprocess
import threading
from collections import Counter
from pathlib import Path

from .errors import Interrupted

_live = {}                  # Popen -> tool name
_lock = threading.Lock()
_stopping = threading.Event()


def run(argv, **kwargs):
    """subprocess.run(argv, **kwargs) as a stoppable child: returns a CompletedProcess; raises
    Interrupted if the run is being stopped (before the start or because the child was killed)."""
    stdin = kwargs.pop("stdin", subprocess.DEVNULL)
    capture = kwargs.pop("capture_output", False)
    if capture:
        kwargs.update(stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    name = Path(str(argv[0])).name
    with _lock:
        if _stopping.is_set():
            raise Interrupted(f"{name} not started: the run is being stopped")
        p = subprocess.Popen(argv, stdin=stdin, start_new_session=True, **kwargs)
        _live[p] = name
    try:
        out, err = p.communicate()
    finally:
        with _lock:
            _live.pop(p, None)
    if _stopping.is_set():
        raise Interrupted(f"{name} stopped")
    return subprocess.CompletedProcess(argv, p.returncode, out, err)


def stop_all():
    """Kill every live child's process group and refuse new ones; returns {tool: count} stopped."""
    with _lock:
        _stopping.set()
        live = dict(_live)
    for p, _ in live.items():
        try:
            os.killpg(p.pid, signal.SIGKILL)
        except (ProcessLookupError, PermissionError):
            pass
    return dict(Counter(live.values()))


def live_count():
    with _lock:
        return len(_live)


def reset():
    """Allow children again (a new run in the same process, e.g. a test calling the CLI twice)."""
    _stopping.clear()
