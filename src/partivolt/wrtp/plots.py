"""Plots of a relaxation (matplotlib, Agg backend: no display needed)."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def history(changes, tol, title, path):
    """Max change per sweep (mV, log scale) against the tolerance."""
    fig, ax = plt.subplots(figsize=(6, 4))
    sweeps = range(2, len(changes) + 2)
    ax.semilogy(list(sweeps), [c * 1e3 for c in changes], "o-", ms=3, label="max change of any node")
    ax.axhline(tol * 1e3, color="k", ls="--", lw=1, label=f"tolerance {tol * 1e3:g} mV")
    ax.set_xlabel("sweep")
    ax.set_ylabel("max |v(sweep) - v(sweep-1)| (mV)")
    ax.set_title(f"WR-TP convergence: {title}")
    ax.legend()
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return path


def far_ends(full, relaxed, path, vdd=None, thresholds=None):
    """Far-end voltage of every line, full coupled run (solid) against WR-TP (dashed, dots), time in
    ps; the victim drawn thick; the delay and slew thresholds (fractions of VDD) as dotted levels."""
    victim = full.pattern.victim
    fig, ax = plt.subplots(figsize=(9, 5))
    for k in range(full.far.shape[0]):
        is_victim = k + 1 == victim
        name = f"line {k + 1}" + (" (victim)" if is_victim else "")
        line, = ax.plot(full.t * 1e12, full.far[k], lw=2.6 if is_victim else 1.3, label=f"{name}, full run")
        ax.plot(relaxed.t * 1e12, relaxed.far[k], "--", lw=1.2, color=line.get_color(), marker=".",
                markevery=max(1, len(relaxed.t) // 40), ms=4, label=f"{name}, WR-TP")
    if vdd and thresholds:
        for frac, what in thresholds:
            ax.axhline(frac * vdd, color="0.4", ls=":", lw=0.9)
            ax.annotate(f"{what} {100 * frac:g} %", (ax.get_xlim()[1], frac * vdd), fontsize=7,
                        color="0.3", ha="right", va="bottom")
    ax.set_xlabel("time (ps)")
    ax.set_ylabel("far end (V)")
    ax.set_title(f"Far ends, pattern '{full.pattern.name}' (victim line {victim}): "
                 f"full coupled run solid, WR-TP dashed")
    ax.legend(ncol=2, fontsize=7, loc="center right")
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return path
