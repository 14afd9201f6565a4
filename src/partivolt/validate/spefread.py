"""A SPEF (IEEE 1481) read from its text into RC networks, for the playback in ngspice.

Read on its own, sharing nothing with the writer (partivolt.views.spef): the header's units
(*T_UNIT, *C_UNIT, *R_UNIT, *L_UNIT), *NAME_MAP, *PORTS, and each *D_NET with its *CONN pins,
*CAP entries ('id node C' to ground, 'id node node C' a coupling) and *RES entries ('id node
node R'). A node is on a net when the net's *CONN lists it or it is named '<net><delimiter><n>'.
Anything else (an unparsed line, a *CAP or *RES node that is not on its net, a bus net without
*RES, a node not joined to its driver by *RES) is refused in one line (SpefReadError).
"""
import re
from dataclasses import dataclass, field

from ..errors import PartivoltError

UNITS = {"T_UNIT": {"NS": 1e-9, "PS": 1e-12, "US": 1e-6},
         "C_UNIT": {"FF": 1e-15, "PF": 1e-12},
         "R_UNIT": {"OHM": 1.0, "KOHM": 1e3},
         "L_UNIT": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}}
HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
          "*DELIMITER", "*BUS_DELIMITER")
_NUM = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SpefReadError(PartivoltError):
    """The SPEF cannot be played back as written: one line naming the file, line and what is wrong."""


@dataclass
class SpefNet:
    name: str
    total: float                                  # F, the *D_NET line's total capacitance
    pins: dict = field(default_factory=dict)      # *CONN pin -> direction ('I', 'O', 'B')
    ground: list = field(default_factory=list)    # (node, F)
    coupling: list = field(default_factory=list)  # (node on this net, other node, F)
    res: list = field(default_factory=list)       # (node, node, ohm)
    has_res: bool = False

    def drivers(self):
        return [p for p, d in self.pins.items() if d == "O"]

    def loads(self):
        return [p for p, d in self.pins.items() if d == "I"]


@dataclass
class Spef:
    units: dict                                   # T_UNIT, C_UNIT, R_UNIT (, L_UNIT) -> SI factor
    delimiter: str
    nets: dict                                    # name -> SpefNet


def _number(text, where):
    if not _NUM.match(text):
        raise SpefReadError(f"{where}: '{text}' is not a number (the playback reads one value, not a triplet)")
    return float(text)


def read(path):
    """The Spef of a file; every line is read or refused."""
    from pathlib import Path
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise SpefReadError(f"{path}: cannot be read ({e.strerror or e})") from None
    return parse(text, str(path))


