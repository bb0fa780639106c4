# ==============================================================================
# test_assertions.py    every approx comparison names its absolute tolerance
# ==============================================================================

import ast
from pathlib import Path

TESTS = Path(__file__).parent


def unbounded(source):
    """Lines of the approx calls in source that leave abs at its default."""
    lines = []
    for node in ast.walk(ast.parse(source)):
        if not isinstance(node, ast.Call):
            continue
        function = node.func
        name = function.attr if isinstance(function, ast.Attribute) else getattr(function, "id", None)
        if name == "approx" and not any(keyword.arg == "abs" for keyword in node.keywords):
            lines.append(node.lineno)
    return sorted(lines)


# ------------------------------------------------------------------------------
# Checker
# ------------------------------------------------------------------------------

def test_flags_approx_without_abs():
    source = ("assert cgd == pytest.approx(4.92627e-16)\n"
              "assert c_node == approx(140.37e-15, rel=1e-3)\n")
    assert unbounded(source) == [1, 2]


def test_passes_approx_with_abs():
    source = ("assert cgd == pytest.approx(4.92627e-16, rel=1e-6, abs=0)\n"
              "assert swing == approx(0.6, abs=1e-5)\n")
    assert unbounded(source) == []


# ------------------------------------------------------------------------------
# Suite
# ------------------------------------------------------------------------------

def test_every_approx_in_the_suite_names_abs():
    # Without abs, pytest.approx accepts anything within 1e-12 of the expected
    # value, which passes zero or the wrong sign for any femtofarad value.
    misses = [f"{path.name}:{line}" for path in sorted(TESTS.glob("*.py"))
              for line in unbounded(path.read_text())]
    assert not misses, "pytest.approx without abs: " + ", ".join(misses)
