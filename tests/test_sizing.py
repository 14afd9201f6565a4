"""The sizing rule: every standard-Vt cell's pull-up and pull-down saturation currents at the
default corner equal those of the kit cell of the same drive, from fresh DC runs of both (one ngspice
process: decks/sizing_dc.sp solves every factor); cells.toml's widths must be the rule's, rounded to
0.01 um a finger, and each lvt cell's those of its standard-Vt cell. The comparator's cases just past
its limit, one item off among right ones, garbled or missing input, and the junction rescaling."""
import dataclasses
import shutil

import pytest

from partivolt.char import cells, sizing
from partivolt.char.cells import Device
from partivolt.errors import NoKit, PartivoltError, SimulationError
from partivolt.unmet import check_figure, check_past_limit

NETWORK_OF = {t: n for n, t in sizing.TYPE_OF.items()}
TYPES = ("pfet", "nfet")
STANDARD = [c.name for c in sizing.standard_cells()]


@pytest.fixture(scope="module")
def solved(kit, nominal, tmp_path_factory):
    """(run folder, {(cell, network): Network}) of one fresh solve at the default corner."""
    folder = tmp_path_factory.mktemp("sizing")
    return folder, sizing.solve(kit, nominal, folder)


@pytest.fixture(scope="module")
def rule(solved):
    return sizing.rule_widths(solved[1])


def _of_type(devices, t):
    return [d for d in devices if sizing.device_type(d) == t]


def _widths(devices):
    return ", ".join(f"{d.name} {d.w:g}" for d in devices)


@pytest.mark.parametrize("dtype", TYPES)
@pytest.mark.parametrize("name", list(cells.CELLS))
def test_table_widths_are_the_rules(name, dtype, solved, rule):
    c = cells.cell(name)
    svt = sizing.svt_name(name)
    v = solved[1][(svt, NETWORK_OF[dtype])]
    assert abs(v.after / v.kit - 1) <= sizing.TOLERANCE, v
    devices = _of_type(c.devices, dtype)
    problems = sizing.width_mismatches(devices, rule[name])
    measured = (f"cells.toml {_widths(devices)} um; rule "
                + ", ".join(f"{d.name} {rule[name][d.name]:g}" for d in devices)
                + f" um (factor {v.factor:.6g} at {svt}'s widths: kit {v.kit * 1e6:.2f} uA, ours "
                  f"{v.before * 1e6:.2f} uA)" + (f"; {'; '.join(problems)}" if problems else ""))
    bound = ("= the rule's, each finger rounded to 0.01 um" if c.kit_cell
             else f"= the widths of {svt}, the rule's")
    check_figure(f"sizing.{name}.{dtype}", not problems, measured, bound)


def test_the_nmos_keep_the_kits_widths(solved):
    """nfet_01v8 is the kit cells' own NMOS: their factor is 1 (the currents agree as they stand)."""
    for name in STANDARD:
        v = solved[1][(name, "down")]
        assert v.factor == 1.0 and abs(v.before / v.kit - 1) <= sizing.TOLERANCE, v


@pytest.mark.parametrize("delta", [0.01, -0.01], ids=["above", "below"])
@pytest.mark.parametrize("dtype", TYPES)
@pytest.mark.parametrize("name", STANDARD)
def test_a_width_one_step_off_fails(name, dtype, delta, rule):
    """A cells.toml width 0.01 um above or below the rule's fails the comparator the real test uses."""
    devices = [dataclasses.replace(d, w=round(d.w + delta, 6)) for d in _of_type(cells.cell(name).devices, dtype)]
    problems = sizing.width_mismatches(devices, rule[name])
    check_past_limit(f"limit.sizing.{name}.{dtype}.{'above' if delta > 0 else 'below'}",
                     len(problems) == len(devices), "; ".join(problems) or "no mismatch",
                     "= the rule's, each finger rounded to 0.01 um")


