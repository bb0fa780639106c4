# ==============================================================================
# delay_cell.py    schematic of the source-coupled delay cell
# ==============================================================================

from lewtau import LewtauError
from lewtau.schematic import diffusion, positive, render

TEMPLATE = "delay_cell.spice.j2"


def context(design, source="designs/delay_cell.toml"):
    pair = positive(design, "pair", ["finger_w", "l", "fingers"])
    tail = positive(design, "tail", ["w", "l"])
    switch = positive(design, "switch", ["w", "l"])
    load = positive(design, "load", ["xhigh_w", "xhigh_l", "high_w", "high_l"])
    cap = positive(design, "cap", ["w", "l"])
    if int(pair["fingers"]) != pair["fingers"] or pair["fingers"] % 2:
        raise LewtauError("[pair] fingers must be an even whole number for the ABBA pattern")
    pair["fingers"] = int(pair["fingers"])
    pair["diffusion"] = diffusion(pair["finger_w"])
    tail["diffusion"] = diffusion(tail["w"])
    switch["diffusion"] = diffusion(switch["w"])
    return {"pair": pair, "tail": tail, "switch": switch, "load": load, "cap": cap, "source": source}


def text(design, source="designs/delay_cell.toml"):
    return render(TEMPLATE, context(design, source))
