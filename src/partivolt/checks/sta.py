"""OpenSTA in batch: read checks, one arc's delay calculation, path delays.

Each call runs `sta -no_init -no_splash -exit run.tcl` in a fresh run folder, where
run.tcl is a generated preamble of `set pv_* ...` lines followed by `source` of one of
the repo's scripts in checks/tcl/. OpenSTA exits 0 on warnings and may segfault on a
bad `function` (exit 139), so every message is captured and any `Warning`/`Error` line
or non-zero exit raises ToolError with the log.
"""
import re
import tempfile
from pathlib import Path

from .. import procs
from ..errors import ToolError
from ..tools import executable
from ..workdirs import run_dir

TCL_DIR = Path(__file__).resolve().parent / "tcl"
_FLOAT = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"



def _word(value):
    """One Tcl word in braces; characters that would break the bracing are refused."""
    s = str(value)
    if any(c in s for c in "{}\\\n"):
        raise ToolError(f"cannot pass {s!r} to OpenSTA: braces, backslashes and newlines are refused")
    return "{" + s + "}"


def _list(values):
    return "[list " + " ".join(_word(v) for v in values) + "]"


def _new_workdir(workdir, kind):
    if workdir is not None:
        d = Path(workdir)
        d.mkdir(parents=True, exist_ok=True)
        return d
    return Path(tempfile.mkdtemp(prefix=f"{kind}-", dir=run_dir("checks", "sta")))


