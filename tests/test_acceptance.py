"""Every acceptance bound (partivolt.acceptance) against the specification's figures, written here on their
own, so that widening a bound, or adding one that neither table lists, fails CI (issue 6, item 4)."""
import pytest

from partivolt import acceptance

# The specification's figures, as the specification states them.
SPEC_FIGURES = {
    "TIMING_REL": 0.05,        # held-out delay and transition, WR-TP delay and slew: 5 % ...
    "TIMING_ABS_PS": 2.0,      # ... or 2 ps, the larger
    "GLITCH_VDD": 0.02,        # WR-TP glitch: 2 % of VDD
    "PATH_REL": 0.10,          # OpenSTA path vs transistor level: 10 %
    "KIT_MEDIAN_REL": 0.25,    # median against the kit's tables with plain netlists: 25 %
    "EXTRACTED_C_REL": 0.10,   # extracted C: 10 %
    "PIN_CAP_REL": 0.10,       # pin capacitance, second method: 10 %
    "SWEEP_MEASURE_REL": 0.005,  # (V, T) sweep deck against the direct deck at a grid point: 0.5 %
    "TWO_LEVEL_SWEEPS": 6,        # two-level WR-TP: at most 6 sweeps to 1 mV (issue 8)
    "TWO_LEVEL_SPEEDUP": {24: 1.0, 48: 10.0},   # full run / two-level: faster from 24 lines, 10 x at 48
    "FD_STEP_REL": 0.05,          # Foster network's step response vs the tabulated one: 5 % (issue 11)
    "FD_MESH_REL": 0.001,         # skin-effect ladder: mesh refined until R and L move < 0.1 % (issue 11)
}

# The project-set bounds: name -> (value, the specification's figure of its kind or None where the
# specification has none). Each is tighter than the specification's; none may be wider than twice its
# kind's figure.
PROJECT = {
    "FD_FIT_REL": (0.01, "FD_STEP_REL"),                  # Foster fit of R and L over the table
    "FD_STEP_REF_REL": (0.005, "FD_STEP_REL"),            # FFT step response vs the exact one (lsim)
    "FD_MUTUAL_REL": (0.02, "FD_STEP_REL"),               # mutual on the self poles (Lemma 2)
    "FD_READ_BACK_REL": (0.01, "FD_STEP_REL"),            # a Foster subcircuit in ngspice vs its table
    "FD_RDC_REL": (1e-3, "FD_MESH_REL"),                  # ladder R at DC vs the kit
    "FD_L_LF_REL": (1e-4, "FD_MESH_REL"),                 # ladder L at 1 kHz vs the bar formulas
    "FD_R_HF_REL": (0.1, None),                           # ladder R at 1 THz vs the skin-effect limit
    "FD_HF_MESH_REL": (0.01, None),                       # ladder mesh at 1 THz for that check
    "FD_NO_EFFECT_RISE": (0.10, None),                    # minimum met1: R below + 10 % in the band
    "FD_RC_RDC_REL": (1e-6, "FD_MESH_REL"),               # kit RC line R_dc vs the kit resistor
    "FD_RC_CLF_REL": (1e-4, "FD_MESH_REL"),               # kit RC line low-f C vs the kit's caps
    "FD_RC_UM_REL": (1e-3, "FD_MESH_REL"),                # kit RC line: lengths in um
    "RT_REL": (0.001, None),                              # R(T) against ngspice's kit resistor
    "L_REL": (0.01, None),                                # L against the filament formula at the GMD
    "SPEF_C_REL": (1e-3, "EXTRACTED_C_REL"),              # SPEF C against the wire model
    "SPEF_PLAYBACK_VDD": (1e-3, "GLITCH_VDD"),            # SPEF played back against the full run's bus
    "LOGIC_MARGIN_VDD": (0.10, None),                     # function and sense: a level near its rail
    "FIELD_CONVERGENCE_REL": (0.01, "EXTRACTED_C_REL"),   # field solve on mesh refinement, box growth
    "FIELD_STRIP_REL": (0.005, "EXTRACTED_C_REL"),        # field solve vs Hammerstad-Jensen
    "FIELD_THICK_LINE_REL": (0.07, "EXTRACTED_C_REL"),    # field solve vs Sakurai-Tamaru
    "FIELD_COAX_REL": (0.02, "EXTRACTED_C_REL"),          # field solve vs the coax formula
    "FIELD_LAYERED_REL": (1e-6, "EXTRACTED_C_REL"),       # field solve vs layered plates
    "FIELD_SYMMETRY_REL": (1e-9, "EXTRACTED_C_REL"),      # field solve: C = C^T, mirror lines
    "SIZING_CURRENT_REL": (0.01, None),                   # saturation current vs the kit cell's
    "LVT_TWIN_RATIO": ({"cell_rise": (0.30, 0.60), "rise_transition": (0.40, 0.85),   # lvt / its twin
                        "cell_fall": (0.45, 1.00), "fall_transition": (0.70, 1.30)}, None),
}

