# ==============================================================================
# ring.py    whole ring subcircuit files for N = 2 to 6
# ==============================================================================

import argparse

from lewtau import files
from lewtau.schematic import ring as schematic
from lewtau.schematic import ring_core


def write(design_path, buffer_path, stages, output_path):
    """Write cells/ringN.spice; nothing is written when an input is bad."""
    stages = ring_core.ring_stages(stages)
    source = f"{files.source_name(design_path)} and {files.source_name(buffer_path)}"
    text = schematic.text(files.read_design(design_path), files.read_design(buffer_path), stages, source)
    return files.write_text(output_path, text)


def main(argv):
    first, last = ring_core.RING_STAGES[0], ring_core.RING_STAGES[-1]
    parser = argparse.ArgumentParser(prog="lewtau netlist ring",
                                     description="Write a whole ring: N delay cells, the bias, the output buffer "
                                                 "with its hold, and dummy pairs on the other stages.")
    parser.add_argument("design", help="sized delay cell design file, such as designs/delay_cell.toml")
    parser.add_argument("buffer", help="sized buffer design file, such as designs/out_buffer.toml")
    parser.add_argument("stages", help=f"number of delay cells, a whole number from {first} to {last}")
    parser.add_argument("output", help="subcircuit file to write, such as cells/ring4.spice")
    arguments = parser.parse_args(argv)
    write(arguments.design, arguments.buffer, arguments.stages, arguments.output)
    return 0
