"""SPEF (IEEE 1481) of the bus path: the bus lines as RC pi ladders with coupling caps, other nets bare.

Each line of `segments` pi sections: node 0 is the driver pin, node `segments` the receiver pin,
nodes 1..segments-1 are `bus<k>:<n>`. Section length dx: R = r dx between nodes; each node gets half
of each adjacent section's ground C, and couples to the same node of every other line by half of
each adjacent section's coupling C. Units written: ns, fF, ohm.
"""
import datetime
from pathlib import Path

from ..wire import node_weights
from ..decks import render
from .path import TEMPLATES

VERSION = "0.1.0"


def _pin(ref):
    return f"{ref[0]}:{ref[1]}"


def _node(ref):
    """SPEF node name of a port ('in1') or an instance pin ('u_drv1:A')."""
    return ref[1] if ref[0] == "port" else _pin(ref)


def _conn(net):
    out = ["*CONN"]
    refs = [("O", net.driver)] + [("I", l) for l in net.loads]
    for io, ref in refs:
        if ref[0] == "port":
            # a port drives the design as an input (I) and is driven as an output (O)
            out.append(f"*P {ref[1]} {'I' if io == 'O' else 'O'}")
        else:
            out.append(f"*I {_pin(ref)} {io} *D {ref[2]}")
    return out



def write(design, model, corner, spec, path, date=None, coupling_scale=None, scale_note=""):
    """Write the SPEF. `model` is a WireModel (SI per um); `design` a views.path.PathDesign.

    coupling_scale: every coupling cap multiplied by this factor k (a grounded-coupling timer's
    min or max view of crosstalk, partivolt.validate.xtalk); k and `scale_note` go in the header."""
    n, seg = model.lines, model.segments
    dx = model.length / seg
    w = node_weights(seg)
    nets = {net.name: net for net in design.nets()}

    def node(k, i):
        net = nets[design.bus_net(k)]
        if i == 0:
            return _pin(net.driver)
        if i == seg:
            return _pin(net.loads[0])
        return f"{design.bus_net(k)}:{i}"

    head = render(TEMPLATES / "bus.spef.head", top=design.top,
                  date=date or datetime.date.today().isoformat(), version=VERSION,
                  corner=corner.name, rc_corner=corner.rc_corner, temperature=corner.temperature,
                  lines=n, layer=model.layer, length=model.length, segments=seg)
    k_cc = 1.0 if coupling_scale is None else float(coupling_scale)
    if coupling_scale is not None:
        head += f"// coupling caps scaled by k = {k_cc:.6g} {scale_note}".rstrip() + "\n"
    out = [head.rstrip("\n"), "", "*PORTS"]
    out += [f"{p} I" for p in design.inputs] + [f"{p} O" for p in design.outputs]
    out.append("")
    cg = model.c_ground() * dx * 1e15          # fF a section
    for name, net in nets.items():
        k = next((k for k in range(1, n + 1) if design.bus_net(k) == name), None)
        if k is None:
            # a cell-to-cell connection with no drawn wire: no capacitance, and a 0-ohm
            # resistor per load so that the net is connected (fully annotated) in STA
            res = [f"{i + 1} {_node(net.driver)} {_node(l)} 0" for i, l in enumerate(net.loads)]
            out += [f"*D_NET {name} 0", *_conn(net), "*RES", *res, "*END", ""]
            continue
        caps, res = [], []
        for i in range(seg + 1):
            caps.append(f"{node(k, i)} {cg[k - 1] * w[i]:.6g}")
            for j in range(1, n + 1):
                if j != k and model.c_coupling(k - 1, j - 1) > 0:
                    cc = k_cc * model.c_coupling(k - 1, j - 1) * dx * 1e15 * w[i]
                    caps.append(f"{node(k, i)} {node(j, i)} {cc:.6g}")
        for i in range(seg):
            res.append(f"{node(k, i)} {node(k, i + 1)} {model.r[k - 1] * dx:.6g}")
        total = cg[k - 1] * w.sum() + k_cc * sum(model.c_coupling(k - 1, j) * dx * 1e15 * w.sum()
                                          for j in range(n) if j != k - 1)
        out += [f"*D_NET {name} {total:.6g}", *_conn(net), "*CAP"]
        out += [f"{i + 1} {c}" for i, c in enumerate(caps)]
        out += ["*RES"] + [f"{i + 1} {r}" for i, r in enumerate(res)] + ["*END", ""]
    Path(path).write_text("\n".join(out) + "\n")
    return Path(path)
