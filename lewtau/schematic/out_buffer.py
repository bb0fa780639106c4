# ==============================================================================
# out_buffer.py    schematic of the output buffer and first-stage hold
# ==============================================================================

from lewtau import LewtauError
from lewtau.schematic import diffusion, positive, render, whole

TEMPLATE = "out_buffer.spice.j2"
OWNER    = "out_buffer design"

# Sections of the design file and their keys; diffusion cards are added for
# every width named here.
SECTIONS = {
    "unit":      (["w", "l"], [], {"w": "diffusion"}),
    "pair":      (["w", "l", "fingers"], ["fingers"], {"w": "diffusion"}),
    "converter": (["tail_fingers", "switch_w", "switch_l"], ["tail_fingers"], {"switch_w": "switch_diffusion"}),
    "mirror":    (["w", "l", "fingers"], ["fingers"], {"w": "diffusion"}),
    "gain":      (["pmos_w", "pmos_l", "sink_w", "sink_l", "diode_fingers", "sink_fingers"],
                  ["diode_fingers", "sink_fingers"],
                  {"pmos_w": "pmos_diffusion", "sink_w": "sink_diffusion"}),
    "logic":     (["nmos_w", "pmos_w", "l"], [], {"nmos_w": "nmos_diffusion", "pmos_w": "pmos_diffusion"}),
    "driver":    (["nmos_w", "pmos_w", "l"], [], {"nmos_w": "nmos_diffusion", "pmos_w": "pmos_diffusion"}),
    "hold":      (["switch_w", "switch_l", "tail_fingers", "gate_nw", "gate_pw", "gate_l"], ["tail_fingers"],
                  {"switch_w": "switch_diffusion", "gate_nw": "gate_ndiffusion", "gate_pw": "gate_pdiffusion"}),
}

PORTS       = ("VDD", "VSS", "EN", "BGOOD", "VBN", "INP", "INN", "HOLD", "OUT")
DUMMY_PORTS = ("VDD", "VSS", "INP", "INN")


def context(design, source="designs/out_buffer.toml"):
    result = {"source": source}
    for section, (keys, counts, cards) in SECTIONS.items():
        values = positive(design, section, keys, OWNER)
        whole(values, section, counts)
        for key, card in cards.items():
            values[card] = diffusion(values[key])
        result[section] = values
    if result["pair"]["fingers"] % 2:
        raise LewtauError("[pair] fingers must be an even whole number for the AB over BA pattern")
    return result


def text(design, source="designs/out_buffer.toml"):
    return render(TEMPLATE, context(design, source))
