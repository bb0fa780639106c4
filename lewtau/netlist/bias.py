# ==============================================================================
# bias.py    bias cell subcircuit file
# ==============================================================================

import argparse

from lewtau import files
from lewtau.schematic import bias as schematic

DESIGN = files.ROOT / "designs" / "bias.toml"
CELL = files.ROOT / "cells" / "bias.spice"


def write(design_path=DESIGN, output_path=CELL):
    """Write cells/bias.spice; nothing is written when the design is bad."""
    text = schematic.render(files.read_design(design_path), source=files.source_name(design_path))
    return files.write_text(output_path, text)


def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau netlist bias",
                                     description="Write the bias subcircuit from its sized design file.")
    parser.add_argument("design", help="sized bias design file, such as designs/bias.toml")
    parser.add_argument("output", help="subcircuit file to write, such as cells/bias.spice")
    arguments = parser.parse_args(argv)
    write(arguments.design, arguments.output)
    return 0
