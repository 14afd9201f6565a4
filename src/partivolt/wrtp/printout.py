"""The WR-TP comparison as a timing engineer reads it: each line's own far-end edge, the patterns
defined, the thresholds and units stated, and the victim's crosstalk push-out against the quiet case.

A compare() row is keyed by the victim's input edge ('rise': the victim's input rises). Every driver
and receiver is an inverter (the spec's [bus] driver, INV_X1), so a switching line's far end falls when its own input rises,
and a line with sign -1 has its input move opposite to the victim's.
"""
import pandas as pd

ROLE = {1: "aggressor, with the victim", -1: "aggressor, against the victim", 0: "quiet (held high)"}


def own_edge(sign, victim_input_edge):
    """'rises' / 'falls' of a switching line's far end (sign +1 or -1) when the victim's input does
    `victim_input_edge`; 'quiet' for a quiet line."""
    if sign == 0:
        return "quiet"
    input_rises = (sign > 0) == (victim_input_edge == "rise")
    return "falls" if input_rises else "rises"


def definitions(patterns):
    """One line a pattern: which lines switch, with or against the victim, and which are quiet."""
    out = []
    for p in patterns:
        groups = {s: [k + 1 for k, x in enumerate(p.signs) if x == s and k + 1 != p.victim] for s in (1, -1, 0)}
        parts = [f"line {p.victim} (victim) switches"]
        for s, (one, many) in ((1, ("switches with it", "switch with it")),
                               (-1, ("switches against it", "switch against it")),
                               (0, ("is quiet (input low, so held high)", "are quiet (inputs low, so held high)"))):
            lines = groups[s]
            if lines:
                parts.append(f"line {lines[0]} {one}" if len(lines) == 1 else
                             f"lines {', '.join(map(str, lines))} {many}")
        out.append(f"{p.name:<11} " + "; ".join(parts))
    return out


def timing_table(per_line, patterns):
    """The per-line printout: a row a line, victim edge and quantity. Columns: pattern, victim far end
    (the event), line, role, far end (the line's own edge), quantity, full, WR-TP, error, bound (ps for
    delay and slew, mV for glitch), agree (WR-TP within its bound of the full run)."""
    by_name = {p.name: p for p in patterns}
    rows = []
    for r in per_line.itertuples(index=False):
        p = by_name[r.pattern]
        sign = 1 if r.line == p.victim else p.signs[r.line - 1]
        rows.append({"pattern": r.pattern, "victim far end": own_edge(1, r.edge), "line": r.line,
                     "role": "victim" if r.line == p.victim else ROLE[sign],
                     "far end": own_edge(sign, r.edge), "quantity": r.quantity, "full": r.full,
                     "WR-TP": r.wrtp, "error": r.error, "bound": r.bound, "unit": r.unit,
                     "agree": "yes" if r.ok else "NO"})
    return pd.DataFrame(rows)


def pushout(per_line, victim, quiet="single", harmful="opposite"):
    """[(victim far end, quiet delay ps, harmful delay ps, push-out ps)] of the victim line: its delay
    with its neighbours switching against it minus its delay with them quiet (full coupled run)."""
    d = per_line[(per_line.line == victim) & (per_line.quantity == "delay")]
    out = []
    for edge in ("rise", "fall"):
        q = d[(d.pattern == quiet) & (d.edge == edge)].full
        h = d[(d.pattern == harmful) & (d.edge == edge)].full
        if len(q) == 1 and len(h) == 1:
            out.append((own_edge(1, edge), float(q.iloc[0]), float(h.iloc[0]), float(h.iloc[0] - q.iloc[0])))
    return out
