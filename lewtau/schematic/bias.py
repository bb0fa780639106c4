# ==============================================================================
# bias.py    schematic of the delta-VBE bias cell
# ==============================================================================

from lewtau import LewtauError
from lewtau.schematic import diffusion, positive, render as render_template, snap, whole

TEMPLATE = "bias.spice.j2"
OWNER    = "bias design"

# Resistor names, ends and instance prefixes
RESISTORS = {
    "r1":           ("B", "E2", "XR1"),
    "r2a_top":      ("A", "TA", "XR2AT"),
    "r2a_middle":   ("TA", "SA", "XR2AM"),
    "r2a_bottom":   ("SA", "VSS", "XR2AB"),
    "r2b_top":      ("B", "TB", "XR2BT"),
    "r2b_middle":   ("TB", "SB", "XR2BM"),
    "r2b_bottom":   ("SB", "VSS", "XR2BB"),
    "r_ref":        ("VDD", "VREF", "XRR"),
    "sense":        ("TS", "VSS", "XRS"),
}

# Start-up device keys of the design file
STARTUP_KEYS = ("pair_w", "pair_l", "tail_w", "tail_l", "mirror_w", "mirror_l", "hysteresis_w", "hysteresis_l",
                "release_w", "release_l", "leak_w", "leak_l", "inject_w", "inject_l", "hold_w", "hold_l",
                "fade_w", "fade_l", "flag_pw", "flag_nw", "flag_l", "detect_w", "detect_l")


def resistor_lines(name, first, last, prefix, values):
    """Instance lines of one resistor from its design entry."""
    if values["segments"] == 0:
        return [f"{prefix} {first} {last} VSS sky130_fd_pr__res_xhigh_po "
                f"W={values['xhigh_w']} L={values['xhigh_l']}"]
    nodes = [f"{prefix[1:]}_{index}" for index in range(values["segments"])] + [last]
    lines = [f"{prefix}X {first} {nodes[0]} VSS sky130_fd_pr__res_xhigh_po W={values['xhigh_w']} L={values['xhigh_l']}"]
    for index in range(values["segments"]):
        lines.append(f"{prefix}H{index} {nodes[index]} {nodes[index + 1]} VSS sky130_fd_pr__res_high_po "
                     f"W={values['high_w']} L={values['high_l']}")
    return lines


def context(design, probes=(), source="designs/bias.toml"):
    """Template context of the bias cell; probes names the ports of a study variant."""
    mirror = positive(design, "mirror", ["w", "l", "small_w", "small_l", "branch_fingers", "diode_fingers",
                                          "tail_fingers"], OWNER)
    whole(mirror, "mirror", ["branch_fingers", "diode_fingers", "tail_fingers"])
    mirror["diffusion"] = diffusion(mirror["w"])
    mirror["small_diffusion"] = diffusion(mirror["small_w"])
    core_amp = positive(design, "core_amp", ["pair_w", "pair_l", "pair_ratio", "load_w", "load_l", "output_fingers"],
                        OWNER)
    whole(core_amp, "core_amp", ["output_fingers"])
    core_amp["pair_b_w"] = snap(core_amp["pair_w"] * core_amp["pair_ratio"])
    core_amp["pair_b_diffusion"] = diffusion(core_amp["pair_b_w"])
    core_amp["pair_diffusion"] = diffusion(core_amp["pair_w"])
    core_amp["load_diffusion"] = diffusion(core_amp["load_w"])
    nbias = positive(design, "nbias", ["w", "l", "diode_fingers", "ref_fingers", "tail_fingers"], OWNER)
    whole(nbias, "nbias", ["diode_fingers", "ref_fingers", "tail_fingers"])
    nbias["diffusion"] = diffusion(nbias["w"])
    replica = positive(design, "replica", ["pair_w", "pair_l", "tail_w", "tail_l", "tail_series", "switch_w",
                                            "switch_l", "loads"], OWNER)
    whole(replica, "replica", ["loads", "tail_series"])
    replica["tail_nodes"] = ["RT", *[f"RT{finger}" for finger in range(1, replica["tail_series"])], "RSW"]
    for part in ("pair", "tail", "switch"):
        replica[f"{part}_diffusion"] = diffusion(replica[f"{part}_w"])
    replica["nodes"] = ["VDD", *[f"RL{unit}" for unit in range(1, replica["loads"])], "VRP"]
    replica_amp = positive(design, "replica_amp", ["pair_w", "pair_l", "load_w", "load_l", "mirror_w", "mirror_l"],
                           OWNER)
    for part in ("pair", "load", "mirror"):
        replica_amp[f"{part}_diffusion"] = diffusion(replica_amp[f"{part}_w"])
    startup = positive(design, "startup", list(STARTUP_KEYS), OWNER)
    for part in ("pair", "tail", "mirror", "hysteresis", "release", "leak", "inject", "hold", "fade", "detect"):
        startup[f"{part}_diffusion"] = diffusion(startup[f"{part}_w"])
    startup["flag_pdiffusion"] = diffusion(startup["flag_pw"])
    startup["flag_ndiffusion"] = diffusion(startup["flag_nw"])
    load = positive(design, "load", ["xhigh_w", "xhigh_l", "high_w", "high_l"], OWNER)

    if "resistors" not in design:
        raise LewtauError("bias design has no [resistors] section")
    resistors = []
    for name, (first, last, prefix) in RESISTORS.items():
        values = design["resistors"].get(name)
        if values is None:
            raise LewtauError(f"bias design has no [resistors.{name}]")
        positive({f"resistors.{name}": values}, f"resistors.{name}",
                 ["xhigh_w", "xhigh_l", "high_w", "high_l", "segments"], OWNER)
        whole(values, name, ["segments"])
        resistors.append({"name": name, "pieces": resistor_lines(name, first, last, prefix, values)})
    caps = {"a": positive(design.get("caps", {}), "a", ["w", "l"], OWNER)}
    for name in ("x1", "vbn", "cgood"):
        caps[name] = positive(design.get("caps", {}), name, ["w", "l", "fingers"], OWNER)
        whole(caps[name], f"caps.{name}", ["fingers"])
        caps[name]["diffusion"] = diffusion(caps[name]["w"])

    unknown = set(probes) - {"X1", "X1L", "VBNA"}
    if unknown:
        raise LewtauError(f"unknown probe ports {sorted(unknown)}")
    return {
        "mirror": mirror, "core_amp": core_amp, "nbias": nbias, "replica": replica,
        "replica_amp": replica_amp, "startup": startup, "load": load, "resistors": resistors,
        "caps": caps, "probes": list(probes),
        "x1_load": "X1L" if "X1L" in probes else "X1",
        "vbn_drive": "VBNA" if "VBNA" in probes else "VBN",
        "source": source,
    }


def render(design, probes=(), source="designs/bias.toml"):
    text = render_template(TEMPLATE, context(design, probes, source))
    if probes:
        text = text.replace(".subckt bias ", ".subckt bias_probe ").replace(".ends bias", ".ends bias_probe")
    return text


def devices(text):
    """(instance, model) of every MOSFET in a rendered cell."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            found.append((words[0].lower(), model))
    return found


def nodes(text):
    """Nets of the subcircuit body, ports VDD and VSS left out."""
    found = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "X" and not line.startswith(".subckt"):
            found.update(word for word in words[1:] if "=" not in word and not word.startswith("sky130_fd_pr__"))
    return sorted(found - {"VDD", "VSS"})
