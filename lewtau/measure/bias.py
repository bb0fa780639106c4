# ==============================================================================
# bias.py    bias cell benches and their figures
# ==============================================================================

import math
import shutil
from pathlib import Path

from lewtau import LewtauError, kit, spice
from lewtau.measure import fill, waveform
from lewtau.measure.common import (BGOOD_FRACTION, JOBS, MARGIN_V, RAIL_V, VBN_V, inner, map_jobs, point_corner,
                                   port_name, stored_nodeset, within, working_point_key)
from lewtau.schematic import bias as schematic

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "study"
OP_DECK = BENCHES / "bias_op.sp"
LOOP_DECK = BENCHES / "loop_stability.sp"
POWER_DECK = BENCHES / "power_up.sp"
REPLICA_DECK = BENCHES / "replica_offset.sp"
POWER_WAVES = "power_waves.raw"
DELAY_CELL = ROOT / "cells" / "delay_cell.spice"


# ------------------------------------------------------------------------------
# Points and bounds
# ------------------------------------------------------------------------------

SWING_V          = 0.4
PHASE_TARGET_DEG = 60.0

TEMPERATURES_C = (-40.0, 27.0, 125.0)
SUPPLIES_V     = (1.62, 1.98)
CORNERS        = ("tt", "ss", "ff", "sf", "fs")

BOLTZMANN_Q = 8.617333e-5

# Devices that are switches, logic or comparators, with the reason
EXEMPT = {
    "xmrs":   "replica enable switch, gate at VDD, in triode by design",
    "xmka":   "comparator pair, one side cut off in either state",
    "xmkb":   "comparator pair, one side cut off in either state",
    "xmkna":  "comparator mirror, follows the cut-off side",
    "xmknb0": "comparator output, at a rail in either state",
    "xmknb1": "comparator output, at a rail in either state",
    "xmkh":   "hysteresis switch, at a rail in either state",
    "xmgd":   "release switch, at a rail in either state",
    "xmlk":   "start-up pull-up, off or in triode once released",
    "xmsu":   "start-up injector, off once released",
    "xmcs":   "gate capacitance on ST, drain and source at VDD",
    "xmip":   "core-good inverter, off while CGOOD is high",
    "xmin":   "core-good inverter, in triode while CGOOD is high",
    "xmpv":   "VBN detector, a current comparator with its output at a rail in either state",
    "xmnv":   "VBN detector, in triode once VBN is good",
    "xmlp":   "detector inverter, logic",
    "xmln":   "detector inverter, logic",
    "xmap0":  "flag NAND, logic",
    "xmap1":  "flag NAND, logic",
    "xman0":  "flag NAND, logic",
    "xman1":  "flag NAND, logic",
    "xmbp":   "flag inverter, logic",
    "xmbn":   "flag inverter, logic",
}

BRANCH_UA        = (3.5, 7.5)
PTAT_UA          = (1.4, 4.0)
PTAT_RATIO       = (1.1, 1.45)
SWING_ERROR      = 0.05
PHASE_FLOOR_DEG  = 45.0
RAMP_S           = 5e-6
SETTLE_S         = 10e-6
CHECK_S          = 2e-6
SETTLE_V         = 1e-3
OP_STEP_S        = 10e-9
INPUT_DROP_V     = 0.8
POWER_STOP_S     = 10e-6
POWER_STEP_S     = 2e-9
POWER_LATE_S     = 3e-6
STEADY_V         = 10e-3
SPREAD_LIMIT     = 0.04
SEEDS            = 5

POWER_TEMPS_C = (-40.0, 125.0)

# A corner where a loop misses the 60 degree target must have its reason here
MISS_REASONS = {}

LOOPS = {
    "core":    {"probes": ("X1", "X1L"), "drive": "X1", "load": "X1L"},
    "replica": {"probes": ("VBNA",), "drive": "VBNA", "load": "VBN"},
}


# MOS capacitors, drain and source on the bulk, by instance prefix
EXEMPT_PREFIXES = {
    "xmcv": "VBN compensation capacitor, drain and source at VSS",
    "xmcx": "X1 compensation capacitor, drain and source at VSS",
    "xmcg": "CGOOD capacitor, drain and source at VSS",
}


def exempt(name):
    return name in EXEMPT or any(name.startswith(prefix) for prefix in EXEMPT_PREFIXES)


