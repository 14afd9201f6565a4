"""Kit discovery and bad input: a missing kit answers `nokit: ...` and stops, no traceback."""
import subprocess
import sys

import pytest

from partivolt import spec as spec_mod
from partivolt.errors import NoKit, SpecError
from partivolt.kit import Kit


def test_unknown_kit_is_nokit():
    with pytest.raises(NoKit, match=r"^nokit: nokit"):
        Kit("nokit")


def test_cli_unknown_kit_answers_nokit_and_stops():
    p = subprocess.run([sys.executable, "-m", "partivolt.cli", "--kit", "nokit", "kit"],
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert p.stderr.startswith("nokit: nokit")
    assert "Traceback" not in p.stderr + p.stdout


def test_cli_missing_pdk_root_answers_nokit(monkeypatch):
    env = {k: v for k, v in __import__("os").environ.items() if k != "PDK_ROOT"}
    p = subprocess.run([sys.executable, "-m", "partivolt.cli", "kit"], capture_output=True, text=True, env=env)
    assert p.returncode != 0 and p.stderr.startswith("nokit:") and "Traceback" not in p.stderr


def test_bad_corner_names_the_known_ones(spec):
    with pytest.raises(SpecError, match="unknown corner 'ff_999C_9v99'.*tt_025C_1v80"):
        spec.corner("ff_999C_9v99")


def test_section_written_out_names_only_kit_files(kit, tmp_path):
    f = kit.write_section("tt", tmp_path / "m.spice")
    text = f.read_text()
    assert ".include" in text and str(kit.root) in text and ".lib" not in text.replace(".lib.spice", "")


def test_missing_section_is_nokit(kit):
    with pytest.raises(NoKit, match="no section 'zz'"):
        kit.section_lines("zz")


def test_missing_tool_is_named(monkeypatch):
    from partivolt.errors import MissingTool
    from partivolt.tools import executable
    assert executable("ngspice")
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(MissingTool, match=r"^missing tool: ngspice not on PATH") as e:
        executable("ngspice")
    assert e.value.exit_code == 7


def test_every_corner_is_in_the_kit(spec, kit):
    """Each named corner's section is in the combined library and its reference Liberty ships,
    with nom_voltage and nom_temperature equal to the corner's."""
    import re
    for c in spec.corners.values():
        assert kit.section_lines(c.section)
        head = kit.sc_hd_liberty(c.reference_liberty).open().read(20000)
        assert float(re.search(r"nom_voltage\s*:\s*([-\d.]+)", head).group(1)) == pytest.approx(c.vdd)
        assert float(re.search(r"nom_temperature\s*:\s*([-\d.]+)", head).group(1)) == pytest.approx(c.temperature)


def test_corner_by_kit_name_alias_or_all(spec):
    assert spec.corner("cold-low-supply") is spec.corner("ss_n40C_1v60")
    assert [c.name for c in spec.select("all")] == list(spec.corners)
    assert len({c.alias for c in spec.corners.values()}) == len(spec.corners) == 6


@pytest.mark.parametrize("argv", [["--corner", "hot-nominal", "kit"], ["kit", "--corner", "hot-nominal"],
                                  ["kit", "--corner", "tt_100C_1v80"]])
def test_cli_takes_corner_anywhere(argv):
    p = subprocess.run([sys.executable, "-m", "partivolt.cli", *argv], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert "corner tt_100C_1v80 (hot-nominal)" in p.stdout and "tt_025C" not in p.stdout


def test_cli_corner_all_and_unknown():
    p = subprocess.run([sys.executable, "-m", "partivolt.cli", "kit", "--corner", "all"],
                       capture_output=True, text=True)
    assert p.returncode == 0 and p.stdout.count("\ncorner ") == 6
    p = subprocess.run([sys.executable, "-m", "partivolt.cli", "kit", "--corner", "warm"],
                       capture_output=True, text=True)
    assert p.returncode == 2 and p.stderr.startswith("unknown corner 'warm'") and "Traceback" not in p.stderr


def test_spec_corner_field_missing_or_bad_is_refused(tmp_path):
    from partivolt.spec import DEFAULT_SPEC
    text = DEFAULT_SPEC.read_text()
    for old, new, why in (('rc_corner = "max"', 'rc_corner = "maximum"', "rc_corner = 'maximum'"),
                          ('alias = "hot-nominal"\n', '', "missing alias"),
                          ('vdd = 1.60', 'vdd = -1.60', "vdd = -1.6: must be above 0 V"),
                          ('alias = "hot-nominal"', 'alias = "nominal"', "used twice")):
        bad = tmp_path / "spec.toml"
        bad.write_text(text.replace(old, new, 1))
        with pytest.raises(SpecError, match=why):
            spec_mod.load(bad)
