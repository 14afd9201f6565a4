"""SPICE deck templates (the *.sp files beside this module) and the one function that renders them.

Placeholders are written {{name}}; single braces stay for ngspice's own {expressions}.
"""
import re
from pathlib import Path

TEMPLATE_DIR = Path(__file__).resolve().parent
_PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


def render_text(text, where="template", **values):
    """Fill every {{name}} in `text`; a name with no value is an error naming it."""
    missing = sorted({m.group(1) for m in _PLACEHOLDER.finditer(text)} - set(values))
    if missing:
        raise KeyError(f"{where}: no value for {', '.join(missing)}")
    return _PLACEHOLDER.sub(lambda m: _fmt(values[m.group(1)]), text)


def render(template, **values):
    """Render a template file (a name in this folder, or a path)."""
    path = Path(template)
    if not path.is_absolute() and not path.exists():
        path = TEMPLATE_DIR / template
    return render_text(path.read_text(), where=str(path), **values)


def _fmt(v):
    if isinstance(v, float):
        return f"{v:.9g}"
    return str(v)


def pwl(times, values):
    """A PWL argument list 'PWL(t0 v0 t1 v1 ...)' split over continuation lines."""
    pairs = [f"{t:.6e} {v:.6e}" for t, v in zip(times, values)]
    lines = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return "PWL(" + "\n+ ".join(lines) + ")"
