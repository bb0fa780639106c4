# ==============================================================================
# supplies.py    extracted netlist with ideal supply nets
# ==============================================================================

import argparse
from pathlib import Path

from lewtau import LewtauError

SUPPLIES = ("VDD", "VSS")

# Magic's resistance extraction splits a net into pieces named NET__suffix.
# On ring4 the tap rings and substrate contacts leave about 61,000 resistors
# on VSS and 900 on VDD, which make one 100 ns osc run take about an hour, so
# the simulated netlist joins every supply piece into its port and drops the
# resistors and capacitors that then run from a supply to itself.


def supply_of(node, supplies):
    for supply in supplies:
        if node == supply or node.startswith(supply + "__"):
            return supply
    return None


def join_supplies(text, supplies=SUPPLIES):
    """The netlist with every supply piece joined into its port; returns (text, dropped R, dropped C)."""
    lines, dropped = [], {"R": 0, "C": 0}
    inside = found = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = found = True
            missing = [supply for supply in supplies if supply not in words[2:]]
            if missing:
                raise LewtauError(f"subcircuit {words[1]} has no port {', '.join(missing)}")
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "RCrc":
            if len(words) < 4:
                raise LewtauError(f"cannot read the element line {line.strip()!r}")
            ends = [supply_of(node, supplies) for node in words[1:3]]
            if ends[0] and ends[0] == ends[1]:
                dropped[words[0][0].upper()] += 1
                continue
            if words[0][0] in "Rr" and (ends[0] or ends[1]):
                raise LewtauError(f"resistor {words[0]} joins supply {ends[0] or ends[1]} to another net")
            words[1:3] = [supply or node for supply, node in zip(ends, words[1:3])]
            line = " ".join(words)
        elif inside and words and words[0][0] in "Xx":
            nets = [word for word in words[1:] if "=" not in word][:-1]
            line = " ".join([words[0]] + [supply_of(net, supplies) or net for net in nets]
                            + words[1 + len(nets):])
        lines.append(line)
    if not found:
        raise LewtauError("the netlist holds no .subckt")
    return "\n".join(lines) + "\n", dropped["R"], dropped["C"]


def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau layout ideal-supplies",
                                     formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                     description="Join the supply pieces of an extracted netlist into their ports, "
                                                 "for the simulated netlist of a block.")
    parser.add_argument("extracted", help="netlist that signoff extract wrote, such as build/extracted/ring4.spice")
    parser.add_argument("output", help="netlist to write, such as build/extracted/ring4_sim.spice")
    parser.add_argument("--supplies", nargs="+", default=list(SUPPLIES), help="supply ports")
    arguments = parser.parse_args(argv)
    source = Path(arguments.extracted)
    if not source.is_file():
        raise LewtauError(f"extracted netlist {source} does not exist (run signoff extract first)")
    text, resistors, capacitors = join_supplies(source.read_text(), tuple(arguments.supplies))
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    header = (f"* Written by lewtau layout ideal-supplies from {source.as_posix()}: supply pieces joined into "
              f"{', '.join(arguments.supplies)}, {resistors} resistors and {capacitors} capacitors dropped\n")
    output.write_text(header + text)
    print(f"ideal-supplies: {resistors} resistors and {capacitors} capacitors within "
          f"{', '.join(arguments.supplies)} dropped, {output} written")
    return 0
