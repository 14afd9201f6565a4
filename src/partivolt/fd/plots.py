"""Plots of a geometry's fit and step responses (matplotlib, Agg backend: no display needed)."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def fit(res, path):
    """R(f) and L(f) of the table against the Foster network's, and vector fitting's history."""
    t, net = res.table, res.net
    f = t.f[t.f > 0]
    z = net.z(2j * np.pi * f)
    fig, (a, b, c) = plt.subplots(1, 3, figsize=(13, 4))
    a.loglog(f, t.r[t.f > 0], "k-", lw=2, label="ladder (table)")
    a.loglog(f, z.real, "r--", label=f"Foster, {len(net.sections)} section(s)")
    a.set_ylabel("R (ohm/m)")
    b.semilogx(f, 1e9 * t.l[t.f > 0], "k-", lw=2, label="ladder (table)")
    b.semilogx(f, 1e9 * z.imag / (2 * np.pi * f), "r--", label="Foster")
    b.set_ylabel("L (nH/m)")
    for ax in (a, b):
        ax.set_xlabel("frequency (Hz)")
        ax.legend(fontsize=8)
        if res.f_rise10:
            ax.axvline(res.f_rise10, color="0.5", ls=":", lw=1)
    a.set_title(f"{res.name}: R, fit error {100 * res.fit.error:.2f} %")
    b.set_title(f"{res.name}: L (dotted: R + 10 %)")
    hist = np.asarray(res.fit.history, float)
    if hist.size:
        c.semilogy(np.arange(1, hist.size + 1), hist, "o-")
    c.set_xlabel("vector-fitting iteration")
    c.set_ylabel("max relative fit error")
    c.set_title("convergence of the chosen pole count")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def steps(res, waves, path):
    """Far-end step responses, table (FFT) against network and no-skin model (ngspice), time in ps."""
    fig, axes = plt.subplots(1, len(waves), figsize=(6.5 * len(waves), 4.2))
    for ax, (kind, (circuit, t, v, tn, vn, tq, vq)) in zip(np.atleast_1d(axes), waves.items()):
        ax.plot(1e12 * t, v, "k-", lw=2.2, label="table, FFT")
        ax.plot(1e12 * tn, vn, "r--", lw=1.2, label=f"Foster network, ngspice ({100 * res.steps[kind]['network']:.2f} %)")
        ax.plot(1e12 * tq, vq, "b:", lw=1.2, label=f"no skin effect, ngspice ({100 * res.steps[kind]['no_skin']:.1f} %)")
        ax.axhline(1.0, color="0.6", lw=0.8)
        ax.set_xlabel("time (ps)")
        ax.set_ylabel("far end (V)")
        ax.set_title(f"{res.name}, {kind}: {1e3 * circuit.length_m:.3g} mm, Rs {circuit.rs:.3g} ohm, "
                     f"edge {1e12 * circuit.rise:g} ps")
        ax.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path
