# ==============================================================================
# ring.py    schematic of a whole ring with bias, buffer and hold
# ==============================================================================

from lewtau.schematic import out_buffer, render, ring_core

TEMPLATE = "ring.spice.j2"
PORTS    = ("VDD", "VSS", "EN", "OUT")
PROBES   = ("VBN", "BGOOD", "VREF")

# The hold pulls this output of the first stage low
HOLD_OUTPUT = "N1"


def context(design, buffer_design, stages, source="designs/delay_cell.toml designs/out_buffer.toml"):
    core = ring_core.context(design, stages)
    out_buffer.context(buffer_design)
    instances = core["instances"]
    last = instances[-1]
    return {
        "name": f"ring{core['name'].rsplit('_', 1)[1]}",
        "count": core["count"],
        "design": source,
        "cell": core["cell"],
        "instances": instances,
        "hold": HOLD_OUTPUT,
        "buffer": {"inp": last["outp"], "inn": last["outn"]},
        "dummies": [{"inp": stage["outp"], "inn": stage["outn"]} for stage in instances[:-1]],
    }


def text(design, buffer_design, stages, source="designs/delay_cell.toml designs/out_buffer.toml"):
    return render(TEMPLATE, context(design, buffer_design, stages, source))
