"""The Liberty lint: the committed sample is clean, and each rule catches a fault planted in it.

OpenSTA accepts most of these faults without a word (see TOOLS.md), so the lint is the gate.
"""
import re

import pytest

from partivolt import REPO_DIR
from partivolt.unmet import check_past_limit, record
from partivolt.views.liberty_lint import lint

SAMPLE = REPO_DIR / "samples" / "partivolt_tt_025C_1v80.lib"
TEXT = SAMPLE.read_text()
# Strings to plant faults in, taken from the sample so that a new grid or new numbers keep the tests:
# the first value of the first transition table (a cell delay may be negative, a transition not)
FIRST_VALUES = re.search(r'rise_transition \(\w+\) \{\s*index_1 \([^;]*;\s*index_2 \([^;]*;\s*'
                         r'values \("([^,]+), ', TEXT)
FIRST_ROW = FIRST_VALUES.group(0)[FIRST_VALUES.group(0).index("values"):]   # 'values ("0.0163, '
FIRST_VALUE = FIRST_VALUES.group(1)
FIRST_DELAY = re.search(r'cell_rise \(\w+\) \{\s*index_1 \([^;]*;\s*index_2 \([^;]*;\s*values \("([^,]+), ', TEXT)
INDEX_1 = re.search(r'index_1 \("([^"]+)"\);', TEXT)              # first index_1 (a template's)
SLEWS = INDEX_1.group(1).split(", ")
TEMPLATE = re.search(r"cell_rise \((\w+)\)", TEXT).group(1)


def _values(first):
    return FIRST_ROW.replace(f'"{FIRST_VALUE}, ', f'"{first}, ')


def _index_1(values):
    return 'index_1 ("' + ", ".join(values) + '");'


@pytest.fixture(scope="module")
def text():
    return TEXT


def _planted(tmp_path, text, old, new):
    assert old in text, f"the sample no longer has {old!r}: update the test"
    path = tmp_path / "planted.lib"
    path.write_text(text.replace(old, new, 1))
    return lint(path)


def test_sample_lints_clean():
    assert lint(SAMPLE) == []


@pytest.mark.parametrize("rule, old, new, found", [
    ("semicolon", "area : 3.7536;", "area : 3.7536", "does not end with ';'"),
    ("attribute", "area : 3.7536;", "area : 3.7536;\n    aera : 3.7536;", "unknown attribute 'aera'"),
    ("group", "    pin (A) {", "    bundle (AB) {\n    }\n    pin (A) {", "unknown group 'bundle'"),
    ("negative", FIRST_ROW, _values(f"-{FIRST_VALUE}"), "negative value"),
    ("non-finite", FIRST_ROW, _values("nan"), "non-finite value"),
    ("infinite", FIRST_ROW, _values("inf"), "non-finite value"),
    ("shape", FIRST_ROW, 'values ("', "indices want"),
    ("index order", INDEX_1.group(0), _index_1([SLEWS[0], SLEWS[2], SLEWS[1]] + SLEWS[3:]), "not strictly increasing"),
    ("index repeat", INDEX_1.group(0), _index_1([SLEWS[0], SLEWS[0]] + SLEWS[2:]), "not strictly increasing"),
    ("duplicate cell", "  cell (NAND2_X1)", "  cell (INV_X1)", "duplicate cell"),
    ("direction", "      direction : output;\n", "", "no direction"),
    ("function", 'function : "!A";', 'function : "!Z";', "function names 'Z'"),
    ("function on output", 'function : "!(A&B)";', 'function : "!(A&Y)";', "function names 'Y'"),
    ("related_pin", 'related_pin : "A";', 'related_pin : "Q";', "related_pin 'Q'"),
    ("no related_pin", '        related_pin : "A";\n', "", "no related_pin"),
    ("threshold", "  slew_upper_threshold_pct_fall : 80;\n", "", "no slew_upper_threshold_pct_fall"),
    ("template", f"cell_rise ({TEMPLATE})", "cell_rise (delay_99x99)", "template 'delay_99x99' is not defined"),
    ("syntax", "  cell (BUF_X1) {", "  cell (BUF_X1) {{", "does not parse"),
])
def test_each_rule_catches_its_planted_fault(tmp_path, text, rule, old, new, found):
    problems = _planted(tmp_path, text, old, new)
    hits = [p for p in problems if found in p]
    check_past_limit(f"lint.{rule.replace(' ', '_')}", bool(hits), hits[0] if hits else f"not found in {problems}",
                     "lint clean")


def test_negative_cell_delay_is_not_refused(tmp_path, text):
    """A measured negative cell delay is physical (TOOLS.md): the lint takes it as it is."""
    row = FIRST_DELAY.group(0)[FIRST_DELAY.group(0).index("values"):]
    planted = row.replace(f'"{FIRST_DELAY.group(1)}, ', '"-0.05, ')
    assert _planted(tmp_path, text, row, planted) == []


@pytest.mark.parametrize("value, ok", [("0", True), ("1e-9", True), ("-1e-9", False)])
def test_negative_limit_both_sides(tmp_path, text, value, ok):
    """A transition: zero passes, the least negative value fails."""
    problems = _planted(tmp_path, text, FIRST_ROW, _values(value))
    if ok:
        assert problems == [], problems
        record(f"lint.negative_limit.{value}", True, f"first value {value}: clean", "value >= 0", kind="inside")
    else:
        check_past_limit("lint.negative_limit", problems != [], f"first value {value}: {problems}", "value >= 0")


@pytest.mark.parametrize("step, ok", [(1e-6, True), (0.0, False)])
def test_increasing_limit_both_sides(tmp_path, text, step, ok):
    """An index just above its predecessor passes, an equal one fails."""
    second = f"{float(SLEWS[0]) * (1 + step):.9g}"
    problems = _planted(tmp_path, text, INDEX_1.group(0), _index_1([SLEWS[0], second] + SLEWS[2:]))
    value, bound = f"index_1 {SLEWS[0]}, {second}", "strictly increasing"
    if ok:
        assert problems == [], problems
        record("lint.increasing_limit", True, f"{value}: clean", bound, kind="inside")
    else:
        check_past_limit("lint.increasing_limit", problems != [], f"{value}: {problems}", bound)
