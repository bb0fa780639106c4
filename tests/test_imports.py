# ==============================================================================
# test_imports.py    package imports run one way, step by step
# ==============================================================================

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "lewtau"

# Steps from the bottom up: a module may import its own step and those below.
STEPS = [
    ("base",             ["lewtau", "lewtau.kit", "lewtau.files"]),
    ("schematic",        ["lewtau.schematic"]),
    ("operating points", ["lewtau.spice"]),
    ("analysis",         ["lewtau.analysis"]),
    ("ring predictor",   ["lewtau.ring"]),
    ("measurement",      ["lewtau.measure"]),
    ("sizing",           ["lewtau.sizing"]),
    ("netlist",          ["lewtau.netlist"]),
    ("layout",           ["lewtau.layout"]),
    ("study",            ["lewtau.study", "lewtau.report"]),
    ("command",          ["lewtau.cli", "lewtau.__main__"]),
]


def module_name(path, package=PACKAGE):
    parts = list(path.relative_to(package.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def modules(package=PACKAGE):
    return {module_name(path, package): path for path in sorted(package.rglob("*.py"))}


def imported(path, name, known):
    """Project modules that a module imports, anywhere in its body."""
    tree = ast.parse(path.read_text(), filename=str(path))
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                raise AssertionError(f"{name} has a relative import, which this check does not follow")
            targets = [f"{node.module}.{alias.name}" if f"{node.module}.{alias.name}" in known else node.module
                       for alias in node.names]
        else:
            continue
        found |= {target for target in targets if target in known and target != name}
    return found


def graph(package=PACKAGE):
    known = modules(package)
    return {name: imported(path, name, known) for name, path in known.items()}


def step_of(name, steps=STEPS):
    rank = None
    for index, (_, prefixes) in enumerate(steps):
        for prefix in prefixes:
            if name == prefix or (prefix != "lewtau" and name.startswith(prefix + ".")):
                rank = index
    if rank is None:
        raise AssertionError(f"{name} belongs to no step")
    return rank


def circles(edges):
    """Every import circle, each as the list of modules along it."""
    found, state, stack = [], {}, []

    def visit(node):
        state[node] = "open"
        stack.append(node)
        for target in sorted(edges.get(node, ())):
            if state.get(target) == "open":
                found.append(stack[stack.index(target):] + [target])
            elif target not in state:
                visit(target)
        stack.pop()
        state[node] = "done"

    for node in sorted(edges):
        if node not in state:
            visit(node)
    return found


def edges_below(edges, name):
    """Every module that a module imports, directly or through others."""
    found, waiting = set(), [name]
    while waiting:
        for target in edges.get(waiting.pop(), ()):
            if target not in found:
                found.add(target)
                waiting.append(target)
    return found


def upward(edges, steps=STEPS):
    return sorted((name, target) for name, targets in edges.items() for target in targets
                  if step_of(target, steps) > step_of(name, steps))


# ------------------------------------------------------------------------------
# The package
# ------------------------------------------------------------------------------

def test_no_import_circle():
    assert circles(graph()) == []


def test_imports_only_steps_below():
    assert upward(graph()) == []


def test_every_module_has_a_step():
    for name in modules():
        step_of(name)


def test_the_graph_sees_the_package():
    edges = graph()
    assert "lewtau.files" in edges["lewtau.sizing.delay_cell"]
    assert "lewtau.measure.bias" in edges["lewtau.sizing.bias"]
    assert "lewtau.measure.common" in edges["lewtau.measure.buffer"]
    assert "lewtau.schematic.ring_core" in edges["lewtau.ring"]


@pytest.mark.parametrize("name", ["lewtau.measure.buffer", "lewtau.measure.enable", "lewtau.study.buffer",
                                  "lewtau.study.enable"])
def test_buffer_and_enable_leave_the_bias_bench_alone(name):
    assert "lewtau.measure.bias" not in edges_below(graph(), name)


# ------------------------------------------------------------------------------
# The checks themselves
# ------------------------------------------------------------------------------

def write(folder, files):
    for name, text in files.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_a_circle_is_found(tmp_path):
    package = tmp_path / "lewtau"
    write(package, {"__init__.py": "", "ring.py": "from lewtau import sizing\n",
                    "sizing.py": "def size():\n    from lewtau import ring\n"})
    assert circles(graph(package)) == [["lewtau.ring", "lewtau.sizing", "lewtau.ring"]]


def test_a_longer_circle_is_found(tmp_path):
    package = tmp_path / "lewtau"
    write(package, {"__init__.py": "", "a.py": "import lewtau.b\n", "b.py": "from lewtau.c import x\n",
                    "c.py": "from lewtau import a\n"})
    assert circles(graph(package)) == [["lewtau.a", "lewtau.b", "lewtau.c", "lewtau.a"]]


def test_an_upward_import_is_found(tmp_path):
    package = tmp_path / "lewtau"
    write(package, {"__init__.py": "", "spice.py": "from lewtau.sizing import delay_cell\n",
                    "sizing/__init__.py": "", "sizing/delay_cell.py": "from lewtau import spice\n"})
    assert upward(graph(package)) == [("lewtau.spice", "lewtau.sizing.delay_cell")]


def test_a_downward_import_passes(tmp_path):
    package = tmp_path / "lewtau"
    write(package, {"__init__.py": "", "spice.py": "from lewtau import kit\n", "kit.py": ""})
    assert upward(graph(package)) == []
    assert circles(graph(package)) == []


def test_an_import_through_another_module_is_found(tmp_path):
    package = tmp_path / "lewtau"
    write(package, {"__init__.py": "", "a.py": "import lewtau.b\n", "b.py": "from lewtau.c import x\n", "c.py": "",
                    "d.py": ""})
    assert edges_below(graph(package), "lewtau.a") == {"lewtau.b", "lewtau.c"}


def test_a_module_outside_every_step_fails():
    with pytest.raises(AssertionError, match="no step"):
        step_of("lewtau.server")


def test_a_relative_import_fails(tmp_path):
    package = tmp_path / "lewtau"
    write(package, {"__init__.py": "", "ring.py": "from . import kit\n", "kit.py": ""})
    with pytest.raises(AssertionError, match="relative import"):
        graph(package)


def test_a_garbled_module_fails(tmp_path):
    package = tmp_path / "lewtau"
    write(package, {"__init__.py": "", "ring.py": "from lewtau import (\n"})
    with pytest.raises(SyntaxError):
        graph(package)
