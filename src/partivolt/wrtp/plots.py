"""Plots of a relaxation into its run folder (matplotlib, Agg backend: no display needed)."""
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


def far_ends(full, relaxed, path):
    """Far-end voltage of every line, full run against WR-TP."""
    fig, ax = plt.subplots(figsize=(8, 4.5))
    for k in range(full.far.shape[0]):
        line, = ax.plot(full.t * 1e9, full.far[k], lw=1.5, label=f"line {k + 1} full")
        ax.plot(relaxed.t * 1e9, relaxed.far[k], "--", lw=1, color=line.get_color(), label=f"line {k + 1} WR-TP")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("far end (V)")
    ax.set_title(f"Far ends, pattern '{full.pattern.name}': full run (solid) and WR-TP (dashed)")
    ax.legend(ncol=2, fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return path
