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


def test_missing_tool_is_nokit(monkeypatch):
    from partivolt.tools import executable
    assert executable("ngspice")
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(NoKit, match=r"^nokit: ngspice \(not on PATH\)"):
        executable("ngspice")
