# ==============================================================================
# magic.py    Magic script writer shared by the leaf layouts
# ==============================================================================

import os
from pathlib import Path

from lewtau import files

GRID          = 0.005

# ------------------------------------------------------------------------------
# Kit generator geometry, um
# ------------------------------------------------------------------------------

# These restate what the sky130A.tcl generators draw, so that the wiring
# lands on their contacts. Check them against the kit when it changes.
DIFF_END      = 0.29
STRIP_PITCH   = 0.29
STRIP_OFFSET  = 0.145
GATE_CONTACT  = 0.275
GATE_STUB     = 0.44
POLY_END      = 0.13
BAR_HALF      = 0.115
RING_GAP_X    = 0.34
RING_GAP_Y    = 0.43
TAP_HALF      = 0.085
RES_END       = 2.08
RES_HEAD_IN   = 2.135
CAP_PLATE     = 0.2
CAP_STRIP     = 1.66
CAP_TOP_EDGE  = 0.195
RES_WIDTHS    = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41"}

VIA_SIZE      = {"mcon": 0.17, "via1": 0.26, "via2": 0.28, "via3": 0.32}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def size(value):
    """Device size on the 0.01 um grid, so that every half size lands on the 0.005 um grid."""
    return round(round(value / 0.01) * 0.01, 2)


# ------------------------------------------------------------------------------
# Tcl writer
# ------------------------------------------------------------------------------

PREAMBLE = """\
drc off

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc device {cell kind parameters} {
    load $cell -silent
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $parameters]
}

proc place {cell instance orientation x y} {
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    identify $instance
}

proc ring {x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    sky130::subconn_guard_draw
}

proc pin {name layer index use x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
    port use $use
}
"""


class Script:
    def __init__(self):
        self.lines = []

    def add(self, line=""):
        self.lines.append(line)

    def section(self, title):
        self.add()
        self.add("# " + "-" * 78)
        self.add(f"# {title}")
        self.add("# " + "-" * 78)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.add(f"rect {layer:<6} {x0:8.3f} {y0:8.3f} {x1:8.3f} {y1:8.3f}")

    def via(self, kind, x, y, below=None, above=None):
        """A via with its landing pads; a pad is (layer, half width, half height)."""
        half = VIA_SIZE[kind] / 2
        for pad in (below, above):
            if pad:
                layer, half_x, half_y = pad
                self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)
        self.rect(kind, x - half, y - half, x + half, y + half)

    def device(self, cell, kind, parameters):
        text = " ".join(f"{key} {value}" for key, value in parameters.items())
        self.add(f"device {cell} {kind} {{{text}}}")

    def place(self, cell, instance, orientation, x, y):
        self.add(f"place {cell} {instance} {orientation} {snap(x):.3f} {snap(y):.3f}")

    def ring(self, x0, y0, x1, y1):
        self.add(f"ring {snap(x0):.3f} {snap(y0):.3f} {snap(x1):.3f} {snap(y1):.3f}")

    def pin(self, name, layer, index, use, x0, y0, x1, y1):
        self.add(f"pin {name:<4} {layer} {index} {use:<6} "
                 f"{snap(x0):.3f} {snap(y0):.3f} {snap(x1):.3f} {snap(y1):.3f}")

    def text(self):
        return "\n".join(self.lines) + "\n"


# Via landing pads, (layer, half width, half height)
M1_H          = ("m1", 0.16, 0.13)
M2_V          = ("m2", 0.13, 0.16)
M2_VIA2       = ("m2", 0.185, 0.14)
M3_VIA2       = ("m3", 0.25, 0.25)


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def gate_pad_width(length):
    """Metal1 width of a gate contact as the MOS generator draws it."""
    return max(length - 0.16, 0.17) + 0.12


def mos_origin_y(gate_y, top_contact):
    """Origin of a single-row MOS cell, which the generator centres on its bounding box."""
    shift = (GATE_STUB - POLY_END) / 2
    return gate_y + shift if top_contact else gate_y - shift


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write_script(script_path, gds_path, render):
    """Write the script that render(gds) returns, gds being the GDS path relative to the script."""
    script_path = files.writable(script_path)
    files.writable(gds_path)
    gds = os.path.relpath(Path(gds_path).resolve(), script_path.resolve().parent)
    text = render(Path(gds).as_posix())
    files.folder(Path(gds_path).parent)
    files.write_text(script_path, text)
