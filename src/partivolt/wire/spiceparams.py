"""Read `.param` and `.model` statements of the kit's SPICE model files and evaluate them.

Only what the wire model needs: plain arithmetic on numbers (with SPICE scale suffixes such as
`0.039u`), parameter names and a few functions. The Monte-Carlo functions (GAUSS, AGAUSS) return
their mean: in every non-MC section they are multiplied by MC_PR_SWITCH = 0 anyway.
"""
import ast
import math
import operator
import re

from ..errors import NoKit

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
# a number not inside a name, with an optional scale suffix and trailing letters (0.039u, 3.5meg)
_NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*(?![\w.])",
                     re.I)
_ASSIGN = re.compile(r"([A-Za-z_][\w]*)\s*=\s*")
_FUNCS = {"exp": math.exp, "sqrt": math.sqrt, "log": math.log, "abs": abs,
          "gauss": lambda mean, *rest: mean, "agauss": lambda mean, *rest: mean}
_BINOPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
           ast.Div: operator.truediv, ast.Pow: operator.pow}


def statements(lines):
    """Join SPICE continuation lines ('+ ...') and drop comments; yields logical lines."""
    out = []
    for raw in lines:
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        s = line.strip()
        if not s:
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def parse_params(lines):
    """{name (lower case): expression text} of every `.param` statement in `lines`."""
    params = {}
    for s in statements(lines):
        if not re.match(r"\.param\b", s, re.I):
            continue
        body = s[len(".param"):]
        marks = list(_ASSIGN.finditer(body))
        for m, nxt in zip(marks, marks[1:] + [None]):
            expr = body[m.end(): nxt.start() if nxt else len(body)].strip()
            params[m.group(1).lower()] = expr
    return params


def parse_model(lines, name):
    """(type, {parameter: expression text}) of the `.model name type ...` statement."""
    for s in statements(lines):
        m = re.match(rf"\.model\s+{re.escape(name)}\s+(\w+)\s*(.*)", s, re.I)
        if m:
            pairs = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", m.group(2))
            return m.group(1).lower(), {k.lower(): v for k, v in pairs}
    raise NoKit(f"no .model {name} in the kit's model files")


def evaluate(expr, params, _depth=0):
    """The value of a SPICE expression, with names looked up (recursively) in `params`."""
    if _depth > 50:
        raise NoKit(f"parameter expression nests too deep: {expr}")
    # braces and quotes only delimit expressions: {0.124+f*0.0} + g*GAUSS(0,0.05,1)
    text = expr.replace("{", "(").replace("}", ")").replace('"', "").replace("'", "").strip()
    text = _NUMBER.sub(lambda m: repr(float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)),
                       text)
    tree = ast.parse(text, mode="eval")
    return _eval(tree.body, params, expr, _depth)


def _eval(node, params, expr, depth):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.BinOp) and type(node.op) in _BINOPS:
        return _BINOPS[type(node.op)](_eval(node.left, params, expr, depth),
                                      _eval(node.right, params, expr, depth))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        v = _eval(node.operand, params, expr, depth)
        return -v if isinstance(node.op, ast.USub) else v
    if isinstance(node, ast.Name):
        key = node.id.lower()
        if key not in params:
            raise NoKit(f"parameter '{node.id}' (in '{expr}') is not defined in the kit's files read")
        return evaluate(params[key], params, depth + 1)
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in _FUNCS:
        args = [_eval(a, params, expr, depth) for a in node.args]
        return float(_FUNCS[node.func.id.lower()](*args))
    raise NoKit(f"cannot evaluate '{expr}': unsupported {type(node).__name__}")