def thermal_voltage(temp_c):
    return BOLTZMANN_Q * (temp_c + 273.15)


def resistances(design):
    return {name: design["resistors"][name]["ohms"] for name in schematic.RESISTORS}


# ------------------------------------------------------------------------------
# Deck fields
# ------------------------------------------------------------------------------

def device_names(text, prefix="x1"):
    return [(f"{prefix}.{name}", model) for name, model in schematic.devices(text)]


def saves_and_prints(text, prefix="x1", nets=None, extra=(), indexed=True):
    """save and print lines of the nodes, MOSFET values and PNP emitter currents."""
    saves, prints = [], []
    index = "[n]" if indexed else ""
    for device, model in device_names(text, prefix):
        for key in ("vds", "vdsat", "id"):
            saves.append(f"{inner(device, model)}[{key}]")
    for unit in ["xqa", *[f"xqb{index}" for index in range(8)]]:
        saves.append(f"{inner(f'{prefix}.{unit}', 'sky130_fd_pr__pnp_05v5_w3p40l3p40')}[ie]")
    nets = schematic.nodes(text) if nets is None else nets
    prints.append(f"print i(vdd){index}")
    for net in nets:
        prints.append(f"print v({port_name(net, prefix)}){index}")
    prints += [f"print {save}{index}" for save in saves]
    prints += [f"print {name}" for name in extra]
    return " ".join(saves), "\n".join(prints)


def zero_nodeset(text, prefix="x1"):
    return ".nodeset " + " ".join(f"v({port_name(net, prefix)})=0" for net in schematic.nodes(text))


def cell_nodeset(cells, vdd):
    """Rough nodesets of steered delay cells: (instance, OUTP node, OUTN node)."""
    entries = []
    for instance, outp, outn in cells:
        entries += [f"v({outp})={vdd:.3f}", f"v({outn})={vdd - 0.4:.3f}",
                    f"v({instance}.midp)={vdd:.3f}", f"v({instance}.midn)={vdd - 0.13:.3f}",
                    f"v({instance}.tail)={max(vdd - 0.9, 0.2):.3f}", f"v({instance}.src)=0.015"]
    return " ".join(entries)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def values(records, text, prefix="x1"):
    """Nodes, MOSFET (vds, vdsat, id) and PNP currents from one block of records."""
    def get(key):
        key = key.lower()
        for suffix in ("[n]", ""):
            if key + suffix in records:
                return records[key + suffix]
        raise LewtauError(f"ngspice printed no value for {key}")

    result = {"nodes": {}, "devices": {}, "pnp": {}, "supply": get("i(vdd)")}
    for net in schematic.nodes(text):
        result["nodes"][net.lower()] = get(f"v({port_name(net, prefix)})")
    for device, model in device_names(text, prefix):
        name = device.split(".", 1)[1]
        result["devices"][name] = tuple(get(f"{inner(device, model)}[{key}]") for key in ("vds", "vdsat", "id"))
    for unit in ["xqa", *[f"xqb{index}" for index in range(8)]]:
        result["pnp"][unit] = get(f"{inner(f'{prefix}.{unit}', 'sky130_fd_pr__pnp_05v5_w3p40l3p40')}[ie]")
    return result


def margins(devices):
    """VDS - VDSAT of every MOSFET, both in the device's own polarity."""
    found = {}
    for name, (vds, vdsat, _) in devices.items():
        if vds < -1e-3 and not exempt(name):
            raise LewtauError(f"{name} runs with source and drain swapped (VDS = {vds:.3g} V)")
        found[name] = vds - vdsat
    return found


def figures(result, design, temp, vdd):
    """The reported figures of one bias operating point."""
    nodes = result["nodes"]
    devices = result["devices"]
    for net, value in nodes.items():
        if not -RAIL_V <= value <= vdd + RAIL_V:
            raise LewtauError(f"node {net} is at {value:.4g} V, outside the supply rails: "
                              "ngspice has landed in the res_xhigh_po spurious state")
    fingers = design["mirror"]["branch_fingers"]
    branch = sum(devices[f"xmpb{index}"][2] for index in range(fingers))
    ptat = sum(result["pnp"][f"xqb{index}"] for index in range(8))
    delta = nodes["b"] - nodes["e2"]
    found = margins(devices)
    checked = {name: value for name, value in found.items() if not exempt(name)}
    low = min(checked, key=checked.get)
    return {
        "branch_ua": branch * 1e6,
        "ptat_ua": ptat * 1e6,
        "ptat_ratio": delta / (thermal_voltage(temp) * math.log(8)),
        "swing": vdd - nodes["vref"],
        "vbn": nodes["vbn"],
        "bgood": nodes["bgood"],
        "supply_ua": -result["supply"] * 1e6,
        "budget": budget(devices, design),
        "margins": found,
        "worst_margin": checked[low],
        "worst_device": low,
    }


