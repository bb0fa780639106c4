# ==============================================================================
# resistors.py    kit resistor coefficients and length fits
# ==============================================================================

import ast
import operator
import re
from dataclasses import dataclass

from lewtau import LewtauError, kit

REFERENCE_TEMP_C = 27.0


# ------------------------------------------------------------------------------
# Kit resistor coefficients
# ------------------------------------------------------------------------------

_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, names):
    """Arithmetic of a SPICE parameter expression, with the names given."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise LewtauError(f"parameter {node.id} of '{text}' is not known")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.operand))
        raise LewtauError(f"cannot evaluate '{text}'")

    try:
        return value(ast.parse(text.strip().strip("{}"), mode="eval").body)
    except SyntaxError as error:
        raise LewtauError(f"cannot parse '{text}'") from error


def _subcircuit(text, name):
    found = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise LewtauError(f"the kit's resistor models define no {name}")
    return found[1]


def _model_coefficients(body, model, names):
    found = re.search(rf"^\.model\s+{model}\s+r\b(.*?)(?=^[^+\s]|\Z)", body, re.S | re.M | re.I)
    if not found:
        raise LewtauError(f"resistor model {model} not found")
    cards = found[1].replace("\n+", " ")
    coefficients = {}
    for key in ("tc1", "tc2", "tnom"):
        value = re.search(rf"\b{key}\s*=\s*(\{{[^}}]*\}}|\S+)", cards, re.I)
        if not value:
            raise LewtauError(f"resistor model {model} has no {key}")
        coefficients[key] = evaluate(value[1], names)
    return coefficients


@dataclass(frozen=True)
class Coefficient:
    tc1: float
    tc2: float
    tnom: float

    def ratio(self, temp, reference=REFERENCE_TEMP_C):
        def factor(t):
            return 1 + self.tc1 * (t - self.tnom) + self.tc2 * (t - self.tnom) ** 2
        return factor(temp) / factor(reference)

FLAT = Coefficient(0.0, 0.0, REFERENCE_TEMP_C)


def stated_coefficients(kit_name="sky130A"):
    """Body coefficients that the kit states for res_xhigh_po and res_high_po."""
    folder = kit.combined(kit_name) / "continuous"
    text = (folder / "models_resistors.spice").read_text()
    parameters = (folder / "parameters_res_nom.spice").read_text()
    names = {}
    for match in re.finditer(r"^\.param\s+(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", text, re.M):
        names.setdefault(match[1], float(match[2]))
    for match in re.finditer(r"^\.param\s+(sw_sky130_fd_pr__res_\w+_rs)\s*=\s*\{([0-9.]+)", parameters, re.M):
        names[match[1]] = float(match[2])
    xhigh = _subcircuit(text, "sky130_fd_pr__res_xhigh_po")
    high = _subcircuit(text, "sky130_fd_pr__res_high_po")
    return {
        "xhigh_body": Coefficient(**_model_coefficients(xhigh, "resbody", names)),
        "xhigh_head": Coefficient(**_model_coefficients(xhigh, "reshead", names)),
        "high_body": Coefficient(**_model_coefficients(high, "rbody_model", names)),
    }


# ------------------------------------------------------------------------------
# Length fits
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class LinearFit:
    """R = head + per_um * l of one resistor type at one width."""
    head: float
    per_um: float

    def length(self, resistance):
        return (resistance - self.head) / self.per_um


def fit_line(lengths, resistances):
    (l1, l2), (r1, r2) = lengths, resistances
    if l1 == l2 or r2 <= r1:
        raise LewtauError(f"resistor fit needs two lengths with rising resistance, not {lengths} {resistances}")
    per_um = (r2 - r1) / (l2 - l1)
    return LinearFit(r1 - per_um * l1, per_um)
