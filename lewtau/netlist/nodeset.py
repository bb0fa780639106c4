# ==============================================================================
# nodeset.py    bench nodesets of the ring's bias working point
# ==============================================================================

import argparse
import re
from pathlib import Path

from lewtau import LewtauError, files
from lewtau.schematic import body

DESIGN = files.ROOT / "designs" / "bias.toml"
RING   = files.ROOT / "cells" / "ring4.spice"
BIAS   = files.ROOT / "cells" / "bias.spice"
DELAY  = files.ROOT / "designs" / "delay_cell.toml"
OUTPUT = files.ROOT / "benches" / "ring4_nodeset.spice"

# The bench instance of the ring
INSTANCE = "xdut"

# Working points at the two ends of the supply range, both tt at 27 C
LOW_POINT, LOW_VDD   = "tt_p27_162", 1.62
HIGH_POINT, HIGH_VDD = "tt_p27_198", 1.98

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)

# Standby nets of the ring, EN low, as (offset, slope) in vdd: every output
# at VDD except the held one, one swing below, with the mid node of its load
# at the res_xhigh_po share of the swing. The values are those of a tt .op at
# 27 C to within about 20 mV; a nodeset needs no more. Without them, gmin
# stepping drove the delay cells' load resistors into the res_xhigh_po
# spurious state at ss, 125 C, 1.98 V even with the bias nets set.
SWING_V       = 0.4
STAGE_NETS    = {"tail": (-0.41, 1.0), "src": (0.63, 0.0)}
BUFFER_NETS   = {"d": (0.0, 1.0), "x": (0.0, 1.0), "s": (-0.36, 1.0), "st": (0.6, 0.0), "y": (0.0, 0.0),
                 "w": (0.41, 0.0), "z": (0.0, 1.0), "zn": (0.03, 0.0), "hg": (0.0, 1.0), "hn": (0.0, 0.0),
                 "hs": (0.63, 0.0)}
DUMMY_NETS    = {"s": (-0.38, 1.0)}
STAGE_PORTS   = ("VDD", "VSS", "EN", "VBN", "INP", "INN", "OUTP", "OUTN")
BUFFER_PORTS  = ("VDD", "VSS", "EN", "BGOOD", "VBN", "INP", "INN", "HOLD", "OUT")


def subckt_ports(text, name):
    for line in text.splitlines():
        match = SUBCKT.match(line.strip())
        if match and match.group(1).lower() == name.lower():
            return match.group(2).split()
    raise LewtauError(f"no .subckt {name} in the netlist")


def bias_instance(text, ports):
    """Instance name of the bias in a ring netlist and the ring net on each bias port."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1].lower() == "bias":
            found.append(words)
    if len(found) != 1:
        raise LewtauError(f"the ring netlist holds {len(found)} bias instances, not one")
    words = found[0]
    nets = words[1:-1]
    if len(nets) != len(ports):
        raise LewtauError(f"bias instance {words[0]} has {len(nets)} nets for {len(ports)} ports")
    return words[0].lower(), {port.lower(): net.lower() for port, net in zip(ports, nets)}


def instances(text, model):
    """(instance, nets) of every instance of a subcircuit in the ring netlist."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1].lower() == model:
            found.append((words[0].lower(), [net.lower() for net in words[1:-1]]))
    return found


def standby_entries(ring_text, share, instance=INSTANCE):
    """(node, offset, slope) of the stage, buffer and dummy nets with EN low."""
    stages = instances(ring_text, "delay_cell")
    buffers = instances(ring_text, "out_buffer")
    if not stages:
        raise LewtauError("the ring netlist holds no delay_cell instance")
    if len(buffers) != 1 or len(buffers[0][1]) != len(BUFFER_PORTS):
        raise LewtauError("the ring netlist must hold one out_buffer instance with its nine ports")
    for name, nets in stages:
        if len(nets) != len(STAGE_PORTS):
            raise LewtauError(f"delay cell {name} has {len(nets)} nets, not {len(STAGE_PORTS)}")
    buffer, buffer_nets = buffers[0]
    held = buffer_nets[BUFFER_PORTS.index("HOLD")]

    rows, outputs = [], {}
    for name, nets in stages:
        ports = dict(zip(STAGE_PORTS, nets))
        for output, mid in (("OUTP", "midp"), ("OUTN", "midn")):
            drop = SWING_V if ports[output] == held else 0.0
            outputs[ports[output]] = (-drop, 1.0)
            rows.append((f"{instance}.{name}.{mid}", -drop * (1 - share), 1.0))
        rows += [(f"{instance}.{name}.{net}", *values) for net, values in STAGE_NETS.items()]
    if held not in outputs:
        raise LewtauError(f"the hold net {held} is no stage output")
    rows += [(f"{instance}.{net}", *values) for net, values in sorted(outputs.items())]
    rows += [(f"{instance}.{buffer}.{net}", *values) for net, values in BUFFER_NETS.items()]
    for name, _ in instances(ring_text, "out_buffer_dummy"):
        rows += [(f"{instance}.{name}.{net}", *values) for net, values in DUMMY_NETS.items()]
    return rows


