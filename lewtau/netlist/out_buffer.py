# ==============================================================================
# out_buffer.py    output buffer subcircuit file
# ==============================================================================

import argparse

from lewtau import files
from lewtau.schematic import out_buffer as schematic


def write(design_path, output_path):
    """Write cells/out_buffer.spice; nothing is written when the design is bad."""
    text = schematic.text(files.read_design(design_path), files.source_name(design_path))
    return files.write_text(output_path, text)


def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau netlist out-buffer",
                                     description="Write the output buffer and its dummy pair from the sized "
                                                 "design file.")
    parser.add_argument("design", help="sized buffer design file, such as designs/out_buffer.toml")
    parser.add_argument("output", help="subcircuit file to write, such as cells/out_buffer.spice")
    arguments = parser.parse_args(argv)
    write(arguments.design, arguments.output)
    return 0
