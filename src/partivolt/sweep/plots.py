"""Plots of a (V, T) sweep (small PNGs through partivolt.report.save_png, matplotlib's Agg backend).

Per driver, length and edge: the delay against temperature, one curve a swept supply (the model,
the swept points as dots, each crossover marked); the delay over the (V, T) box as a colour map
with the crossover's locus and the temperature-insensitive supply. Per driver: the crossover
temperature against the supply, every length and edge on one axis (where the wire-dominated
length's crossover differs from the cell-dominated one).
"""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ..report import save_png  # noqa: E402
from . import crossover as xo  # noqa: E402
from .model import T_MAX, T_MIN  # noqa: E402

LOCUS_V_STEP = 0.005     # V: the supplies the crossover locus is traced at on the model


def _name(length, names):
    return (names or {}).get(float(length), f"{float(length):g}um")


def _t_axis():
    return np.linspace(T_MIN, T_MAX, 331)


def delay_vs_temperature(model, driver, length, edge, crossovers, path, table=None, names=None):
    """Delay (ps) against T, one curve a swept supply; crossovers marked with x."""
    s = model.surface(driver, length, edge)
    t = _t_axis()
    fig, ax = plt.subplots(figsize=(6, 4))
    colours = plt.cm.viridis(np.linspace(0, 1, len(model.vdd)))
    for v, col in zip(model.vdd, colours):
        ax.plot(t, 1e3 * s(v, t), color=col, lw=1, label=f"{v:.2f} V")
    if table is not None:
        rows = table[(table.driver == driver) & np.isclose(table.length_um, length) & (table.edge == edge)]
        ax.plot(rows.temperature, 1e3 * rows.delay_ns, ".", color="k", ms=2, label="swept points")
    marked = False
    for c in crossovers:
        if c.driver == driver and np.isclose(c.length_um, length) and c.edge == edge and c.kind != "none":
            for tx in (c.temperature,) + c.others:
                ax.plot(tx, 1e3 * s(c.vdd, tx), "x", color="tab:red", ms=7, mew=1.5,
                        label=None if marked else "crossover (dD/dT = 0)")
                marked = True
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel(f"delay, far end {edge} (ps)")
    ax.set_title(f"{driver}, {_name(length, names)} length ({length:g} um), {edge}, section {model.section}",
                 fontsize=9)
    ax.legend(fontsize=6, ncol=2)
    return save_png(fig, path)


def delay_map(model, driver, length, edge, path, names=None):
    """Delay (ps) over the (V, T) box, with the crossover locus and the temperature-insensitive supply."""
    s = model.surface(driver, length, edge)
    t = _t_axis()
    v = np.linspace(model.vdd[0], model.vdd[-1], 111)
    fig, ax = plt.subplots(figsize=(6, 4))
    mesh = ax.pcolormesh(t, v, 1e3 * s(v[:, None], t[None, :]), shading="auto", cmap="viridis")
    fig.colorbar(mesh, ax=ax, label="delay (ps)")
    vx, tx = locus(model, driver, length, edge)
    if len(vx):
        ax.plot(tx, vx, "r.", ms=2, label="crossover (dD/dT = 0)")
    vf, spread, _ = xo.flattest(model, driver, length, edge)
    ax.axhline(vf, color="w", ls="--", lw=1, label=f"flattest over T: {vf:.3f} V ({1e3 * spread:.2f} ps)")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VDD (V)")
    ax.set_title(f"{driver}, {_name(length, names)} ({length:g} um), {edge}: delay over (V, T)", fontsize=9)
    ax.legend(fontsize=6, loc="upper right")
    return save_png(fig, path)


def locus(model, driver, length, edge):
    """(supplies, crossover temperatures): every crossover on the model at supplies LOCUS_V_STEP apart."""
    vs, ts = [], []
    grid = np.linspace(model.vdd[0], model.vdd[-1], int(round((model.vdd[-1] - model.vdd[0]) / LOCUS_V_STEP)) + 1)
    for v in grid:
        c = xo.find(model, driver, length, edge, v)
        for tx in ((c.temperature,) + c.others if c.kind != "none" else ()):
            vs.append(v)
            ts.append(tx)
    return np.array(vs), np.array(ts)


def crossover_locus(model, driver, path, names=None):
    """Crossover temperature against the supply, each length and edge of one driver; a length and edge
    with none in the range is named in the legend with its slope's sign."""
    fig, ax = plt.subplots(figsize=(6, 4))
    styles = {"rise": "-", "fall": "--"}
    for k, length in enumerate(model.lengths):
        for edge in model.edges:
            label = f"{_name(length, names)} ({length:g} um), {edge}"
            vx, tx = locus(model, driver, length, edge)
            if len(vx):
                ax.plot(vx, tx, styles.get(edge, ":"), color=f"C{k}", marker=".", ms=2, lw=1, label=label)
            else:
                sign = np.sign(np.mean(model.surface(driver, length, edge).d_dt(model.vdd[:, None], _t_axis())))
                ax.plot([], [], styles.get(edge, ":"), color=f"C{k}",
                        label=f"{label}: none, delay {'rises' if sign > 0 else 'falls'} with T")
    ax.set_xlim(model.vdd[0], model.vdd[-1])
    ax.set_ylim(T_MIN, T_MAX)
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("crossover temperature (C)")
    ax.set_title(f"{driver}: where dDelay/dT changes sign, section {model.section}", fontsize=9)
    ax.legend(fontsize=6)
    return save_png(fig, path)


def write_all(model, crossovers, folder, table=None, names=None):
    """Every plot of the model into `folder`; returns the paths written."""
    out = []
    for driver, length, edge in model.keys:
        stem = f"{driver}-{_name(length, names)}-{edge}"
        out.append(delay_vs_temperature(model, driver, length, edge, crossovers, folder / f"{stem}-delay-vs-t.png",
                                        table, names))
        out.append(delay_map(model, driver, length, edge, folder / f"{stem}-delay-map.png", names))
    for driver in model.drivers:
        out.append(crossover_locus(model, driver, folder / f"{driver}-crossover.png", names))
    return out