def run_script(script, params, workdir=None):
    """Run one repo Tcl script with `set` parameters; return OpenSTA's whole output.

    Parameters
    ----------
    script : str
        File name in checks/tcl/.
    params : dict
        name -> already-quoted Tcl value (use _word/_list).
    workdir : path, optional
        Run folder; a fresh one under runs/checks/sta by default.

    Raises
    ------
    ToolError
        On a non-zero exit, any `Warning`/`Error` line, or a script that did not finish.
    """
    tcl = TCL_DIR / script
    if not tcl.is_file():
        raise ToolError(f"no OpenSTA script {tcl}")
    d = _new_workdir(workdir, Path(script).stem)
    run = d / "run.tcl"
    lines = [f"set {k} {v}" for k, v in params.items()]
    run.write_text("\n".join(lines + [f"source {_word(tcl)}", ""]))
    p = procs.run([executable("sta"), "-no_init", "-no_splash", "-exit", str(run)],
                       cwd=d, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (d / "sta.out").write_text(log)
    bad = [m.group(0) for m in re.finditer(r"^\s*(?:Warning|Error)\b.*$", log, re.M)]
    if p.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit {p.returncode}"
        raise ToolError(f"OpenSTA {script} in {d}: exit {p.returncode}: {detail}")
    done = "PV_" + Path(script).stem.upper() + "_DONE"
    if done not in log:
        raise ToolError(f"OpenSTA {script} in {d} did not finish (no {done} in its output)")
    return log


def read_check(libs, verilog=None, top=None, spef=None, sdc=None, workdir=None):
    """Read Liberty files (and a design with SPEF/SDC) with no warning and no error.

    With a SPEF, `report_parasitic_annotation` must find zero unannotated and zero
    partially unannotated drivers. With an SDC, `check_setup -verbose` must be silent: an
    unconstrained endpoint (an output no timed path reaches, say because a table was left out) is a
    failure of the read, whatever explains it.

    Returns
    -------
    str
        OpenSTA's output.
    """
    libs = [Path(l) for l in ([libs] if isinstance(libs, (str, Path)) else libs)]
    for f in libs + [Path(x) for x in (verilog, spef, sdc) if x]:
        if not f.is_file():
            raise ToolError(f"read_check: no file {f}")
    if (spef or sdc) and not verilog:
        raise ToolError("read_check: a SPEF or SDC needs the Verilog netlist and its top")
    if verilog and not top:
        raise ToolError("read_check: a Verilog netlist needs its top module name")
    log = run_script("read_check.tcl", {
        "pv_libs": _list(libs), "pv_verilog": _word(verilog or ""), "pv_top": _word(top or ""),
        "pv_spef": _word(spef or ""), "pv_sdc": _word(sdc or "")}, workdir)
    if spef:
        counts = annotation_counts(log)
        if counts != (0, 0):
            raise ToolError(f"OpenSTA: {counts[0]} unannotated and {counts[1]} partially "
                            f"unannotated drivers with {spef}:\n{log}")
    return log


def cells_read(log):
    """{cell name: timing arc sets} that OpenSTA read, from read_check's PV_CELL lines."""
    return {m.group(1).split("/")[-1]: int(m.group(2)) for m in re.finditer(r"^PV_CELL (\S+) (\d+)$", log, re.M)}


def annotation_counts(log):
    """(unannotated, partially unannotated) driver counts from report_parasitic_annotation."""
    full = re.search(r"Found (\d+) unannotated drivers", log)
    part = re.search(r"Found (\d+) partially unannotated drivers", log)
    if not full or not part:
        raise ToolError(f"OpenSTA printed no parasitic annotation counts:\n{log}")
    return int(full.group(1)), int(part.group(1))


def one_cell_verilog(cell, inputs, output, top="top", inst="u1"):
    """A netlist of one instance whose ports are named as the cell's pins."""
    ports = list(inputs) + [output]
    conns = ", ".join(f".{p}({p})" for p in ports)
    return (f"module {top} ({', '.join(ports)});\n"
            f"  input {', '.join(inputs)};\n  output {output};\n"
            f"  {cell} {inst} ({conns});\nendmodule\n")


def arc_timing(lib, cell, related_pin, out_pin, points, side_inputs=None, workdir=None):
    """OpenSTA's delay and output transition of one arc at each (slew, load) point.

    All points run in one OpenSTA process (report_dcalc on a one-instance netlist).

    Parameters
    ----------
    lib : path
        Liberty file.
    cell, related_pin, out_pin : str
        The arc, e.g. ("NAND2_X1", "A", "Y").
    points : sequence of (slew_ns, load_pF)
        input_net_transition and total_output_net_capacitance.
    side_inputs : dict, optional
        Other input pins and the logic value (0/1) they are held at.

    Returns
    -------
    dict
        For each output edge 'rise'/'fall': {'in_edge': 'rise'|'fall', 'delay': [ns], 'slew': [ns]},
        one value a point in the order given. An output edge the Liberty has no arc for is absent.
    """
    side_inputs = dict(side_inputs or {})
    points = [(float(s), float(c)) for s, c in points]
    if not points:
        raise ToolError("arc_timing: no points")
    d = _new_workdir(workdir, "arc")
    v = d / "one_cell.v"
    v.write_text(one_cell_verilog(cell, [related_pin] + list(side_inputs), out_pin))
    log = run_script("arc_timing.tcl", {
        "pv_lib": _word(Path(lib)), "pv_verilog": _word(v), "pv_top": "top", "pv_inst": "u1",
        "pv_related": _word(related_pin), "pv_out": _word(out_pin),
        "pv_side": "[list " + " ".join(f"[list {_word(p)} {int(val)}]" for p, val in side_inputs.items()) + "]",
        "pv_points": "[list " + " ".join(f"[list {s!r} {c!r}]" for s, c in points) + "]"}, d)
    return _parse_dcalc(log, related_pin, out_pin, len(points))


def _parse_dcalc(log, related_pin, out_pin, npoints):
    edge = {"^": "rise", "v": "fall"}
    head = re.compile(rf"^{re.escape(related_pin)} ([v^]) -> {re.escape(out_pin)} ([v^])\s*$")
    out = {}
    blocks = re.split(r"^PV_POINT .*$", log, flags=re.M)[1:]
    if len(blocks) != npoints:
        raise ToolError(f"OpenSTA report_dcalc: {len(blocks)} points reported, {npoints} asked:\n{log}")
    for block in blocks:
        cur = None
        for line in block.splitlines():
            m = head.match(line.strip())
            if m:
                cur = out.setdefault(edge[m.group(2)], {"in_edge": edge[m.group(1)], "delay": [], "slew": []})
                continue
            m = re.match(rf"^(Delay|Slew) = {_FLOAT}\s*$", line.strip())
            if m and cur is not None:
                cur["delay" if m.group(1) == "Delay" else "slew"].append(float(m.group(2)))
    if not out:
        raise ToolError(f"OpenSTA report_dcalc found no arc {related_pin} -> {out_pin}:\n{log}")
    for e, r in out.items():
        if len(r["delay"]) != npoints or len(r["slew"]) != npoints:
            raise ToolError(f"OpenSTA report_dcalc: {out_pin} {e}: {len(r['delay'])} delays and "
                            f"{len(r['slew'])} slews for {npoints} points:\n{log}")
    return out


def path_delays(libs, verilog, top, spef, sdc, workdir=None, from_port=None, to_port=None, spef_min=None):
    """Worst max and min data arrival (ns) of the design's paths, with SPEF and SDC.

    `spef` may be None (no parasitics: pin and port loads only). `from_port`/`to_port`
    narrow the report to paths from and to those ports. With `spef_min`, `spef` is read with
    `read_spef -max` (max analysis) and `spef_min` with `-min` (min analysis).

    Returns
    -------
    dict
        {'max': ns, 'min': ns, 'log': OpenSTA output}.
    """
    libs = [Path(l) for l in ([libs] if isinstance(libs, (str, Path)) else libs)]
    for f in libs + [Path(x) for x in (verilog, spef, sdc, spef_min) if x is not None]:
        if not f.is_file():
            raise ToolError(f"path_delays: no file {f}")
    if spef_min is not None and spef is None:
        raise ToolError("path_delays: a min SPEF needs its max SPEF")
    log = run_script("path_delays.tcl", {
        "pv_libs": _list(libs), "pv_verilog": _word(verilog), "pv_top": _word(top),
        "pv_spef": _word(spef or ""), "pv_sdc": _word(sdc),
        "pv_from": _word(from_port or ""), "pv_to": _word(to_port or ""),
        "pv_spef_min": _word(spef_min or "")}, workdir)
    out = {"log": log}
    for kind, text in re.findall(r"^PV_PATH (max|min)$(.*?)(?=^PV_PATH)", log, re.M | re.S):
        # the arrival is printed twice: in the path (+) and in the slack sum (-)
        arrivals = re.findall(rf"^\s*{_FLOAT}\s+data arrival time\s*$", text, re.M)
        if len(arrivals) != 2 or float(arrivals[0]) != -float(arrivals[1]):
            raise ToolError(f"OpenSTA report_checks -path_delay {kind}: cannot read one data "
                            f"arrival time:\n{log}")
        out[kind] = float(arrivals[0])
    if "max" not in out or "min" not in out:
        raise ToolError(f"OpenSTA path_delays: no max/min report:\n{log}")
    return out


_VIOLATOR = re.compile(rf"^(\S+)\s+{_FLOAT}\s+{_FLOAT}\s+{_FLOAT} \(VIOLATED\)$")
_LIMIT_HEADINGS = {"max capacitance": "max_capacitance", "max slew": "max_transition"}
# a path row: [cap] slew delay time edge pin (cell)
_PATH_PIN = re.compile(rf"^(?:{_FLOAT}\s+)?{_FLOAT}\s+{_FLOAT}\s+{_FLOAT}\s+[v^]\s+(\S+)/(\S+) \((\w+)\)$")


def path_limits(libs, verilog, top, spef, sdc, from_port, to_port, workdir=None):
    """The design's limits with one SPEF (checks/tcl/path_limits.tcl).

    Returns
    -------
    dict
        'violators': [(pin, 'max_capacitance' | 'max_transition', limit, actual)] from
        report_check_types -max_capacitance -max_slew -violators;
        'pins': {'max' | 'min': [(instance, pin, cell, slew ns, cap pF or None)]} of the worst path
        from `from_port` to `to_port` (cap on output pins only), as report_checks prints them.
    Raises ToolError on a line of either report it cannot read, or a report that is missing.
    """
    libs = [Path(l) for l in ([libs] if isinstance(libs, (str, Path)) else libs)]
    for f in libs + [Path(x) for x in (verilog, spef, sdc)]:
        if not f.is_file():
            raise ToolError(f"path_limits: no file {f}")
    log = run_script("path_limits.tcl", {
        "pv_libs": _list(libs), "pv_verilog": _word(verilog), "pv_top": _word(top), "pv_spef": _word(spef),
        "pv_sdc": _word(sdc), "pv_from": _word(from_port), "pv_to": _word(to_port)}, workdir)
    return {**parse_path_limits(log, from_port, to_port), "log": log}


def parse_path_limits(log, from_port="", to_port=""):
    """{'violators': [...], 'pins': {...}} of path_limits from OpenSTA's output; ToolError naming a line
    it cannot read, or a report that is missing."""
    block = re.search(r"^PV_LIMITS_BEGIN$(.*?)^PV_LIMITS_END$", log, re.M | re.S)
    if not block:
        raise ToolError(f"OpenSTA path_limits: no report_check_types block:\n{log}")
    violators, kind = [], None
    for line in block.group(1).splitlines():
        s = line.strip()
        if not s or set(s) == {"-"} or s.startswith("Pin ") and "Limit" in s:
            continue
        if s in _LIMIT_HEADINGS:
            kind = _LIMIT_HEADINGS[s]
            continue
        m = _VIOLATOR.match(s)
        if not m or kind is None:
            raise ToolError(f"OpenSTA report_check_types: cannot read the line '{s}':\n{log}")
        violators.append((m.group(1), kind, float(m.group(2)), float(m.group(3))))
    pins = {}
    for kind, text in re.findall(r"^PV_PATH_PINS (max|min)$(.*?)(?=^PV_PATH_PINS )", log, re.M | re.S):
        rows = []
        for line in text.splitlines():
            m = _PATH_PIN.match(line.strip())
            if m:
                cap = float(m.group(1)) if m.group(1) is not None else None
                rows.append((m.group(5), m.group(6), m.group(7), float(m.group(2)), cap))
        if not rows and text.strip() != "No paths found.":
            raise ToolError(f"OpenSTA path_limits: the {kind} path from {from_port} to {to_port} lists no cell pin:\n{log}")
        pins[kind] = rows           # none: OpenSTA times no path (a table left out of the Liberty)
    if set(pins) != {"max", "min"}:
        raise ToolError(f"OpenSTA path_limits: no max and min path report:\n{log}")
    return {"violators": violators, "pins": pins}
