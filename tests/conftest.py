"""Shared session fixtures: the spec, the kit and the default corner; one run folder a session."""
import pytest

from partivolt import spec as spec_mod
from partivolt.kit import Kit


@pytest.fixture(scope="session")
def spec():
    return spec_mod.load()


@pytest.fixture(scope="session")
def kit(spec):
    return Kit(spec.kit)


@pytest.fixture(scope="session")
def corner(spec):
    return spec.corner()


@pytest.fixture(scope="session")
def header(kit, corner):
    return kit.liberty_header(corner.reference_liberty)


def pytest_sessionstart(session):
    """A fresh figures record a test session (read by `partivolt report`)."""
    from partivolt.unmet import figures_file
    f = figures_file()
    if f.exists():
        f.unlink()


@pytest.fixture(scope="session")
def liberty(kit, spec, corner, tmp_path_factory):
    """The corner's Liberty, built (characterised, written, linted) once a session."""
    from partivolt.char import build_library
    return build_library(kit, spec, corner, workdir=tmp_path_factory.mktemp("char"))