def budget(devices, design):
    """Supply current by block, uA, as architecture section 6 splits it."""
    def total(prefixes):
        return sum(value[2] for name, value in devices.items() if any(name.startswith(p) for p in prefixes)) * 1e6
    return {
        "core_and_reference": total(["xmpa", "xmpb", "xmpr", "xmnr"]),
        "amplifiers": total(["xmpd", "xmpt", "xmrpa", "xmrpb", "xmrpo", "xmrpm"]),
        "replica": total(["xmrt0"]),
        "startup_and_flag": total(["xmps", "xmpk", "xmlk", "xmsu", "xmip", "xmpv"]),
    }


def op_failures(row):
    """Bound failures of one operating point row."""
    found = []
    if row["worst_margin"] < MARGIN_V:
        found.append(f"{row['worst_device']} margin {row['worst_margin']:.3f} V < {MARGIN_V} V")
    for key, bounds, unit, scale in (("branch_ua", BRANCH_UA, "uA", 1), ("ptat_ua", PTAT_UA, "uA", 1),
                                     ("ptat_ratio", PTAT_RATIO, "", 1), ("vbn", VBN_V, "V", 1)):
        if not within(row[key], bounds):
            found.append(f"{key} {row[key] * scale:.3f} {unit} outside {bounds[0]} to {bounds[1]}")
    if row["bgood"] < BGOOD_FRACTION * row["vdd"]:
        found.append(f"BGOOD {row['bgood']:.3f} V is not high")
    return found


# ------------------------------------------------------------------------------
# Operating point runs
# ------------------------------------------------------------------------------