def parse(text, where="SPEF"):
    units, names, nets = {}, {}, {}
    delimiter = ":"
    section, net = None, None

    def name(token, at):
        """A node or net name with *NAME_MAP indices replaced ('*3:1' -> '<name of 3>:1')."""
        head, sep, tail = token.partition(delimiter) if token.startswith("*") else (token, "", "")
        if head.startswith("*"):
            if head[1:] not in names:
                raise SpefReadError(f"{at}: {head} is not in *NAME_MAP")
            head = names[head[1:]]
        return head + sep + tail

    for no, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("//")[0].strip()
        at = f"{where} line {no}"
        if not line:
            continue
        f = line.split()
        key = f[0].upper()
        if key in HEADER:
            if key == "*DELIMITER" and len(f) == 2:
                delimiter = f[1]
            section = None
        elif key.lstrip("*") in UNITS:
            u = key.lstrip("*")
            scale = UNITS[u].get(f[-1].upper()) if len(f) == 3 else None
            if scale is None:
                raise SpefReadError(f"{at}: '{line}' is not a unit the playback reads "
                                    f"(*{u} 1 {'|'.join(UNITS[u])})")
            units[u] = _number(f[1], at) * scale
        elif key in ("*NAME_MAP", "*PORTS"):
            section = key
        elif key == "*D_NET":
            if len(f) != 3 or "C_UNIT" not in units or "R_UNIT" not in units:
                raise SpefReadError(f"{at}: '{line}' " + ("is not '*D_NET net total'" if len(f) != 3 else
                                                          "comes before the header's *C_UNIT and *R_UNIT"))
            net = SpefNet(name(f[1], at), _number(f[2], at) * units["C_UNIT"])
            if net.name in nets:
                raise SpefReadError(f"{at}: *D_NET {net.name} a second time")
            nets[net.name] = net
            section = "*D_NET"
        elif key in ("*CONN", "*CAP", "*RES") and net is not None:
            section = key
            net.has_res |= key == "*RES"
        elif key == "*END" and net is not None:
            net, section = None, None
        elif section == "*NAME_MAP" and len(f) == 2 and f[0].startswith("*"):
            names[f[0][1:]] = f[1]
        elif section == "*PORTS" and len(f) >= 2 and f[1] in ("I", "O", "B"):
            pass
        elif section == "*CONN" and len(f) >= 3 and key in ("*P", "*I") and f[2] in ("I", "O", "B"):
            net.pins[name(f[1], at)] = f[2]
        elif section == "*CAP" and len(f) in (3, 4):
            nodes = [name(x, at) for x in f[1:-1]]
            c = _number(f[-1], at) * units["C_UNIT"]
            if len(nodes) == 1:
                net.ground.append((nodes[0], c))
            else:
                net.coupling.append((nodes[0], nodes[1], c))
        elif section == "*RES" and len(f) == 4:
            net.res.append((name(f[1], at), name(f[2], at), _number(f[3], at) * units["R_UNIT"]))
        else:
            raise SpefReadError(f"{at}: '{line}' is not read by the playback"
                                + (f" (in {section})" if section else ""))
    if net is not None:
        raise SpefReadError(f"{where}: *D_NET {net.name} has no *END")
    return Spef(units=units, delimiter=delimiter, nets=nets)


def on_net(spef, net, node):
    """Whether `node` is on SpefNet `net`: a *CONN pin of it, or '<net><delimiter><n>'."""
    return node in net.pins or re.fullmatch(re.escape(net.name + spef.delimiter) + r"\d+", node) is not None


def check_net(spef, net, where="SPEF"):
    """Refuse a net that cannot be played back: no *RES, an entry's node off the net, a coupling to a
    node of no net, a node with no *RES path to the driver, not one driver."""
    if not net.has_res:
        raise SpefReadError(f"{where}: *D_NET {net.name} has no *RES section")
    if len(net.drivers()) != 1:
        raise SpefReadError(f"{where}: *D_NET {net.name} has {len(net.drivers())} driver pins in *CONN, expected 1")
    owner = {}
    for other in spef.nets.values():
        for p in other.pins:
            owner.setdefault(p, other.name)
    for a, b, _ in net.res:
        for x in (a, b):
            if not on_net(spef, net, x):
                raise SpefReadError(f"{where}: *D_NET {net.name} *RES node {x} is not on the net")
    for x, _ in net.ground:
        if not on_net(spef, net, x):
            raise SpefReadError(f"{where}: *D_NET {net.name} *CAP node {x} is not on the net")
    for a, b, _ in net.coupling:
        if not on_net(spef, net, a):
            raise SpefReadError(f"{where}: *D_NET {net.name} *CAP coupling node {a} is not on the net")
        if not any(on_net(spef, other, b) for other in spef.nets.values() if other is not net):
            raise SpefReadError(f"{where}: *D_NET {net.name} *CAP couples {a} to {b}, a node of no other net")
    joined, todo = set(), [net.drivers()[0]]
    while todo:
        x = todo.pop()
        if x not in joined:
            joined.add(x)
            todo += [b if a == x else a for a, b, _ in net.res if x in (a, b)]
    nodes = [x for x, _ in net.ground] + [a for a, _, _ in net.coupling] + list(net.pins)
    loose = [x for x in dict.fromkeys(nodes) if x not in joined]
    if loose:
        raise SpefReadError(f"{where}: *D_NET {net.name} node {loose[0]} is not joined to the driver "
                            f"{net.drivers()[0]} by *RES")
