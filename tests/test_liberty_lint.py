"""The Liberty lint: the committed sample is clean, and each rule catches a fault planted in it.

OpenSTA accepts most of these faults without a word (see TOOLS.md), so the lint is the gate.
"""
import pytest

from partivolt import REPO_DIR
from partivolt.views.liberty_lint import lint

SAMPLE = REPO_DIR / "samples" / "partivolt_tt_025C_1v80.lib"
FIRST_ROW = '"0.01638754, 0.02541605,'   # INV_X1 cell_rise, first two values


@pytest.fixture(scope="module")
def text():
    return SAMPLE.read_text()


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
    ("negative", FIRST_ROW, '"-0.01638754, 0.02541605,', "negative value"),
    ("non-finite", FIRST_ROW, '"nan, 0.02541605,', "non-finite value"),
    ("infinite", FIRST_ROW, '"inf, 0.02541605,', "non-finite value"),
    ("shape", FIRST_ROW, '"0.02541605,', "indices want 6 x 6"),
    ("index order", 'index_1 ("0.01, 0.04, 0.1,', 'index_1 ("0.01, 0.1, 0.04,', "not strictly increasing"),
    ("index repeat", 'index_1 ("0.01, 0.04, 0.1,', 'index_1 ("0.04, 0.04, 0.1,', "not strictly increasing"),
    ("duplicate cell", "  cell (NAND2_X1)", "  cell (INV_X1)", "duplicate cell"),
    ("direction", "      direction : output;\n", "", "no direction"),
    ("function", 'function : "!A";', 'function : "!Z";', "function names 'Z'"),
    ("function on output", 'function : "!(A&B)";', 'function : "!(A&Y)";', "function names 'Y'"),
    ("related_pin", 'related_pin : "A";', 'related_pin : "Q";', "related_pin 'Q'"),
    ("no related_pin", '        related_pin : "A";\n', "", "no related_pin"),
    ("threshold", "  slew_upper_threshold_pct_fall : 80;\n", "", "no slew_upper_threshold_pct_fall"),
    ("template", "cell_rise (delay_6x6)", "cell_rise (delay_7x7)", "template 'delay_7x7' is not defined"),
    ("syntax", "  cell (BUF_X1) {", "  cell (BUF_X1) {{", "does not parse"),
])
def test_each_rule_catches_its_planted_fault(tmp_path, text, rule, old, new, found):
    problems = _planted(tmp_path, text, old, new)
    assert any(found in p for p in problems), (rule, problems)


@pytest.mark.parametrize("value, ok", [("0", True), ("1e-9", True), ("-1e-9", False)])
def test_negative_limit_both_sides(tmp_path, text, value, ok):
    """Zero passes, the least negative value fails."""
    problems = _planted(tmp_path, text, FIRST_ROW, f'"{value}, 0.02541605,')
    assert (problems == []) == ok, problems


@pytest.mark.parametrize("second, ok", [("0.010001", True), ("0.01", False)])
def test_increasing_limit_both_sides(tmp_path, text, second, ok):
    """An index just above its predecessor passes, an equal one fails."""
    problems = _planted(tmp_path, text, 'index_1 ("0.01, 0.04, 0.1, 0.25, 0.6, 1.5");',
                        f'index_1 ("0.01, {second}, 0.1, 0.25, 0.6, 1.5");')
    assert (problems == []) == ok, problems
