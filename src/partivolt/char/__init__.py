"""Own cells, their NLDM characterisation in ngspice and the Liberty build.

    characterise(kit, spec, corner, workdir=None, cells=None) -> LibraryModel
    build_library(kit, spec, corner, workdir=None) -> Path of the linted Liberty
"""
from .library import build_library, library_path  # noqa: F401
from .nldm import characterise  # noqa: F401
