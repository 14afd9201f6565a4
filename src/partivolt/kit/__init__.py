"""The process kit on this machine: where its files are, its corner sections, its Liberty header.

Everything is looked up at run time under $PDK_ROOT/<kit>; a missing piece raises
NoKit naming what is missing, never a traceback.
"""
import os
import re
from functools import cached_property
from pathlib import Path

from ..errors import NoKit


class Kit:
    def __init__(self, name="sky130A", pdk_root=None):
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise NoKit(f"{name} (PDK_ROOT is not set)")
        self.name = name
        self.root = Path(root) / name
        if not self.root.is_dir():
            raise NoKit(f"{name} (no folder {self.root})")

    def path(self, rel):
        """A file of the kit, which must exist."""
        p = self.root / rel
        if not p.exists():
            raise NoKit(f"{self.name}: missing {p}")
        return p

    # --- files the flow uses -------------------------------------------------
    @property
    def combined_lib(self):
        return self.path("libs.tech/combined/sky130.lib.spice")

    @property
    def magicrc(self):
        return self.path(f"libs.tech/magic/{self.name}.magicrc")

    @property
    def magic_tech(self):
        return self.path(f"libs.tech/magic/{self.name}.tech")

    @property
    def klayout_drc(self):
        return self.path(f"libs.tech/klayout/drc/{self.name}_mr.drc")

    @property
    def netgen_setup(self):
        return self.path(f"libs.tech/netgen/{self.name}_setup.tcl")

    def openrcx_rules(self, rc_corner, flavour="calibre"):
        return self.path(f"libs.tech/openlane/rules.openrcx.{self.name}.{rc_corner}.{flavour}")

    def sc_hd_liberty(self, filename):
        return self.path(f"libs.ref/sky130_fd_sc_hd/lib/{filename}")

    def sc_hd_spice(self):
        return self.path("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

    # --- corner sections -----------------------------------------------------
    def sections(self):
        """The names of the combined library's `.lib` sections, in file order (tt, ss, ff, ...)."""
        names = re.findall(r"^\s*\.lib\s+(\S+)\s*$", self.combined_lib.read_text(), re.I | re.M)
        return list(dict.fromkeys(names))

    def section_lines(self, section):
        """The lines of one `.lib <section>` of the combined library, includes made absolute."""
        text = self.combined_lib.read_text().splitlines()
        base = self.combined_lib.parent
        out, inside = [], False
        for line in text:
            s = line.strip()
            if re.fullmatch(rf"\.lib\s+{re.escape(section)}", s, re.I):
                inside = True
                continue
            if inside and re.match(rf"\.endl\b", s, re.I):
                return out
            if not inside:
                continue
            m = re.match(r"\.include\s+\"?([^\"\s]+)\"?", s, re.I)
            if m:
                out.append(f'.include "{self.path((base / m.group(1)).relative_to(self.root))}"')
            elif s:
                out.append(s)
        raise NoKit(f"{self.name}: no section '{section}' in {self.combined_lib}")

    def write_section(self, section, dest):
        """Write one process section out as plain .param/.include lines.

        `.lib file section` makes ngspice parse every section's includes (about 4 s
        a process); the same section written out loads in about 0.2 s, same results.
        """
        dest = Path(dest)
        dest.write_text(f"* {self.name} section {section}, written out from {self.combined_lib}\n"
                        + "\n".join(self.section_lines(section)) + "\n")
        return dest

    # --- the reference Liberty's header ----------------------------------------
    def liberty_header(self, filename):
        """Header attributes of a shipped Liberty (no cell is read): thresholds, derate, units."""
        from liberty.parser import parse_liberty
        path = self.sc_hd_liberty(filename)
        head = []
        with open(path) as f:
            for line in f:
                if re.match(r"\s*cell\s*\(", line):
                    break
                head.append(line)
        lib = parse_liberty("".join(head) + "\n}\n")
        return LibertyHeader(lib)


class LibertyHeader:
    """The few header facts the project takes from the kit's Liberty."""

    THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                  "output_threshold_pct_rise", "output_threshold_pct_fall",
                  "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                  "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")

    def __init__(self, group):
        self.group = group

    def _get(self, name):
        v = self.group[name]
        if v is None:
            raise NoKit(f"reference Liberty header has no {name}")
        return v

    @cached_property
    def thresholds(self):
        """Percentages, e.g. {'slew_lower_threshold_pct_rise': 20.0, ...}."""
        return {k: float(self._get(k)) for k in self.THRESHOLDS}

    @property
    def slew_derate(self):
        return float(self._get("slew_derate_from_library"))

    @property
    def time_unit(self):
        return str(self._get("time_unit")).strip('"')

    @property
    def voltage_unit(self):
        return str(self._get("voltage_unit")).strip('"')

    @property
    def current_unit(self):
        return str(self._get("current_unit")).strip('"')

    @property
    def pulling_resistance_unit(self):
        return str(self._get("pulling_resistance_unit")).strip('"')

    @property
    def leakage_power_unit(self):
        return str(self._get("leakage_power_unit")).strip('"')

    @property
    def capacitive_load_unit(self):
        """(value, unit) as in capacitive_load_unit(1, pf)."""
        v = self.group.get_attributes("capacitive_load_unit")[0]
        return float(v[0]), str(v[1]).strip('"')

    @property
    def default_max_transition(self):
        return float(self._get("default_max_transition"))
