# ==============================================================================
# cli.py    command-line entry of lewtau
# ==============================================================================

import argparse
import importlib
import sys

from lewtau import LewtauError

# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

# Each step has one command and each cell one subcommand of it. An entry is
# "module" for its main(argv) or "module:function".
COMMANDS = {
    "size": ("size a cell from ngspice operating points into its design file", {
        "delay-cell":       ("lewtau.sizing.delay_cell", "size the delay cell from its start values"),
        "bias":             ("lewtau.sizing.bias", "size the bias cell against the sized delay cell"),
        "out-buffer":       ("lewtau.sizing.out_buffer", "size the output buffer against the ring frequency"),
        "mim":              ("lewtau.sizing.mim", "add a transient run of the extracted ring4 to the MiM record"),
    }),
    "netlist": ("write a subcircuit from its design file", {
        "delay-cell":       ("lewtau.netlist.delay_cell", "write cells/delay_cell.spice"),
        "ring-core":        ("lewtau.netlist.ring_core", "write cells/ring_core_N.spice for N = 2 to 6"),
        "bias":             ("lewtau.netlist.bias", "write cells/bias.spice"),
        "out-buffer":       ("lewtau.netlist.out_buffer", "write cells/out_buffer.spice"),
        "ring":             ("lewtau.netlist.ring", "write cells/ringN.spice for N = 2 to 6"),
        "nodeset":          ("lewtau.netlist.nodeset", "write the benches' bias nodesets for ring4"),
    }),
    "layout": ("write the Magic script of a cell layout, or tile a block from the leaf layouts", {
        "delay-cell":       ("lewtau.layout.delay_cell", "write the delay cell script"),
        "bias":             ("lewtau.layout.bias", "write the bias cell script"),
        "out-buffer":       ("lewtau.layout.out_buffer", "write the output buffer script"),
        "out-buffer-dummy": ("lewtau.layout.out_buffer:main_dummy", "write the dummy pair script"),
        "ring":             ("lewtau.layout.tiler", "place and wire ringN from the leaf GDS into its GDS"),
        "ideal-supplies":   ("lewtau.layout.supplies", "join the supply pieces of an extracted netlist"),
    }),
    "floorplan": ("print a block floor plan from its leaf layouts", {
        "ring":             ("lewtau.layout.floorplan", "print the floor plan of ringN and judge its area"),
    }),
    "ring": ("ring predictions for N = 2 to 6", {
        "predict":          ("lewtau.study.predict:declare", "print the declared predictions at a corner"),
        "factor":           ("lewtau.ring", "print the large-signal factor F(m)"),
    }),
    "study": ("run an own study and print its table", {
        "ring4-ideal-tail": ("lewtau.study.delay_cell", "extracted delay cells in a ring with an ideal tail"),
        "capacitance":      ("lewtau.study.capacitance", "operating-point capacitances against Y parameters"),
        "bias":             ("lewtau.study.bias", "bias operating points, loops, power-up and replica offset"),
        "budget":           ("lewtau.study.budget", "ring4 supply current by block against the budget"),
        "buffer":           ("lewtau.study.buffer", "output buffer alone at every corner and both supplies"),
        "enable":           ("lewtau.study.enable", "ring4 enable sequence, power-up with EN high and reltol"),
        "resistor-tc":      ("lewtau.study.resistor_tc", "ring4 drift with the stated res_xhigh_po coefficients"),
    }),
    "predict": ("print the predictor proof tables against ngspice", "lewtau.study.predict"),
    "times": ("print the wall time of each sign-off check from its report", "lewtau.report"),
}


def entry(target):
    module, _, function = target.partition(":")
    return getattr(importlib.import_module(module), function or "main")


def parser_of(commands):
    parser = argparse.ArgumentParser(prog="lewtau", description="Sizing tool and ring compiler for differential "
                                                                "ring oscillators on SKY130.")
    steps = parser.add_subparsers(dest="command", required=True, metavar="command")
    for name, (text, cells) in commands.items():
        step = steps.add_parser(name, help=text, description=text, add_help=isinstance(cells, dict))
        if isinstance(cells, dict):
            subcommands = step.add_subparsers(dest="cell", required=True, metavar="cell")
            for cell, (_, cell_text) in cells.items():
                subcommands.add_parser(cell, help=cell_text, add_help=False)
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    command = COMMANDS.get(argv[0]) if argv else None
    cells = command[1] if command else None
    if command is None or (isinstance(cells, dict) and (len(argv) < 2 or argv[1] not in cells)):
        parser_of(COMMANDS).parse_args(argv[:2] or ["--help"])
        return 2

    target, rest = (cells[argv[1]][0], argv[2:]) if isinstance(cells, dict) else (cells, argv[1:])
    try:
        return entry(target)(rest) or 0
    except LewtauError as error:
        print(f"lewtau: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"lewtau: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
