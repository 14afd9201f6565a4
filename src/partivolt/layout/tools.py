"""Running Magic, KLayout and Netgen in batch, one folder a run.

All three exit 0 whatever they find, and Magic also exits 0 having done nothing (PDK_ROOT
unset) or segfaults (HOME unset): a run only counts if the files it must write exist,
and they are removed first so that an old run's files cannot stand in for a new one's.
"""
import os
import subprocess
import tempfile
from pathlib import Path

from .. import procs
from ..errors import ToolError
from ..tools import executable

HERE = Path(__file__).resolve().parent


def tool_env(kit):
    """The environment for a tool run: the kit's PDK_ROOT, and a HOME (Magic needs one)."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.root.parent)
    if not env.get("HOME"):
        env["HOME"] = tempfile.mkdtemp(prefix="pv-home-")
    return env


def run(name, argv, workdir, outputs, kit):
    """Run one tool in `workdir`, its messages in <name>.log; returns the output paths.

    Raises ToolError naming the tool and its log if it exits non-zero or an output is missing.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    outputs = [workdir / o for o in outputs]
    for o in outputs:
        o.unlink(missing_ok=True)
    log = workdir / f"{name}.log"
    with open(log, "w") as f:
        argv = [executable(str(argv[0]))] + [str(a) for a in argv[1:]]
        p = procs.run(argv, cwd=workdir, env=tool_env(kit),
                           stdin=subprocess.DEVNULL, stdout=f, stderr=subprocess.STDOUT)
    missing = [o.name for o in outputs if not o.is_file()]
    if p.returncode != 0 or missing:
        why = f"exit {p.returncode}" if p.returncode != 0 else f"no {', '.join(missing)}"
        raise ToolError(f"{name}: {why} in {workdir} (log {log}):\n{tail(log)}")
    return outputs


def magic(name, kit, script, workdir, outputs, params):
    """Run a Magic Tcl script (a file beside this module) with `params` written to params.tcl."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    lines = [f"set {k} {_tcl(v)}" for k, v in params.items()]
    (workdir / "params.tcl").write_text("\n".join(lines) + "\n")
    argv = ["magic", "-dnull", "-noconsole", "-rcfile", kit.magicrc, HERE / script]
    return run(name, argv, workdir, outputs, kit)


def _tcl(v):
    if isinstance(v, float):
        return f"{v:.6f}"
    s = str(v)
    return "{" + s + "}" if (not s or any(c in s for c in " $[]\";")) else s


def tail(path, n=20):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-n:])
    except OSError:
        return "(no log)"