def cell_text(design, folder, probes=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = schematic.render(design, probes)
    (folder / "bias.spice").write_text(text)
    return text


def op_run(design, corner_name, temp, vdd, mode, folder):
    """One bias_op.sp run; mode 0 sweeps the supply from 0 V, mode 1 starts at the working point."""
    folder = Path(folder)
    corner = point_corner(corner_name, temp, vdd)
    text = cell_text(design, folder)
    if mode == 0:
        nodeset = zero_nodeset(text)
        supply = f"PWL(0 0 {RAMP_S:g} {vdd:g})"
        saves, prints = saves_and_prints(text, extra=("check_vref", "check_vbn"))
    else:
        nodeset = stored_nodeset(design, temp, vdd, lambda net: [port_name(net)])
        supply = f"{vdd:g}"
        saves, prints = saves_and_prints(text, indexed=False)
    stop = RAMP_S + SETTLE_S
    deck = fill(OP_DECK, {
        "models": "\n".join(kit.model_lines(corner)), "temp": f"{temp:g}", "cell": "bias.spice",
        "supply": supply, "nodeset": nodeset, "saves": saves, "prints": prints, "mode": str(mode),
        "step": f"{OP_STEP_S:g}", "stop": f"{stop:g}", "check": f"{stop - CHECK_S:g}",
    })
    log = spice.run(deck, folder, "bias_op", expect=(spice.BEGIN, spice.END))
    records = spice.records(log)
    result = values(records, text)
    if mode == 0:
        settle = max(abs(records["check_vref"] - result["nodes"]["vref"]),
                     abs(records["check_vbn"] - result["nodes"]["vbn"]))
        if settle > SETTLE_V:
            raise LewtauError(f"the supply ramp has not settled: VREF or VBN still moves {settle * 1e3:.2f} mV "
                              f"in the last {CHECK_S * 1e6:g} us")
    row = figures(result, design, temp, vdd)
    row.update({"corner": corner_name, "temp": temp, "vdd": vdd, "mode": mode, "nodes": result["nodes"],
                "pnp": result["pnp"]})
    return row


def _op_job(arguments):
    return op_run(*arguments)


def points():
    return [(corner, temp, vdd) for corner in CORNERS for temp in TEMPERATURES_C for vdd in SUPPLIES_V]


def tt_sweep(design, folder, jobs=JOBS):
    folder = Path(folder)
    items = [(design, "tt", temp, 1.8, 0, folder / f"t{temp:g}") for temp in TEMPERATURES_C]
    return map_jobs(_op_job, jobs, items)


def margin_sweep(design, folder, jobs=JOBS, store=False):
    """Mode 0 runs at every corner, temperature and supply; store keys the tt rows for nodesets."""
    folder = Path(folder)
    items = [(design, corner, temp, vdd, 0, folder / f"{corner}_{temp:g}_{vdd:g}") for corner, temp, vdd in points()]
    if store:
        extra = [(27.0, 1.8), (-40.0, 1.62), (125.0, 1.98), (125.0, 1.62), (-40.0, 1.98)]
        items += [(design, "tt", temp, vdd, 0, folder / f"tt_{temp:g}_{vdd:g}") for temp, vdd in extra
                  if (temp, vdd) not in [(t, v) for t in TEMPERATURES_C for v in SUPPLIES_V]]
    rows = map_jobs(_op_job, jobs, items)
    if store:
        for row in rows:
            if row["corner"] == "tt":
                row["key"] = working_point_key(row["temp"], row["vdd"])
    return rows


def loop_points(design, folder, jobs=JOBS):
    """Operating points with full device records at the loop corners, for the estimates."""
    items = [(design, name, Path(folder) / name) for name in CORNERS]
    return map_jobs(_loop_point_job, jobs, items)


def _loop_point_job(arguments):
    design, name, folder = arguments
    corner = kit.corner(name)
    row = op_run(design, name, corner.temp, corner.vdd, 0, folder / "sweep")
    text = cell_text(design, folder / "op")
    nodeset = ".nodeset " + " ".join(f"v({port_name(net)})={value:.6f}" for net, value in row["nodes"].items())
    circuit = "\n".join([f'.include "{folder / "op" / "bias.spice"}"', f"VDD VDD 0 {corner.vdd}",
                         "X1 VDD 0 VBN BGOOD VREF bias", nodeset])
    names = [device for device, _ in device_names(text)]
    point = spice.operating_point(circuit, corner, names, folder / "op")
    currents = {"qa": row["pnp"]["xqa"], "qb": sum(row["pnp"][f"xqb{index}"] for index in range(8))}
    drop = corner.vdd - row["nodes"]["vrp"]
    return {"corner": name, "temp": corner.temp, "op": point, "currents": currents,
            "resistors": resistances(design), "r_replica": drop / point.devices["x1.xmrt0"].id}


def collect(items, runs, label, failures_of):
    """Rows of the completed runs, and every failure named after its run."""
    rows, failures = [], []
    for item, run in zip(items, runs):
        name = label(item)
        if isinstance(run, str):
            failures.append(f"{name}: {run}")
            continue
        failures += [f"{name}: {problem}" for problem in failures_of(run)]
        rows.append(run)
    return rows, failures


# ------------------------------------------------------------------------------
# Loop runs
# ------------------------------------------------------------------------------

def loop_run(design, loop, corner_name, folder):
    folder = Path(folder)
    corner = kit.corner(corner_name)
    spec = LOOPS[loop]
    cell_text(design, folder, spec["probes"])
    shutil.copyfile(DELAY_CELL, folder / "delay_cell.spice")
    vdd = corner.vdd

    def names(copy):
        def mapping(net):
            if net.upper() in ("VBN", "VREF", "BGOOD"):
                top = {"VBN": "vbn", "VREF": "vref", "BGOOD": "bg"}[net.upper()]
                found = [f"{top}{copy}"]
                if loop == "replica" and net.upper() == "VBN":
                    found.append(f"vbna{copy}")
                return found
            if loop == "core" and net.upper() == "X1":
                return [f"x1{copy}", f"x1l{copy}"]
            return [f"x{copy}.{net.lower()}"]
        return mapping

    nodeset = stored_nodeset(design, corner.temp, vdd, lambda net: names("v")(net) + names("i")(net))
    cells = [(f"xc{copy}{index}", f"p{copy}{index}", f"n{copy}{index}") for copy in "vi" for index in range(4)]
    nodeset += " " + cell_nodeset(cells, vdd)
    ports = {copy: " ".join(f"{port.lower()}{copy}" for port in spec["probes"]) for copy in "vi"}
    prints = "\n".join(f"print v({node})" for node in ("vbnv", "vbni", "vrefv", "vrefi", "bgv", "bgi",
                                                      "xv.a", "xv.b", "xi.a", "xi.b"))
    deck = fill(LOOP_DECK, {
        "models": "\n".join(kit.model_lines(corner)), "temp": f"{corner.temp:g}", "cell": "bias.spice",
        "delay_cell": "delay_cell.spice", "vdd": f"{vdd:g}", "input_low": f"{vdd - INPUT_DROP_V:g}",
        "ports_v": ports["v"], "ports_i": ports["i"],
        "drive_v": f"{spec['drive'].lower()}v", "load_v": f"{spec['load'].lower()}v",
        "drive_i": f"{spec['drive'].lower()}i", "load_i": f"{spec['load'].lower()}i",
        "nodeset": nodeset, "prints": prints,
    })
    log = spice.run(deck, folder, "loop", expect=(spice.BEGIN, spice.END))
    records = spice.records(log)
    check_loop_op(records, vdd)
    frequency, (gain,) = waveform.read_raw(folder / "loop_gain.raw", ["t"])
    unity, margin = waveform.phase_margin(frequency, gain)
    return {"loop": loop, "corner": corner_name, "dc_gain_db": 20 * math.log10(abs(gain[0])),
            "unity_mhz": unity / 1e6, "phase_margin": margin}


def check_loop_op(records, vdd):
    """Both copies of the bias must sit at a working point before the .ac."""
    for copy in "vi":
        vbn = records.get(f"v(vbn{copy})")
        bgood = records.get(f"v(bg{copy})")
        if vbn is None or bgood is None:
            raise LewtauError("the loop deck printed no operating point")
        if not within(vbn, VBN_V) or bgood < BGOOD_FRACTION * vdd:
            raise LewtauError(f"copy {copy} of the bias is not at its working point before the .ac "
                              f"(VBN {vbn:.3f} V, BGOOD {bgood:.3f} V)")
    for key, value in records.items():
        if not -RAIL_V <= value <= vdd + RAIL_V:
            raise LewtauError(f"{key} is {value:.4g} V, outside the rails, before the .ac")


def loop_failures(row):
    found = []
    reason = MISS_REASONS.get((row["loop"], row["corner"]))
    if row["phase_margin"] < PHASE_FLOOR_DEG:
        found.append(f"phase margin {row['phase_margin']:.1f} degrees is under {PHASE_FLOOR_DEG}")
    elif row["phase_margin"] < PHASE_TARGET_DEG and reason is None:
        found.append(f"phase margin {row['phase_margin']:.1f} degrees misses {PHASE_TARGET_DEG} "
                     "with no reason written down")
    return found


def _loop_job(arguments):
    try:
        return loop_run(*arguments)
    except LewtauError as error:
        return str(error)


def loop_study(design, folder, jobs=JOBS, loops=tuple(LOOPS)):
    items = [(design, loop, corner, Path(folder) / f"{loop}_{corner}") for loop in loops for corner in CORNERS]
    runs = map_jobs(_loop_job, jobs, items)
    return collect(items, runs, lambda item: f"{item[1]} loop at {item[2]}", loop_failures)


# ------------------------------------------------------------------------------
# Power-up runs
# ------------------------------------------------------------------------------

def power_run(design, seed, temp, vdd, folder):
    folder = Path(folder)
    corner = point_corner("tt", temp, vdd)
    text = cell_text(design, folder)
    saves, prints = saves_and_prints(text)
    deck = fill(POWER_DECK, {
        "models": "\n".join(kit.model_lines(corner, mismatch=True)), "seed": str(seed), "temp": f"{temp:g}",
        "cell": "bias.spice", "vdd": f"{vdd:g}", "nodeset": zero_nodeset(text), "saves": saves,
        "prints": prints, "step": f"{POWER_STEP_S:g}", "stop": f"{POWER_STOP_S:g}",
        "late": f"{POWER_STOP_S - POWER_LATE_S:g}",
    })

    # Waveforms left by an earlier run must never stand in for this one
    waves = folder / POWER_WAVES
    waves.unlink(missing_ok=True)
    log = spice.run(deck, folder, "power_up", expect=(spice.BEGIN, spice.END))
    row = power_figures(log, waves, text, design, temp, vdd)
    row["seed"] = seed
    return row


def power_figures(log, waves, text, design, temp, vdd):
    """Figures of one power-up run from its log and its waveform file."""
    records = spice.records(log)
    result = values(records, text)
    row = figures(result, design, temp, vdd)
    for key in ("bgood_low", "vref_low", "vref_high", "vbn_low", "vbn_high"):
        if key not in records:
            raise LewtauError(f"ngspice measured no {key}")

    # The supply ramps from 0 V, so BGOOD is measured against half the final supply
    time, (bgood,) = waveform.read_raw(waves, ["v(bgood)"])
    rises = waveform.rising_crossings(time, bgood, vdd / 2)

    row.update({"temp": temp, "vdd": vdd, "bgood_rises": len(rises),
                "bgood_rise_us": float(rises[0]) * 1e6 if len(rises) else None, "bgood_low": records["bgood_low"],
                "wander": max(records["vref_high"] - records["vref_low"], records["vbn_high"] - records["vbn_low"])})
    return row


def power_failures(row):
    found = []
    if row["bgood_rises"] == 0:
        found.append("BGOOD never rises through VDD / 2")
    elif row["bgood_rises"] > 1:
        found.append(f"BGOOD rises {row['bgood_rises']} times through VDD / 2, not once")
    if not within(row["branch_ua"], BRANCH_UA):
        found.append(f"branch current {row['branch_ua']:.2f} uA outside {BRANCH_UA[0]} to {BRANCH_UA[1]}")
    if row["bgood_low"] < BGOOD_FRACTION * row["vdd"]:
        found.append(f"BGOOD falls to {row['bgood_low']:.3f} V in the last {POWER_LATE_S * 1e6:g} us")
    if not within(row["vbn"], VBN_V):
        found.append(f"VBN {row['vbn']:.3f} V outside {VBN_V[0]} to {VBN_V[1]}")
    if row["wander"] > STEADY_V:
        found.append(f"VREF or VBN still moves {row['wander'] * 1e3:.1f} mV in the last {POWER_LATE_S * 1e6:g} us")
    return found


def _power_job(arguments):
    try:
        return power_run(*arguments)
    except LewtauError as error:
        return str(error)


def power_label(seed, temp, vdd):
    return f"seed {seed} at {temp:g} C {vdd} V"


def power_study(design, folder, jobs=JOBS, seeds=SEEDS):
    """Rows of the completed runs, every failure, and the runs by temperature and supply."""
    items = [(design, seed, temp, vdd, Path(folder) / f"s{seed}_{temp:g}_{vdd:g}")
             for seed in range(1, seeds + 1) for temp in POWER_TEMPS_C for vdd in SUPPLIES_V]
    runs = map_jobs(_power_job, jobs, items)
    rows, failures = collect(items, runs, lambda item: power_label(*item[1:4]), power_failures)
    groups = power_groups([item[1:4] for item in items], runs)
    for group in groups:
        failures += group["failures"]
    return rows, failures, groups


# ------------------------------------------------------------------------------
# Swing spread
# ------------------------------------------------------------------------------

def spread(swings):
    """Mean, sample sigma (n - 1) and sigma / mean of the swings."""
    count = len(swings)
    if count < 2:
        raise LewtauError(f"{count} completed runs, fewer than the 2 a sigma needs")
    mean = sum(swings) / count
    if not mean > 0:
        raise LewtauError(f"the mean swing {mean * 1e3:.1f} mV is not positive")
    sigma = math.sqrt(sum((swing - mean) ** 2 for swing in swings) / (count - 1))
    return mean, sigma, sigma / mean


def spread_label(temp, vdd):
    return f"swing spread at {temp:g} C {vdd:.2f} V"


def spread_failures(temp, vdd, swings):
    label = spread_label(temp, vdd)
    try:
        mean, sigma, ratio = spread(swings)
    except LewtauError as error:
        return [f"{label}: {error}"]
    if ratio > SPREAD_LIMIT:
        return [f"{label}: sigma {ratio * 100:.2f}% of the mean {mean * 1e3:.1f} mV is over {SPREAD_LIMIT * 100:g}%"]
    return []


def worst_seed(swings):
    """The (seed, swing) pair farthest from the mean swing; ties keep the first."""
    if not swings:
        raise LewtauError("no swings to pick the worst seed from")
    if not all(math.isfinite(swing) for _, swing in swings):
        raise LewtauError("a swing is not finite")
    mean = sum(swing for _, swing in swings) / len(swings)
    pick = swings[0]
    for pair in swings[1:]:
        if abs(pair[1] - mean) > abs(pick[1] - mean):
            pick = pair
    return pick


def power_groups(points, runs):
    """Runs by temperature and supply, a failed run as its message, with their swing spread."""
    groups = []
    for temp in POWER_TEMPS_C:
        for vdd in SUPPLIES_V:
            chosen = [(seed, run) for (seed, at_temp, at_vdd), run in zip(points, runs)
                      if (at_temp, at_vdd) == (temp, vdd)]
            swings = [(seed, run["swing"]) for seed, run in chosen if not isinstance(run, str)]
            measured = [swing for _, swing in swings]
            group = {"temp": temp, "vdd": vdd, "runs": chosen,
                     "failed": sum(1 for _, run in chosen if isinstance(run, str) or power_failures(run)),
                     "failures": spread_failures(temp, vdd, measured)}

            # A group without a sigma keeps no figures, and its failure says why
            try:
                group["spread"], group["worst"] = spread(measured), worst_seed(swings)
            except LewtauError:
                group["spread"], group["worst"] = None, None
            groups.append(group)
    return groups


# ------------------------------------------------------------------------------
# Replica offset runs
# ------------------------------------------------------------------------------

def replica_run(design, corner_name, folder):
    folder = Path(folder)
    corner = kit.corner(corner_name)
    vdd = corner.vdd
    cell_text(design, folder)
    shutil.copyfile(DELAY_CELL, folder / "delay_cell.spice")
    nodeset = stored_nodeset(design, corner.temp, vdd,
                             lambda net: [net.lower() if net.upper() in ("VBN", "VREF", "BGOOD") else f"xb.{net.lower()}"])
    nodeset += " " + cell_nodeset([("xc", "outp", "outn")], vdd)
    prints = "\n".join(f"print v({node})" for node in ("outp", "outn", "vbn", "vref", "bgood"))
    deck = fill(REPLICA_DECK, {
        "models": "\n".join(kit.model_lines(corner)), "temp": f"{corner.temp:g}", "cell": "bias.spice",
        "delay_cell": "delay_cell.spice", "vdd": f"{vdd:g}", "input_low": f"{vdd - INPUT_DROP_V:g}",
        "nodeset": nodeset, "prints": prints,
    })
    records = spice.records(spice.run(deck, folder, "replica", expect=(spice.BEGIN, spice.END)))
    return replica_figures(records, corner_name, vdd)


def replica_figures(records, corner_name, vdd):
    for key in ("v(outp)", "v(outn)", "v(vbn)", "v(vref)", "v(bgood)"):
        if key not in records:
            raise LewtauError(f"ngspice printed no value for {key}")
        if not -RAIL_V <= records[key] <= vdd + RAIL_V:
            raise LewtauError(f"{key} is {records[key]:.4g} V, outside the rails")
    swing = vdd - records["v(outn)"]
    return {"corner": corner_name, "vdd": vdd, "swing": swing, "reference": vdd - records["v(vref)"],
            "vbn": records["v(vbn)"], "bgood": records["v(bgood)"], "error": swing / SWING_V - 1}


def replica_failures(row):
    found = []
    if abs(row["error"]) > SWING_ERROR:
        found.append(f"swing {row['swing'] * 1e3:.1f} mV is {row['error'] * 100:+.1f}% from "
                     f"{SWING_V * 1e3:.0f} mV, over {SWING_ERROR * 100:.0f}%")
    if row["bgood"] < BGOOD_FRACTION * row["vdd"]:
        found.append(f"BGOOD {row['bgood']:.3f} V is not high")
    return found


def _replica_job(arguments):
    try:
        return replica_run(*arguments)
    except LewtauError as error:
        return str(error)


def replica_study(design, folder, jobs=JOBS):
    items = [(design, corner, Path(folder) / corner) for corner in CORNERS]
    runs = map_jobs(_replica_job, jobs, items)
    return collect(items, runs, lambda item: f"replica offset at {item[1]}", replica_failures)