def test_one_cell_off_among_right_ones(rule):
    """INV_X1's pfet 0.01 um wide, every other cell and type right: only that item fails."""
    failed = set()
    for name, c in cells.CELLS.items():
        devices = [dataclasses.replace(d, w=round(d.w + 0.01, 6)) if (name, d.name) == ("INV_X1", "MP") else d
                   for d in c.devices]
        for t in TYPES:
            if sizing.width_mismatches(_of_type(devices, t), rule[name]):
                failed.add((name, t))
    assert failed == {("INV_X1", "pfet")}


def _copy_netlists(dest):
    dest.mkdir()
    for c in cells.CELLS.values():
        shutil.copy(c.file, dest / c.file.name)


def test_apply_writes_what_is_committed(rule, tmp_path):
    """The rule's widths written into copies of cells.toml and the netlists change nothing: the
    committed files are what apply() writes, and every netlist passes check_netlist."""
    shutil.copy(cells.CELLS_FILE, tmp_path / "cells.toml")
    _copy_netlists(tmp_path / "cases")
    table = sizing.apply(rule, tmp_path / "cells.toml", tmp_path / "cases")
    assert (tmp_path / "cells.toml").read_text() == cells.CELLS_FILE.read_text()
    for name in table:
        assert (tmp_path / "cases" / f"{name}.sp").read_text() == cells.cell(name).file.read_text(), name


def test_apply_refuses_a_netlist_missing_a_device(rule, tmp_path):
    shutil.copy(cells.CELLS_FILE, tmp_path / "cells.toml")
    _copy_netlists(tmp_path / "cases")
    f = tmp_path / "cases" / "NOR2_X1.sp"
    f.write_text("".join(l for l in f.read_text().splitlines(keepends=True) if not l.startswith("XMPB ")))
    with pytest.raises(PartivoltError, match=r"NOR2_X1.sp: devices MPB of the table are not in the netlist"):
        sizing.apply(rule, tmp_path / "cells.toml", tmp_path / "cases")


# --- garbled or missing input -------------------------------------------------------------------

def _solve_deck(kit, nominal, folder):
    cells_ = {c.name: c.devices for c in sizing.standard_cells()}
    return sizing.write_deck(kit, nominal, folder, cells_)


def test_a_log_missing_a_measure_fails(kit, nominal, solved, tmp_path):
    deck, probes, items, params = _solve_deck(kit, nominal, tmp_path)
    log = (solved[0] / "sizing_dc.log").read_text()
    assert sizing.read_log(log, deck, probes, items, params)[0].keys() == solved[1].keys()
    cut = "".join(l for l in log.splitlines(keepends=True) if not l.startswith("end_our_nor2_x1_b_up "))
    with pytest.raises(SimulationError, match="end_our_nor2_x1_b_up found 0 times"):
        sizing.read_log(cut, deck, probes, items, params)
    garbled = log.replace("factor_sp_buf_x1 = ", "factor_sp_buf_x1 = nan ")
    with pytest.raises(SimulationError, match="factor_sp_buf_x1 found 0 times"):
        sizing.read_log(garbled, deck, probes, items, params)
    unsolved = log.replace("converged = 1.000000000000e+00", "converged = 0.000000000000e+00")
    assert unsolved != log
    with pytest.raises(SimulationError, match="did not converge in 12 secant steps"):
        sizing.read_log(unsolved, deck, probes, items, params)


class _KitWithout:
    """The kit with a plain-netlist file that lacks one cell's subcircuit."""

    def __init__(self, kit, path):
        self._kit, self._path = kit, path

    def write_section(self, *a):
        return self._kit.write_section(*a)

    def sc_hd_spice(self):
        return self._path


def test_a_kit_netlist_without_the_cell_fails(kit, nominal, tmp_path):
    text = kit.sc_hd_spice().read_text()
    ports, cut = sizing.kit_subckt(text, "sky130_fd_sc_hd__nor2_1", "kit")
    assert ports == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")
    f = tmp_path / "no_nor2.spice"
    f.write_text(text.replace(cut, ""))
    with pytest.raises(NoKit, match=r"no_nor2.spice \(the kit cell of NOR2_X1\): no .subckt sky130_fd_sc_hd__nor2_1"):
        _solve_deck(_KitWithout(kit, f), nominal, tmp_path / "deck")
    assert not (tmp_path / "deck").exists()


