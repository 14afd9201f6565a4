"""The words of the repository's text files (the specification's rule on words, issue 34): no file gives
the work done here to someone rather than to the command or test that did it, names the specification
by another word, or holds a path of this machine.

Every file git tracks (`git ls-files`) is read. A file with a NUL byte or that is not UTF-8 is binary
(the report's PNG plots) and holds no prose; every other one is scanned, the Liberty samples and the
patch files included. The phrases are written below in pieces, joined when the patterns are built,
so that this file's own source, which the scan reads too, does not hold them.
"""
import re
import subprocess

import pytest

from partivolt import REPO_DIR

SEP = r"[\s-]*"          # a phrase may be split by spaces, a line break or a hyphen
# (name, regex pieces): each is joined by SEP, word-bounded, matched case-insensitively
PHRASES = [
    (("by", "hand"), ("by", "hand")),
    (("hand", "checked"), ("hand", "check(?:ed|ing|s)?")),
    (("manual" + "ly",), ("manual" + "ly",)),
    (("a", "person"), ("a", "person")),
    (("by", "eye"), ("by", "eye")),
    (("the", "brief"), ("the", "brief")),
    (("brief" + "'s",), ("brief['\u2019]s",)),
    (("the", "lead"), ("the", "lead")),
]
# a path of this machine: one of these folders at the root, not inside a relative path (runs/tmp/x)
MACHINE_ROOTS = ("work", "tmp", "root", "home", "opt")
PATTERNS = [(" ".join(name), re.compile(r"\b" + SEP.join(pieces) + r"\b", re.I)) for name, pieces in PHRASES]
PATTERNS.append(("a machine path", re.compile(r"(?<![\w.~$/-])/(?:" + "|".join(MACHINE_ROOTS) + r")/")))


def hits(text):
    """[(line number, what, the line)] of every phrase or machine path in `text`."""
    out = []
    for what, pattern in PATTERNS:
        for m in pattern.finditer(text):
            line_no = text.count("\n", 0, m.start()) + 1
            out.append((line_no, what, text.splitlines()[line_no - 1].strip()))
    return sorted(out)


def tracked_files(repo):
    """Every file git tracks in `repo`; a failing git or an empty list is an error, never a pass."""
    p = subprocess.run(["git", "-C", str(repo), "ls-files", "-z"], capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"git ls-files failed in {repo}: {p.stderr.strip()}")
    files = [f for f in p.stdout.split("\0") if f]
    if not files:
        raise RuntimeError(f"git ls-files lists no file in {repo}")
    return files


def text_of(path):
    """The file's text, or None for a binary file (a NUL byte, or not UTF-8)."""
    data = path.read_bytes()            # a tracked file missing from the tree is an error
    if b"\0" in data:
        return None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError:
        return None


def scan(repo):
    """({file: hits}, [files scanned], [binary files])."""
    found, scanned, binary = {}, [], []
    for name in tracked_files(repo):
        text = text_of(repo / name)
        if text is None:
            binary.append(name)
            continue
        scanned.append(name)
        h = hits(text)
        if h:
            found[name] = h
    return found, scanned, binary


def test_no_tracked_file_says_a_person_did_the_work():
    found, scanned, binary = scan(REPO_DIR)
    # the scan read what it must: the docs, the code, the spec, the samples and this file
    for must in ("README.md", "spec.toml", "src/partivolt/spec.py", "tests/test_words.py"):
        assert must in scanned, f"{must} was not scanned"
    assert any(f.startswith("samples/") and f.endswith(".lib") for f in scanned), "no Liberty sample scanned"
    assert all(f.endswith(".png") for f in binary), f"binary files other than plots: {binary}"
    lines = [f"{f}:{n}: {what}: {line}" for f, h in found.items() for n, what, line in h]
    assert not lines, "words the specification does not allow:\n" + "\n".join(lines)


# --- the scanner's own cases: a planted text must fail, a clean one pass --------------------------------

