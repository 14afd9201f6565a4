"""The benchmark's N-line minimum-pitch bus (partivolt.wrtp.synthetic): at the case's own N it gives
the case back, at 12 lines it agrees with the 12-line bus extracted through the whole chain on every
value that chain and the replication share, and a case it cannot replicate is refused."""
import dataclasses

import numpy as np
import pytest

from partivolt.wire import case
from partivolt.wrtp.synthetic import min_pitch_bus

from conftest import only_nominal


@pytest.fixture(scope="module")
def four(nominal):
    return case.read(case.case_paths(nominal)[0])[0]


@only_nominal
def test_gives_the_case_back_at_its_own_size(kit, corner, four):
    m = min_pitch_bus(kit, corner, four, four.lines)
    for name in ("r", "l", "c"):
        a, b = getattr(m, name), getattr(four, name)
        nz = np.abs(b) > 0
        assert np.max(np.abs(a[nz] / b[nz] - 1)) < 1e-5, name
        assert np.all((np.abs(a) > 0) == nz), name


@only_nominal
def test_twelve_lines_against_the_extracted_twelve_line_case(kit, spec, corner, four):
    """R, L and the coupling of the replicated 12-line bus against the committed 12-line case (drawn,
    extracted and modelled through the chain): equal within the case file's 6 digits. Ground C is
    OpenRCX's in both (nearest-neighbour rules), so it agrees too."""
    twelve = case.read(case.case_paths(corner, spec.with_bus("bus12").bus)[0])[0]
    m = min_pitch_bus(kit, corner, four, twelve.lines)
    for name in ("r", "l", "c"):
        a, b = getattr(m, name), getattr(twelve, name)
        nz = np.abs(b) > 0
        assert np.max(np.abs(a[nz] / b[nz] - 1)) < 1e-4, name


@only_nominal
def test_refuses_a_case_it_cannot_replicate(kit, corner, four):
    c = four.c.copy()
    c[0, 2] = c[2, 0] = -0.01 * c[0, 0]          # a coupling between lines two apart
    bad = dataclasses.replace(four, c=c)
    with pytest.raises(ValueError, match="further apart than neighbours"):
        min_pitch_bus(kit, corner, bad, 8)
    with pytest.raises(ValueError, match="at least 3 lines"):
        min_pitch_bus(kit, corner, four, 1)
