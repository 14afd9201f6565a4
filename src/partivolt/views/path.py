"""The bus path as a design: its nets and pins, its Verilog netlist and its SDC (templates in templates/).

in<victim> -> <driver> u_drv -> bus<victim> -> INV_X1 u_rcv -> NAND2_X1 u_nand (B = en) -> BUF_X1 u_buf -> out.
Every bus line has its driver (the spec's [bus] driver, an inverter chosen for the line's load:
docs/crosstalk.md) and receiver, so each line is a net the SPEF can couple.
"""
from dataclasses import dataclass, field
from pathlib import Path

from ..decks import render

TEMPLATES = Path(__file__).resolve().parent / "templates"
TOP = "bus_path"
RECEIVER = "INV_X1"       # every line's receiver: one X1 input pin at the far end


@dataclass
class Net:
    name: str
    driver: tuple              # ("port", name) or (instance, pin, cell)
    loads: list = field(default_factory=list)


@dataclass
class PathDesign:
    lines: int
    victim: int
    driver: str                # the cell driving every line (spec [bus] driver)
    top: str = TOP

    @property
    def cells(self):
        """The cells of the path, in order: driver, receiver, NAND2_X1, BUF_X1."""
        return (self.driver, RECEIVER, "NAND2_X1", "BUF_X1")

    @property
    def inputs(self):
        return [f"in{k}" for k in range(1, self.lines + 1)] + ["en"]

    @property
    def outputs(self):
        return [f"rx{k}" for k in range(1, self.lines + 1) if k != self.victim] + ["out"]

    def bus_net(self, k):
        return f"bus{k}"

    def nets(self):
        """Every net with its driver and loads, as SPEF *CONN wants them."""
        nets = []
        for k in range(1, self.lines + 1):
            nets.append(Net(f"in{k}", ("port", f"in{k}"), [(f"u_drv{k}", "A", self.driver)]))
            nets.append(Net(self.bus_net(k), (f"u_drv{k}", "Y", self.driver), [(f"u_rcv{k}", "A", RECEIVER)]))
            rx_load = ("u_nand", "A", "NAND2_X1") if k == self.victim else ("port", f"rx{k}")
            nets.append(Net(f"rx{k}", (f"u_rcv{k}", "Y", RECEIVER), [rx_load]))
        nets.append(Net("en", ("port", "en"), [("u_nand", "B", "NAND2_X1")]))
        nets.append(Net("n_nand", ("u_nand", "Y", "NAND2_X1"), [("u_buf", "A", "BUF_X1")]))
        nets.append(Net("out", ("u_buf", "X", "BUF_X1"), [("port", "out")]))
        return nets


def write_verilog(design, library, path):
    ports = design.inputs + design.outputs
    decl = [f"  input {p};" for p in design.inputs] + [f"  output {p};" for p in design.outputs]
    internal = [f"bus{k}" for k in range(1, design.lines + 1)] + [f"rx{design.victim}", "n_nand"]
    decl.append("  wire " + ", ".join(internal) + ";")
    lines = "".join(render(TEMPLATES / "bus_line.v", k=k, driver=design.driver, receiver=RECEIVER)
                    for k in range(1, design.lines + 1))
    text = render(TEMPLATES / "bus_path.v", title=f"{design.top}: a {design.lines}-line bus path",
                  library=library, victim=design.victim, top=design.top, ports=", ".join(ports),
                  driver=design.driver, receiver=RECEIVER,
                  declarations="\n".join(decl), bus_instances=lines.rstrip("\n"))
    Path(path).write_text(text)
    return Path(path)


def write_sdc(spec, corner, path):
    s, d, lim = spec.sdc, spec.derate, spec.limits
    text = render(TEMPLATES / "bus_path.sdc", title=f"{TOP} constraints", spec=spec.path.name,
                  corner=corner.name, clock=s["clock"], clock_period=float(s["clock_period"]),
                  input_delay=float(s["input_delay"]), output_delay=float(s["output_delay"]),
                  input_transition=float(s["input_transition"]), output_load=float(s["output_load"]),
                  derate_early=float(d["early"]), derate_late=float(d["late"]),
                  max_transition=float(lim["max_transition"]))
    Path(path).write_text(text)
    return Path(path)