# --- junctions ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(cells.CELLS))
def test_junctions_rescale_to_themselves(name):
    """At its own width every device's ad/as/pd/ps come back exactly, and its regions are those of a
    strip: lengths on the 0.005 um grid, each terminal counting whole or half finger widths."""
    for d in cells.cell(name).devices:
        r = sizing.resize(d, d.w)
        assert (r.w, r.ad, r.as_, r.pd, r.ps) == (d.w, d.ad, d.as_, d.pd, d.ps), d
        for area, perimeter in ((d.ad, d.pd), (d.as_, d.ps)):
            sum_len, n_eff = sizing.junction_terms(area, perimeter, d.w / d.nf)
            assert abs(sum_len * 200 - round(sum_len * 200)) < 1e-6 and abs(n_eff * 2 - round(n_eff * 2)) < 1e-6


def test_junctions_of_resized_devices():
    """The expected values are worked out here from the strip geometry, not by sizing's code: NAND2's
    MNA (end region 0.28 at the drain, half of the uncontacted 0.21 at the source) from 0.65 to 0.50 um;
    INV_X4's PMOS as it was (4 x 1.00, drains 2 x 0.27, sources 0.28 + 0.27 + 0.28) at 4 x 0.71 um.
    Each expression is rounded to the 6 decimals a resized device keeps (sizing.DIGITS)."""
    mna = Device("MNA", "nfet_01v8", "Y", "A", "NMID", "VNB", 0.65, 0.15, 1, 0.182, 0.06825, 1.86, 0.86)
    r = sizing.resize(mna, 0.5)
    w = 0.5
    expected = (w * 0.28, w * 0.21 / 2, 2 * (w + 0.28), w + 0.21)
    assert (r.ad, r.as_, r.pd, r.ps) == tuple(round(x, 6) for x in expected) == (0.14, 0.0525, 1.56, 0.71)
    mp = Device("MP", "pfet_01v8", "Y", "A", "VPWR", "VPB", 4.0, 0.15, 4, 0.54, 0.83, 5.08, 7.66)
    r = sizing.resize(mp, 2.84)
    f = 2.84 / 4                                       # the finger width: 0.71 um
    expected = (f * 0.54, f * 0.83, 2 * (2 * f + 0.54), 2 * (3 * f + 0.83))
    assert (r.w, r.nf) == (2.84, 4)
    assert (r.ad, r.as_, r.pd, r.ps) == tuple(round(x, 6) for x in expected) == (0.3834, 0.5893, 3.92, 5.92)


# --- the second measure: our committed netlists against the kit's, apart from the rule's deck ---------

@pytest.fixture(scope="module")
def measured(kit, nominal, tmp_path_factory):
    """{cell: satcurrent.currents} of every standard-Vt cell (decks/val_sat_current.sp)."""
    from partivolt.validate import satcurrent
    folder = tmp_path_factory.mktemp("satcurrent")
    return {name: satcurrent.currents(kit, nominal, name, folder / name) for name in STANDARD}


def _current_ok(ours, kit):
    from partivolt.acceptance import SIZING_CURRENT_REL
    return abs(ours / kit - 1) <= SIZING_CURRENT_REL


@pytest.mark.parametrize("network", sizing.NETWORKS)
@pytest.mark.parametrize("name", STANDARD)
def test_saturation_current_is_the_kit_cells(name, network, measured):
    """Each standard-Vt cell's saturation current of each network within 1 % of its kit cell's, by a
    deck of its own on the netlist the characteriser reads."""
    from partivolt.acceptance import SIZING_CURRENT_REL
    got = measured[name]
    ours, kit = got["ours"][network], got["kit"][network]
    check_figure(f"sizing.current.{name}.{network}", _current_ok(ours, kit),
                 f"{ours * 1e6:.2f} uA against {cells.cell(name).kit_cell}'s {kit * 1e6:.2f} uA "
                 f"({100 * (ours / kit - 1):+.2f} %)", f"{100 * SIZING_CURRENT_REL:g} %")


