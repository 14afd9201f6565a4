"""The one list of figures not yet met (unmet.toml), and the check every figure goes through."""
import tomllib

from . import REPO_DIR

UNMET_FILE = REPO_DIR / "unmet.toml"


def load():
    with open(UNMET_FILE, "rb") as f:
        rows = tomllib.load(f).get("unmet", [])
    return {r["id"]: r for r in rows}


def render():
    rows = load()
    if not rows:
        return "unmet list (unmet.toml): empty, every figure is met"
    lines = [f"unmet list (unmet.toml): {len(rows)} figure(s) not yet met"]
    for fid, r in rows.items():
        lines.append(f"  {fid}: measured {r['measured']}, bound {r['bound']}  ({r.get('why', '')})")
    return "\n".join(lines)


def check_figure(fid, ok, measured, bound):
    """Assert a figure. A figure on the unmet list must still be unmet (the list cannot go stale)."""
    listed = load()
    if fid in listed:
        assert not ok, f"{fid} is met now ({measured}, bound {bound}): remove it from unmet.toml"
    else:
        assert ok, f"{fid}: measured {measured}, bound {bound}"
