# ==============================================================================
# ring_core.py    schematic of N delay cells in a crossed ring
# ==============================================================================

import re

from lewtau import LewtauError
from lewtau.schematic import delay_cell, render

TEMPLATE = "ring_core.spice.j2"

RING_STAGES = range(2, 7)
STAGE_WORDS = {2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}


def ring_stages(value):
    """Stage count of a ring, a whole number from 2 to 6, as a number or as text."""
    if isinstance(value, str):
        if not re.fullmatch(r"\s*[+-]?\d+\s*", value):
            raise LewtauError(f"stage count must be a whole number, not {value!r}")
        value = int(value)
    if isinstance(value, bool) or not isinstance(value, int):
        raise LewtauError(f"stage count must be a whole number, not {value!r}")
    if value not in RING_STAGES:
        raise LewtauError(f"stage count must be from {RING_STAGES[0]} to {RING_STAGES[-1]}, not {value}")
    return value


def context(design, stages, source="designs/delay_cell.toml"):
    stages = ring_stages(stages)
    delay_cell.context(design)
    cell = design.get("cell", {}).get("name")
    if not isinstance(cell, str) or not re.fullmatch(r"[A-Za-z_]\w*", cell):
        raise LewtauError(f"design has no usable [cell] name: {cell!r}")

    outputs = [(f"P{index}", f"N{index}") for index in range(1, stages + 1)]
    instances = []
    for index, (outp, outn) in enumerate(outputs):
        # The first stage takes the last stage's outputs crossed.
        inp, inn = (outputs[-1][1], outputs[-1][0]) if index == 0 else outputs[index - 1]
        instances.append({"inp": inp, "inn": inn, "outp": outp, "outn": outn})
    return {
        "name": f"ring_core_{stages}",
        "count": STAGE_WORDS[stages],
        "design": source,
        "cell": cell,
        "ports": [port for pair in outputs for port in pair],
        "instances": instances,
    }


def text(design, stages, source="designs/delay_cell.toml"):
    return render(TEMPLATE, context(design, stages, source))