@pytest.mark.parametrize("side", [1, -1])
def test_saturation_current_just_past_the_bound(side, measured):
    """At a measured kit current: 0.99 % off passes, 1.01 % off fails, too strong and too weak."""
    from partivolt.acceptance import SIZING_CURRENT_REL
    kit = measured["INV_X1"]["kit"]["up"]
    assert _current_ok(kit * (1 + side * (SIZING_CURRENT_REL - 1e-4)), kit)
    check_past_limit(f"sizing.current.limit.{'strong' if side > 0 else 'weak'}",
                     not _current_ok(kit * (1 + side * (SIZING_CURRENT_REL + 1e-4)), kit),
                     f"{side * 1.01:+.2f} % of {kit * 1e6:.2f} uA", "1 %")


def test_one_cell_off_fails_alone(kit, nominal, measured, tmp_path):
    """NAND2_X1's netlist with both PMOS two 0.01 um steps wider (0.73 um: +2.4 %), and with the kit's
    1.00 um (the old sizing): its pull-up fails the bound, its pull-down and every other cell pass. (One
    step, 0.72 um, lands at +0.98 %: the rounding left it 0.43 % low, and the bound must hold the
    rounding's own +0.94 %.)"""
    from partivolt.validate import satcurrent
    c = cells.cell("NAND2_X1")
    for w, tag in ((0.73, "two_steps"), (1.0, "kit_widths")):
        text = c.file.read_text().replace("pfet_01v8 w=0.71", f"pfet_01v8 w={w:g}")
        assert text.count(f"w={w:g}") == 2
        f = tmp_path / f"{tag}.sp"
        f.write_text(text)
        got = satcurrent.currents(kit, nominal, "NAND2_X1", tmp_path / tag, netlist=f)
        check_past_limit(f"sizing.current.fault.NAND2_X1.pmos_{tag}",
                         not _current_ok(got["ours"]["up"], got["kit"]["up"])
                         and _current_ok(got["ours"]["down"], got["kit"]["down"]),
                         f"pull-up {100 * (got['ours']['up'] / got['kit']['up'] - 1):+.2f} %", "1 %")
    others = [n for n in STANDARD if n != "NAND2_X1"]
    assert all(_current_ok(measured[n]["ours"][k], measured[n]["kit"][k]) for n in others for k in sizing.NETWORKS)


def test_second_measure_of_a_tied_off_pull_up_fails_the_figure(kit, nominal, tmp_path):
    """INV_X1 with its PMOS gate tied to VPWR: its pull-up carries leakage only, far outside the bound."""
    from partivolt.validate import satcurrent
    f = tmp_path / "INV_X1.sp"
    f.write_text(cells.cell("INV_X1").file.read_text().replace("XMP Y A VPWR", "XMP Y VPWR VPWR"))
    got = satcurrent.currents(kit, nominal, "INV_X1", tmp_path / "run", netlist=f)
    check_past_limit("sizing.current.fault.INV_X1.pmos_tied_off", not _current_ok(got["ours"]["up"], got["kit"]["up"]),
                     f"pull-up {got['ours']['up']:.3g} A against {got['kit']['up']:.3g} A", "1 %")


def test_second_measure_refuses_a_netlist_without_the_cell(kit, nominal, tmp_path):
    """A netlist file without the cell's subcircuit: ngspice fails, and the error names the deck."""
    from partivolt.validate import satcurrent
    f = tmp_path / "INV_X1.sp"
    f.write_text("* no subcircuit here\n")
    with pytest.raises(SimulationError, match=r"sat_INV_X1_A\.sp"):
        satcurrent.currents(kit, nominal, "INV_X1", tmp_path / "run", netlist=f)