# Bounds that are not relative errors (a factor of 2 is not theirs to catch).
NOT_RELATIVE = {"TIMING_ABS_PS", "GLITCH_VDD", "SPEF_PLAYBACK_VDD", "LOGIC_MARGIN_VDD", "LVT_TWIN_RATIO", "TWO_LEVEL_SWEEPS", "TWO_LEVEL_SPEEDUP"}

# Medians of lvt / standard-Vt twin an entry type, measured over the five lvt cells' held-out
# points at tt_025C_1v80 (smallest, largest): each LVT_TWIN_RATIO range must hold them and leave
# out each of them x 2 and / 2 (a table twice or half its value).
LVT_MEASURED = {"cell_rise": (0.400, 0.478), "rise_transition": (0.486, 0.731),
                "cell_fall": (0.579, 0.856), "fall_transition": (0.824, 1.010)}


def _bounds():
    """{name: value} of every public constant of partivolt.acceptance."""
    return {n: v for n, v in vars(acceptance).items() if n.isupper() and not n.startswith("_")}


def test_the_tables_do_not_overlap():
    assert not set(SPEC_FIGURES) & set(PROJECT)


@pytest.mark.parametrize("name", sorted(SPEC_FIGURES))
def test_specification_bound_is_its_value(name):
    assert getattr(acceptance, name) == SPEC_FIGURES[name], \
        f"acceptance.{name} is not the specification's {SPEC_FIGURES[name]}"


@pytest.mark.parametrize("name", sorted(PROJECT))
def test_project_bound_is_listed_and_within_twice_its_kind(name):
    value, kind = PROJECT[name]
    assert getattr(acceptance, name) == value, f"acceptance.{name} moved from {value}"
    if kind is not None:
        assert value <= 2 * SPEC_FIGURES[kind], \
            f"{name} {value} is wider than twice the specification's {kind} {SPEC_FIGURES[kind]}"


def test_every_bound_is_in_one_of_the_tables():
    unlisted = set(_bounds()) - set(SPEC_FIGURES) - set(PROJECT)
    assert not unlisted, f"acceptance bounds in neither table: {sorted(unlisted)}"
    assert set(SPEC_FIGURES) | set(PROJECT) <= set(_bounds())


def test_each_relative_bound_catches_a_factor_of_two():
    for name, value in _bounds().items():
        if name not in NOT_RELATIVE:
            assert 0 < value < 0.5, f"{name} {value} would pass a model half the reference"


def test_a_widened_or_new_bound_fails(monkeypatch):
    """The checks above, on a module with a specification bound widened, a project bound widened (in the
    module alone, then in the table too, past twice its kind) and a constant added: each is caught."""
    monkeypatch.setattr(acceptance, "TIMING_REL", 0.0501)
    with pytest.raises(AssertionError, match="specification's 0.05"):
        test_specification_bound_is_its_value("TIMING_REL")
    monkeypatch.setattr(acceptance, "FIELD_THICK_LINE_REL", 0.2001)
    with pytest.raises(AssertionError, match="moved from 0.07"):
        test_project_bound_is_listed_and_within_twice_its_kind("FIELD_THICK_LINE_REL")
    monkeypatch.setitem(PROJECT, "FIELD_THICK_LINE_REL", (0.2001, "EXTRACTED_C_REL"))
    with pytest.raises(AssertionError, match="wider than twice"):
        test_project_bound_is_listed_and_within_twice_its_kind("FIELD_THICK_LINE_REL")
    monkeypatch.setitem(PROJECT, "FIELD_THICK_LINE_REL", (0.2, "EXTRACTED_C_REL"))
    monkeypatch.setattr(acceptance, "FIELD_THICK_LINE_REL", 0.2)
    test_project_bound_is_listed_and_within_twice_its_kind("FIELD_THICK_LINE_REL")   # twice: the limit
    monkeypatch.setattr(acceptance, "NEW_REL", 0.01, raising=False)
    with pytest.raises(AssertionError, match="NEW_REL"):
        test_every_bound_is_in_one_of_the_tables()


def test_lvt_twin_ranges_catch_a_factor_of_two():
    for entry, (lo, hi) in acceptance.LVT_TWIN_RATIO.items():
        smallest, largest = LVT_MEASURED[entry]
        assert lo <= smallest and largest <= hi, f"{entry}: measured medians outside ({lo}, {hi})"
        assert 2 * smallest > hi and largest / 2 < lo, f"{entry}: ({lo}, {hi}) passes a median x 2 or / 2"
