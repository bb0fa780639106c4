# ==============================================================================
# delay_cell.py    delay cell subcircuit file
# ==============================================================================

import argparse

from lewtau import files
from lewtau.schematic import delay_cell as schematic


def write(design_path, output_path):
    """Write cells/delay_cell.spice; nothing is written when the design is bad."""
    text = schematic.text(files.read_design(design_path), files.source_name(design_path))
    return files.write_text(output_path, text)


def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau netlist delay-cell",
                                     description="Write the delay cell subcircuit from its sized design file.")
    parser.add_argument("design", help="sized design file, such as designs/delay_cell.toml")
    parser.add_argument("output", help="subcircuit file to write, such as cells/delay_cell.spice")
    arguments = parser.parse_args(argv)
    write(arguments.design, arguments.output)
    return 0
