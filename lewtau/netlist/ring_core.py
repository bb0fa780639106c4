# ==============================================================================
# ring_core.py    ring core subcircuit files for N = 2 to 6
# ==============================================================================

import argparse

from lewtau import files
from lewtau.schematic import ring_core as schematic


def write(design_path, stages, output_path):
    """Write cells/ring_core_N.spice; nothing is written when an input is bad."""
    stages = schematic.ring_stages(stages)
    text = schematic.text(files.read_design(design_path), stages, files.source_name(design_path))
    return files.write_text(output_path, text)


def main(argv):
    first, last = schematic.RING_STAGES[0], schematic.RING_STAGES[-1]
    parser = argparse.ArgumentParser(prog="lewtau netlist ring-core",
                                     description="Write the ring core of N delay cells, the first stage fed "
                                                 "crossed from the last.")
    parser.add_argument("design", help="sized delay cell design file, such as designs/delay_cell.toml")
    parser.add_argument("stages", help=f"number of delay cells in the ring, a whole number from {first} to {last}")
    parser.add_argument("output", help="subcircuit file to write, such as cells/ring_core_4.spice")
    arguments = parser.parse_args(argv)
    write(arguments.design, arguments.stages, arguments.output)
    return 0
