"""The unmet list: every row names a figure, and a row no test checks is found."""
from partivolt import unmet


def test_every_row_has_its_fields():
    rows = unmet.load()
    assert rows, "the unmet list is read"
    for fid, r in rows.items():
        assert r["measured"] and r["bound"] and r["why"], fid


def test_a_row_no_test_checked_is_found():
    ids = list(unmet.load())
    assert unmet.unchecked(ids) == []
    assert unmet.unchecked(ids[1:]) == [ids[0]]


def test_render_lists_every_row():
    text = unmet.render()
    assert all(fid in text for fid in unmet.load())
