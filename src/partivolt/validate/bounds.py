"""The comparisons every validation gate makes, one place for each rule.

Each returns a Verdict: the figure (what the gate measures), the bound, and whether it holds,
so that a test passes the same numbers to partivolt.unmet.check_figure.
"""
from dataclasses import dataclass

import numpy as np

# the bounds live in partivolt.acceptance (docs/validation.md says why each is what it is)
from ..acceptance import KIT_MEDIAN_REL, TIMING_ABS_PS, TIMING_REL
from ..acceptance import PIN_CAP_REL as CAP_REL   # the name validate.pin_cap_verdict reads

TIMING_ABS_NS = TIMING_ABS_PS * 1e-3   # Liberty times are in ns


@dataclass(frozen=True)
class Verdict:
    ok: bool
    measured: str
    bound: str
    value: float         # the figure in its own unit (fraction, or error / allowed)
    errors: tuple = ()   # % a point, signed (model / reference - 1): what the report's histograms show

    def __bool__(self):
        return self.ok


def timing_allowance(reference, rel=TIMING_REL, abs_ns=TIMING_ABS_NS):
    """The allowed |error| (ns) at a reference value: rel x |reference| or abs_ns, the larger."""
    return np.maximum(rel * np.abs(np.asarray(reference, float)), abs_ns)


def worst_timing(model, reference, rel=TIMING_REL, abs_ns=TIMING_ABS_NS, where=None):
    """Worst error of model values (Liberty via OpenSTA) against reference values (simulation).

    The figure is the largest |model - reference| / allowance over the points: 1.0 is the bound,
    whether a point is too fast (model below) or too slow (model above).

    Returns
    -------
    Verdict
        measured names the worst point's error in % and ps, and `where[i]` if given.
    """
    model = np.asarray(model, float)
    reference = np.asarray(reference, float)
    if model.shape != reference.shape or model.size == 0:
        raise ValueError(f"worst_timing: {model.shape} model values for {reference.shape} references")
    err = model - reference
    ratio = np.abs(err) / timing_allowance(reference, rel, abs_ns)
    k = int(np.argmax(ratio))
    at = f" at {where[k]}" if where is not None else ""
    rel_err = err[k] / abs(reference[k]) if reference[k] else np.inf
    measured = (f"{100 * rel_err:+.2f} % ({1e3 * err[k]:+.2f} ps of {1e3 * reference[k]:.2f} ps){at}, "
                f"{ratio[k]:.2f} of the allowance")
    errors = tuple(float(x) for x in 100 * err / np.abs(reference))
    return Verdict(bool(ratio[k] <= 1.0), measured, f"{100 * rel:g} % or {1e3 * abs_ns:g} ps", float(ratio[k]),
                   errors)


def relative(model, reference, rel):
    """|model / reference - 1| within rel (capacitance: too small and too large alike)."""
    e = model / reference - 1.0
    return Verdict(bool(abs(e) <= rel), f"{100 * e:+.2f} % ({model:.6g} vs {reference:.6g})",
                   f"{100 * rel:g} %", float(abs(e)))


def median_relative(model, reference, rel=KIT_MEDIAN_REL):
    """Median of |model / reference - 1| over the points within rel (kit reference)."""
    e = np.asarray(model, float) / np.asarray(reference, float) - 1.0
    med = float(np.median(np.abs(e)))
    signed = float(np.median(e))
    return Verdict(bool(med <= rel), f"{100 * med:.2f} % (signed median {100 * signed:+.2f} %, "
                   f"{e.size} points)", f"{100 * rel:g} %", med, tuple(float(x) for x in 100 * e))