def high_po_joints(text):
    """Bias nets that join two res_high_po pieces and nothing else.

    The layout joins such pieces inside one resistor block, so the net has no
    name in the extracted netlist, and a linear resistor needs no nodeset.
    """
    ends = {}
    for words in body(text, "bias"):
        plain = [word for word in words[1:] if "=" not in word]
        model, nets = plain[-1], [net.lower() for net in plain[:-1]]
        terminals = nets[:2] if "res_" in model else nets
        for net in terminals:
            ends.setdefault(net, []).append(model)
    return {net for net, models in ends.items()
            if len(models) == 2 and all(model.endswith("res_high_po") for model in models)}


def stored_point(design, key):
    table = design.get("working_point", {}).get(key)
    if not table:
        raise LewtauError(f"bias design holds no working point {key}; run make size-bias")
    values = {}
    for net, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LewtauError(f"[working_point.{key}] {net} must be a number, not {value!r}")
        values[net.lower()] = float(value)
    return values


def entries(design, ring_text, bias_text, instance=INSTANCE):
    """(node, offset, slope) of every stored bias net, linear in the supply."""
    bias, port_nets = bias_instance(ring_text, subckt_ports(bias_text, "bias"))
    low = stored_point(design, LOW_POINT)
    high = stored_point(design, HIGH_POINT)
    if set(low) != set(high):
        raise LewtauError(f"working points {LOW_POINT} and {HIGH_POINT} do not hold the same nets")

    joints = high_po_joints(bias_text)
    rows = []
    for net in sorted(low):
        if net in ("vdd", "vss") or net in joints:
            continue
        slope = (high[net] - low[net]) / (HIGH_VDD - LOW_VDD)
        offset = low[net] - slope * LOW_VDD
        node = f"{instance}.{port_nets[net]}" if net in port_nets else f"{instance}.{bias}.{net}"
        rows.append((node, offset, slope))
    return rows


def text(design, ring_text, bias_text, source, share):
    rows = entries(design, ring_text, bias_text) + standby_entries(ring_text, share)
    width = max(len(node) for node, _, _ in rows) + 4
    lines = [
        "* " + "=" * 78,
        "* ring4_nodeset.spice    nodesets of the bias working point",
        "* " + "=" * 78,
        f"* Generated by lewtau.netlist from {source}; do not edit.",
        f"* Each value is linear in vdd through the stored working points {LOW_POINT} and",
        f"* {HIGH_POINT}. They keep the first operating point out of the res_xhigh_po",
        "* spurious state and out of the bias's zero-current state. The stage, buffer",
        "* and dummy nets follow at their standby values with EN low.",
        "",
    ]
    for node, offset, slope in rows:
        offset, slope = round(offset, 6) + 0.0, round(slope, 6) + 0.0
        lines.append(f".nodeset {f'v({node})':<{width}}= {{{offset:.6f}{slope:+.6f}*vdd}}")
    return "\n".join(lines) + "\n"


def load_share(delay_design):
    """Share of res_high_po in the load, from the delay cell's sized design."""
    value = delay_design.get("prediction", {}).get("share_high")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1:
        raise LewtauError(f"delay cell design has no usable [prediction] share_high: {value!r}")
    return float(value)


def write(design_path=DESIGN, output_path=OUTPUT, ring_path=RING, bias_path=BIAS, delay_path=DELAY):
    """Write the nodeset include; nothing is written when an input is bad."""
    ring_path, bias_path = Path(ring_path), Path(bias_path)
    for path in (ring_path, bias_path):
        if not path.is_file():
            raise LewtauError(f"netlist {path} does not exist")
    source = (f"{files.source_name(design_path)}, {files.source_name(delay_path)}, "
              f"{files.source_name(ring_path)} and {files.source_name(bias_path)}")
    share = load_share(files.read_design(delay_path))
    body = text(files.read_design(design_path), ring_path.read_text(), bias_path.read_text(), source, share)
    return files.write_text(output_path, body)


def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau netlist nodeset",
                                     description="Write the bench nodesets of ring4: the bias working point and "
                                                 "the standby nets of the stages, buffer and dummies.")
    parser.add_argument("design", help="sized bias design file, such as designs/bias.toml")
    parser.add_argument("output", help="include file to write, such as benches/ring4_nodeset.spice")
    parser.add_argument("--ring", default=str(RING), help="ring netlist that places the bias (cells/ring4.spice)")
    parser.add_argument("--bias", default=str(BIAS), help="bias netlist (cells/bias.spice)")
    parser.add_argument("--delay", default=str(DELAY), help="delay cell design (designs/delay_cell.toml)")
    arguments = parser.parse_args(argv)
    write(arguments.design, arguments.output, arguments.ring, arguments.bias, arguments.delay)
    return 0