def _planted():
    """One line a phrase, in other cases and with other separators, as a file might have them."""
    j = " ".join
    return [f"Tried {j(('BY', 'HAND'))} as root.", f"{'Hand-' + 'Checked'}: the widths.",
            f"values {'hand ' + 'checked'} once", f"a model {'Hand' + 'checking'} pass",
            f"{'Manual' + 'ly'} edited.", f"{j(('A', 'Person'))} ran it.", f"judged {j(('by', 'eye'))}",
            f"the limit is {j(('the', 'Brief'))}'s", f"the {'brief' + chr(39) + 's'} 5 %",
            f"sign-off as {j(('The', 'Lead'))} calls it",
            f"two lines: by\n{'hand'} here", "/".join(("", "work", "main", "spec.toml")),
            "at " + "/".join(("", "tmp", "rofs", "out")), "`" + "/".join(("", "root", "x")) + "`",
            "'" + "/".join(("", "home", "u", "x")) + "'", "(no folder " + "/".join(("", "opt", "pdk", "nokit")) + ")"]


@pytest.mark.parametrize("k", range(len(_planted())))
def test_each_planted_phrase_is_flagged(k):
    text = _planted()[k]
    check = hits("clean line\n" + text + "\nclean line")
    assert check and all(n in (2, 3) for n, _, _ in check), (text, check)


CLEAN = """handled by the test, a handover, secondhand; briefly, in brief a note; the OpenSTA manual;
personal, a """ + "persona" + """, the specification's 5 %; runs/tmp/x and out/work/y; $PDK_ROOT/sky130A/libs.ref;
<tmp>/spec.toml and <repo>/spec.toml; /proc/partivolt-out; /usr/bin/env bash; /dev/null;
tried once outside the tests; tests/test_runs.py::test_bad_input_is_refused_before_any_work;
the leading edge, they lead to, misleading
"""


def test_clean_text_passes():
    assert hits(CLEAN) == []


def test_scan_of_a_planted_repository(tmp_path):
    """The whole scan on a repository of its own: the planted file is flagged line by line, the clean
    and the binary ones are not, an untracked file is not read."""
    repo = tmp_path / "repo"
    repo.mkdir()
    (repo / "planted.md").write_text("\n".join(_planted()) + "\n")
    (repo / "clean.md").write_text(CLEAN)
    (repo / "plot.png").write_bytes(b"\x89PNG\0" + " ".join(("by", "hand")).encode())
    (repo / "untracked.md").write_text(_planted()[0])
    subprocess.run(["git", "init", "-q", str(repo)], check=True)
    subprocess.run(["git", "-C", str(repo), "add", "planted.md", "clean.md", "plot.png"], check=True)
    found, scanned, binary = scan(repo)
    assert sorted(scanned) == ["clean.md", "planted.md"] and binary == ["plot.png"]
    assert list(found) == ["planted.md"]
    starts, n = [], 1
    for text in _planted():                       # the line each planted item begins on
        starts.append(n)
        n += text.count("\n") + 1
    assert {n for n, _, _ in found["planted.md"]} == set(starts), found


def test_scan_without_its_input_fails(tmp_path):
    """No git repository, or one with no file: an error, never an empty pass."""
    with pytest.raises(RuntimeError, match="git ls-files failed"):
        scan(tmp_path)
    subprocess.run(["git", "init", "-q", str(tmp_path / "empty")], check=True)
    with pytest.raises(RuntimeError, match="lists no file"):
        scan(tmp_path / "empty")


def test_the_report_writer_cuts_machine_paths():
    """reports/corners.md and cells.md are written from measured texts that name folders of this machine:
    report._cell cuts the repo's, pytest's, the runs' and the kit's ($PDK_ROOT) to what the scan allows."""
    import os
    import tempfile
    from partivolt import report
    tmp, pdk = tempfile.gettempdir(), os.environ["PDK_ROOT"]
    cases = ((f"{tmp}/pytest-of-u/pytest-30/test_x0/cut.spef: 1 driver", "<test folder>/cut.spef: 1 driver"),
             (f"{tmp}/ci/runs/20261217-tests-1/out", "runs/20261217-tests-1/out"),
             (f"{REPO_DIR}/spec.toml", "spec.toml"),
             (f"(no folder {pdk}/nokit)", "(no folder $PDK_ROOT/nokit)"))
    for measured, shown in cases:
        assert report._cell(measured) == shown and hits(shown) == [], (measured, report._cell(measured))
