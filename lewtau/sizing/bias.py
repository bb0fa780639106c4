# ==============================================================================
# bias.py    bias cell sizing and its design file
# ==============================================================================

import argparse
import copy
import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from lewtau import LewtauError, analysis, files, kit, spice
from lewtau.measure import bias as bench
from lewtau.measure.bias import CORNERS, SWING_V, thermal_voltage
from lewtau.measure.common import JOBS, MARGIN_V, working_point_key
from lewtau.measure.waveform import phase_margin
from lewtau.schematic import snap
from lewtau.sizing.resistors import fit_line

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "designs" / "bias.toml"
DELAY_DESIGN = ROOT / "designs" / "delay_cell.toml"


# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

BRANCH_A           = 5e-6
R1_LOADS           = 2.0
SLOPE_START        = 10.5
TAP_FRACTION       = 12 / 21
SENSE_TAP          = 0.4
SENSE_FRACTION     = 0.9
PHASE_SIZING_DEG   = 63.0
ESTIMATE_START_DEG = 70.0
SEGMENT_UM         = 40.0
LOAD_WIDTH_UM      = 0.69
XHIGH_WIDTH_UM     = 1.41
MOSCAP_LIMIT       = 40
VBN_GATE_V         = 0.86
X1_GATE_V          = 0.44
CAP_FINGER_W_UM    = 10.0
CAP_FINGER_L_UM    = 5.0
STAGES             = 4
WIRE_F             = 10e-15
SLOPE_TOLERANCE    = 0.5e-3
SWING_TOLERANCE    = 0.5e-3
CURRENT_TOLERANCE  = 0.01
ITERATIONS         = 12

# The VBN capacitor also takes the kick of the ring's tail switches when EN
# rises. With 6 fingers, the fewest that the replica loop's margin allows,
# VBN drooped 14.97 mV at sf, 125 C, 1.62 V, at the enable study's 15 mV
# bound, and 11.65 mV with 8.
FEWEST_FINGERS = {"x1": 1, "vbn": 8}

# CGOOD capacitor fingers, charged by XMIP 0.42/16 once the start-up
# releases, so that the injection into X1 fades over about a microsecond
# (Bias, sections 1 and 5.3)
CGOOD_FINGERS = 3
CGOOD_GATE_V  = 0.9

# Zero-bias emitter capacitance of one pnp_05v5 W3p40L3p40 unit, from the kit's card
PNP_CJE_F     = 7.4079e-16 * 3.4 * 3.4 + 9.88e-17 * 4 * 3.4
FORWARD_SCALE = 1.3

# Device sizes that the sizing keeps; resistors and capacitors are added to them
START = {
    "mirror":      {"w": 4.0, "l": 2.0, "small_w": 4.0, "small_l": 2.0, "branch_fingers": 4, "diode_fingers": 4,
                    "tail_fingers": 2},
    "core_amp":    {"pair_w": 24.0, "pair_l": 4.0, "pair_ratio": 1.1, "load_w": 16.0, "load_l": 4.0, "output_fingers": 4},
    "nbias":       {"w": 4.0, "l": 4.0, "diode_fingers": 4, "ref_fingers": 4, "tail_fingers": 3},
    "replica":     {"pair_w": 1.0, "pair_l": 0.3, "tail_w": 4.0, "tail_l": 5.0, "tail_series": 1,
                    "switch_w": 0.5, "switch_l": 0.15, "loads": 4},
    "replica_amp": {"pair_w": 2.0, "pair_l": 2.0, "load_w": 6.0, "load_l": 4.0, "mirror_w": 2.0, "mirror_l": 2.0},
    "startup":     {"pair_w": 16.0, "pair_l": 1.0, "tail_w": 4.0, "tail_l": 2.0, "mirror_w": 1.0, "mirror_l": 1.0,
                    "hysteresis_w": 0.42, "hysteresis_l": 0.5, "release_w": 0.42, "release_l": 1.0,
                    "leak_w": 0.42, "leak_l": 10.0, "inject_w": 0.42, "inject_l": 4.0, "hold_w": 4.0, "hold_l": 4.0,
                    "fade_w": 0.42, "fade_l": 16.0, "flag_pw": 0.84, "flag_nw": 0.42, "flag_l": 0.15,
                    "detect_w": 2.0, "detect_l": 16.0},
}


# ------------------------------------------------------------------------------
# Resistors and capacitors
# ------------------------------------------------------------------------------

def fit_resistor(kind, width, corner, folder, lengths=(8.0, 32.0)):
    """R = head + per_um * l of one resistor type and width, from an ngspice .op."""
    circuit = []
    for index, length in enumerate(lengths):
        circuit.append(f"V{index} n{index} 0 0.2")
        circuit.append(f"XR{index} n{index} 0 0 sky130_fd_pr__res_{kind}_po W={width} L={length}")
    point = spice.operating_point("\n".join(circuit), corner, [], folder)
    return fit_line(lengths, [0.2 / abs(point.currents[f"v{index}"]) for index in range(len(lengths))])


def fit_mim(corner, folder, sides=(10.0, 20.0)):
    """(area, edge) coefficients of cap_mim_m3_1 in F/um2 and F/um, from ngspice."""
    lines = ["* mim fit", *kit.model_lines(corner), "V1 n 0 1"]
    for index, side in enumerate(sides):
        lines.append(f"XC{index} n 0 sky130_fd_pr__cap_mim_m3_1 W={side} L={side}")
    names = [f"@c.xc{index}.c1[capacitance]" for index in range(len(sides))]
    lines += [".control", "op", *[f"print {name}" for name in names], ".endc", ".end"]
    values = spice.printed_values(spice.run("\n".join(lines), folder, "mim"), names)
    (s1, s2), (c1, c2) = sides, [values[name] for name in names]
    edge = (c1 * s2 ** 2 - c2 * s1 ** 2) / (4 * s1 * s2 ** 2 - 4 * s2 * s1 ** 2)
    area = (c1 - 4 * s1 * edge) / s1 ** 2
    if not (area > 0 and edge >= 0):
        raise LewtauError(f"MiM fit gave area {area:.3e} F/um2 and edge {edge:.3e} F/um")
    return area, edge


def mim_side(capacitance, area, edge):
    """Side of a square MiM of the given capacitance."""
    return snap((-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * capacitance)) / (2 * area))


def compound(ohms, fits, share):
    """res_xhigh_po and res_high_po segments of one resistor, lengths in um."""
    high_ohms = share * ohms
    segments = max(1, math.ceil(fits["high"].length(high_ohms) / SEGMENT_UM))
    return {
        "ohms": ohms,
        "xhigh_w": XHIGH_WIDTH_UM,
        "xhigh_l": snap(fits["xhigh_wide"].length((1 - share) * ohms)),
        "high_w": LOAD_WIDTH_UM,
        "high_l": snap(fits["high"].length(high_ohms / segments)),
        "segments": segments,
    }


def fit_moscap(corner, folder, model, supply, gate):
    """Gate capacitance of one compensation finger, F, with its drain, source and bulk at the supply."""
    circuit = "\n".join([f"VS s 0 {supply}", f"VG g 0 {gate}",
                          f"XM0 s g s s sky130_fd_pr__{model} W={CAP_FINGER_W_UM} L={CAP_FINGER_L_UM} nf=1"])
    device = spice.operating_point(circuit, corner, ["xm0"], folder).devices["xm0"]
    capacitance = device.cgs + device.cgd + device.cgb
    if not capacitance > 0:
        raise LewtauError(f"the {model} capacitor finger has a gate capacitance of {capacitance:.3g} F")
    return capacitance


# ------------------------------------------------------------------------------
# Loop estimates
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class LoopEstimate:
    """Loop gain T(s) = gain * H_cs(s) / (1 + s / mirror), from op records."""
    name: str
    gain: float
    stage: analysis.CommonSource
    mirror: float

    def transfer(self, frequency):
        s = 2j * math.pi * frequency
        response = self.stage.response()
        return self.gain * response.gain(frequency) / -response.a0 / (1 + s / self.mirror)

    def margin(self):
        """Unity-gain frequency in Hz and phase margin in degrees."""
        frequencies = np.logspace(2, 11, 2000)
        values = np.array([self.transfer(f) for f in frequencies])
        return phase_margin(frequencies, values)

    def poles(self):
        near, far = self.stage.response().poles()
        return abs(near) / (2 * math.pi), abs(far) / (2 * math.pi), self.mirror / (2 * math.pi)


def _sum(point, names, key):
    return sum(getattr(point.devices[name], key) for name in names)


def replica_estimate(point, design, r_load, c_mim):
    """Replica loop: amplifier into VBN, replica tail into 4 R_L."""
    d = point.devices
    g_out = d["x1.xmrpo"].gds + d["x1.xmrno"].gds
    tail = d["x1.xmrt0"]
    # each ring tail is four replica tails wide
    ring_tails = 4 * STAGES * (tail.cgs + tail.cgb + tail.cgd)
    inputs = {"mim": c_mim, "ring_tails": ring_tails, "wire": WIRE_F,
              "amplifier": d["x1.xmrpo"].cdd + d["x1.xmrno"].cdd}
    outputs = {"replica_node": d["x1.xmrp"].cdd + d["x1.xmra"].cgs + d["x1.xmra"].cgb, "replica_wire": WIRE_F / 5}
    stage = analysis.common_source(tail, 1 / g_out, r_load, inputs, outputs, name="xmrt")
    c_mirror = (d["x1.xmrpa"].cgs + d["x1.xmrpa"].cgb + d["x1.xmrpo"].cgs + d["x1.xmrpo"].cgb
                + d["x1.xmrpa"].cdd + d["x1.xmra"].cdd)
    mirror = d["x1.xmrpa"].gm / c_mirror
    gain = d["x1.xmra"].gm / g_out * stage.gain
    return LoopEstimate("replica", gain, stage, mirror)


def core_estimate(point, design, resistors, currents, temp, c_mim):
    """Core loop: amplifier into X1, output device into the mirror diode, core into the taps."""
    d = point.devices
    g_x1 = d["x1.xmcb"].gds + d["x1.xmcnb"].gds
    diode = [f"x1.xmpd{index}" for index in range(design["mirror"]["diode_fingers"])]
    on_vg = [name for name in d if re.fullmatch(r"x1\.xmp[abrdt]\d+|x1\.xmp[sk]", name)]
    g_diode = _sum(point, diode, "gm") + _sum(point, diode, "gds")
    inputs = {"mim": c_mim, "amplifier": d["x1.xmcb"].cdd + d["x1.xmcnb"].cdd}
    outputs = {"mirror_gates": sum(d[name].cgs + d[name].cgb for name in on_vg)}
    output = [name for name in d if name.startswith("x1.xmco")]
    merged = dataclasses.replace(d[output[0]], **{key: _sum(point, output, key)
                                                   for key in ("gm", "gds", "cgs", "cgb", "cgd", "cdg", "cdd")})
    stage = analysis.common_source(merged, 1 / g_x1, 1 / g_diode, inputs, outputs, name="xmco")

    vt = thermal_voltage(temp)
    branch = [f"x1.xmpb{index}" for index in range(design["mirror"]["branch_fingers"])]
    gm_branch = _sum(point, branch, "gm")
    r1 = resistors["r1"]
    r2 = sum(resistors[f"r2b_{part}"] for part in ("top", "middle", "bottom"))
    z_a = analysis.parallel(r2, vt / currents["qa"])
    z_b = analysis.parallel(r2, r1 + vt / currents["qb"])
    core = TAP_FRACTION * gm_branch * (z_b - z_a)
    c_mirror = d["x1.xmcna"].cgs + d["x1.xmcna"].cgb + d["x1.xmcnb"].cgs + d["x1.xmcnb"].cgb + d["x1.xmca"].cdd
    mirror = d["x1.xmcna"].gm / c_mirror
    gain = d["x1.xmcb"].gm / g_x1 * stage.gain * core
    return LoopEstimate("core", gain, stage, mirror)


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def delay_cell(path=DELAY_DESIGN):
    design = files.read_design(path)
    for section, keys in (("load", ["xhigh_w", "xhigh_l", "high_w", "high_l"]), ("tail", ["w", "l"]),
                          ("prediction", ["share_high"])):
        if section not in design or any(key not in design[section] for key in keys):
            raise LewtauError(f"{path} lacks [{section}] {', '.join(keys)}")
    return design


def assemble(fits, share, load, r1, slope, r_ref, sizes, caps):
    """Design dictionary from the resistor values, device sizes and capacitors."""
    r2 = slope * r1
    design = copy.deepcopy(sizes)
    design["load"] = dict(load)
    design["resistors"] = {
        "r1": compound(r1, fits, share),
        **{f"r2{branch}_{part}": compound(fraction * r2, fits, share) for branch in "ab"
           for part, fraction in (("top", 1 - TAP_FRACTION), ("middle", TAP_FRACTION - SENSE_TAP),
                                  ("bottom", SENSE_TAP))},
        "r_ref": compound(r_ref, fits, share),
        "sense": compound(SENSE_FRACTION * SENSE_TAP * r2, fits, share),
    }
    design["caps"] = copy.deepcopy(caps)
    return design


def size(folder, jobs=3, log=print):
    """Size the bias cell and return its design dictionary."""
    folder = Path(folder).resolve()
    typical = kit.corner("tt")
    delay = delay_cell()
    share = float(delay["prediction"]["share_high"])
    load = {key: delay["load"][key] for key in ("xhigh_w", "xhigh_l", "high_w", "high_l")}

    # resistor and capacitor fits at tt
    fits = {
        "xhigh": fit_resistor("xhigh", LOAD_WIDTH_UM, typical, folder / "fit_xhigh"),
        "high": fit_resistor("high", LOAD_WIDTH_UM, typical, folder / "fit_high"),
        "xhigh_wide": fit_resistor("xhigh", XHIGH_WIDTH_UM, typical, folder / "fit_xhigh_wide"),
    }
    r_load = fits["xhigh"].head + fits["xhigh"].per_um * load["xhigh_l"] \
        + fits["high"].head + fits["high"].per_um * load["high_l"]
    area, edge = fit_mim(typical, folder / "fit_mim")
    log(f"fits: R_L {r_load / 1e3:.3f} kOhm, MiM {area * 1e15:.3f} fF/um2 and {edge * 1e15:.3f} fF/um")

    r1 = R1_LOADS * r_load
    slope = SLOPE_START
    r_ref = SWING_V / (thermal_voltage(27) * math.log(8) / r1 * 2.1)
    # node A matches the emitter capacitance of the eight B units behind R1
    side_a = mim_side(8 * PNP_CJE_F * FORWARD_SCALE, area, edge)
    fingers = {"x1": fit_moscap(typical, folder / "fit_cap_x1", "nfet_01v8_lvt", 0.0, X1_GATE_V),
               "vbn": fit_moscap(typical, folder / "fit_cap_vbn", "nfet_01v8_lvt", 0.0, VBN_GATE_V)}
    log(f"fits: compensation fingers {fingers['x1'] * 1e15:.1f} fF on X1 and {fingers['vbn'] * 1e15:.1f} fF on VBN")
    fingers["cgood"] = fit_moscap(typical, folder / "fit_cap_cgood", "nfet_01v8_lvt", 0.0, CGOOD_GATE_V)
    caps = {"a": {"w": side_a, "l": side_a},
            **{key: {"w": CAP_FINGER_W_UM, "l": CAP_FINGER_L_UM, "fingers": MOSCAP_LIMIT} for key in ("x1", "vbn")},
            "cgood": {"w": CAP_FINGER_W_UM, "l": CAP_FINGER_L_UM, "fingers": CGOOD_FINGERS}}

    # R1 for the branch current, R2 for a flat swing, R_REF for 0.4 V at 27 C
    history = []
    for step in range(ITERATIONS):
        design = assemble(fits, share, load, r1, slope, r_ref, START, caps)
        rows = bench.tt_sweep(design, folder / f"flat{step}", jobs)
        swing = {row["temp"]: row["swing"] for row in rows}
        tilt = swing[125.0] - swing[-40.0]
        log(f"R1 {r1 / 1e3:.2f} kOhm, R2/R1 {slope:.4f}, R_REF {r_ref / 1e3:.2f} kOhm: swing "
            f"{swing[-40.0] * 1e3:.2f} {swing[27.0] * 1e3:.2f} {swing[125.0] * 1e3:.2f} mV, branch "
            f"{next(row['branch_ua'] for row in rows if row['temp'] == 27.0):.3f} uA")
        history.append((slope, tilt))
        branch = next(row["branch_ua"] for row in rows if row["temp"] == 27.0) * 1e-6
        settled = abs(tilt) < SLOPE_TOLERANCE and abs(swing[27.0] - SWING_V) < SWING_TOLERANCE \
            and abs(branch / BRANCH_A - 1) < CURRENT_TOLERANCE
        r_ref *= SWING_V / swing[27.0] * branch / BRANCH_A
        r1 *= branch / BRANCH_A
        if settled:
            break
        if len(history) == 1:
            slope -= 0.3 if tilt > 0 else -0.3
        else:
            (s0, t0), (s1, t1) = history[-2], history[-1]
            slope = s1 - t1 * (s1 - s0) / (t1 - t0) if t1 != t0 else s1
    else:
        raise LewtauError(f"R2/R1 and R_REF did not settle in {ITERATIONS} steps")

    # R_REF again, for 0.4 V of I_T R_L in a delay cell biased by VBN at tt
    for step in range(ITERATIONS):
        design = assemble(fits, share, load, r1, slope, r_ref, START, caps)
        design["working_point"] = {bias_key(row): row["nodes"] for row in rows}
        cell = bench.replica_run(design, "tt", folder / f"replica{step}")
        log(f"R_REF {r_ref / 1e3:.2f} kOhm: delay cell swing {cell['swing'] * 1e3:.2f} mV, "
            f"VDD - VREF {cell['reference'] * 1e3:.2f} mV")
        if abs(cell["swing"] - SWING_V) < SWING_TOLERANCE:
            break
        r_ref *= SWING_V / cell["swing"]
        rows = bench.tt_sweep(design, folder / f"replica{step}" / "sweep", jobs)
    else:
        raise LewtauError(f"the delay cell swing did not settle at {SWING_V} V in {ITERATIONS} steps")
    design = assemble(fits, share, load, r1, slope, r_ref, START, caps)

    # working points for the nodesets of the loop runs, with the start capacitors
    table = bench.margin_sweep(design, folder / "points", jobs, store=True)
    design["working_point"] = {row["key"]: row["nodes"] for row in table if row.get("key")}

    # Compensation capacitors: the OCT poles give the start, the loop study the
    # size. The estimate leaves out the PNP nodes and the amplifier tails.
    points = bench.loop_points(design, folder / "loops", jobs)
    def capacitor(count):
        return {"w": CAP_FINGER_W_UM, "l": CAP_FINGER_L_UM, "fingers": count}

    for name, key in (("core", "x1"), ("replica", "vbn")):
        count = 1
        while count <= MOSCAP_LIMIT and min(estimate_loop(name, point, design, count * fingers[key]).margin()[1]
                                            for point in points) < ESTIMATE_START_DEG:
            count += 1
        measured = {}

        def margin(trial):
            if trial not in measured:
                design["caps"][key] = capacitor(trial)
                rows, failures = bench.loop_study(design, folder / f"{name}_{trial}", jobs, loops=(name,))
                if failures and not rows:
                    raise LewtauError(f"{name} loop runs failed: {failures[0]}")
                measured[trial] = min(row["phase_margin"] for row in rows) if len(rows) == len(CORNERS) \
                    else -math.inf
                log(f"{name} loop: {trial} MOS capacitor fingers, worst phase margin {measured[trial]:.1f} degrees")
            return measured[trial]

        count = finger_count(margin, count, FEWEST_FINGERS[key], name)
        design["caps"][key] = capacitor(count)
        log(f"{name} loop: {count} MOS capacitor fingers")

    # headroom at every corner, temperature and supply, and the working points
    table = bench.margin_sweep(design, folder / "headroom", jobs, store=True)
    failures = [row for row in table if row["worst_margin"] < MARGIN_V]
    for row in sorted(table, key=lambda row: row["worst_margin"])[:6]:
        log(f"least margin {row['worst_margin']:.3f} V ({row['worst_device']}) at {row['corner']}, "
            f"{row['temp']:g} C, {row['vdd']} V")
    if failures:
        row = failures[0]
        raise LewtauError(f"{row['worst_device']} keeps {row['worst_margin']:.3f} V over saturation at "
                          f"{row['corner']}, {row['temp']:g} C, {row['vdd']} V")

    rows = bench.tt_sweep(design, folder / "report", jobs)
    design["working_point"] = {row["key"]: row["nodes"] for row in table if row.get("key")}
    loops, failures = bench.loop_study(design, folder / "report_loops", jobs)
    if failures:
        raise LewtauError(f"loop study after sizing: {failures[0]}")
    cell = bench.replica_run(design, "tt", folder / "report_replica")
    report = prediction(design, points, r_load, fingers, rows, table)
    report["cell_swing_mv"] = cell["swing"] * 1e3
    for loop in ("core", "replica"):
        report[f"{loop}_measured_margin_deg"] = min(row["phase_margin"] for row in loops if row["loop"] == loop)
    side = design["caps"]["a"]["w"]
    design["caps"]["a"]["ff"] = (area * side ** 2 + 4 * edge * side) * 1e15
    for key in ("x1", "vbn", "cgood"):
        design["caps"][key]["ff"] = design["caps"][key]["fingers"] * fingers[key] * 1e15
    design["prediction"] = report
    return design


def finger_count(margin, start, floor=1, name="the"):
    """Fewest compensation fingers, never under floor, for the sizing phase margin; margin(count) measures it."""
    count = max(start, floor)
    while margin(count) < PHASE_SIZING_DEG:
        count += 1
        if count > MOSCAP_LIMIT:
            raise LewtauError(f"{name} loop needs more than {MOSCAP_LIMIT} MOS capacitor fingers for "
                              f"{PHASE_SIZING_DEG} degrees")
    while count > floor and margin(count - 1) >= PHASE_SIZING_DEG:
        count -= 1
    return count


def bias_key(row):
    return working_point_key(row["temp"], row["vdd"])


def estimate_loop(name, point, design, c_mim):
    if name == "replica":
        return replica_estimate(point["op"], design, point["r_replica"], c_mim)
    return core_estimate(point["op"], design, point["resistors"], point["currents"], point["temp"], c_mim)


def prediction(design, points, r_load, fingers, rows, table):
    typical = next(point for point in points if point["corner"] == "tt")
    c_x1 = design["caps"]["x1"]["fingers"] * fingers["x1"]
    c_vbn = design["caps"]["vbn"]["fingers"] * fingers["vbn"]
    core = estimate_loop("core", typical, design, c_x1)
    replica = estimate_loop("replica", typical, design, c_vbn)
    core_unity, core_margin = core.margin()
    replica_unity, replica_margin = replica.margin()
    core_poles = core.poles()
    replica_poles = replica.poles()
    middle = next(row for row in rows if row["temp"] == 27.0)
    worst = min(table, key=lambda row: row["worst_margin"])
    r2 = sum(design["resistors"][f"r2b_{part}"]["ohms"] for part in ("top", "middle", "bottom"))
    return {
        "corner": "tt",
        "r_load_kohm": r_load / 1e3,
        "r1_kohm": design["resistors"]["r1"]["ohms"] / 1e3,
        "r2_kohm": r2 / 1e3,
        "r_ref_kohm": design["resistors"]["r_ref"]["ohms"] / 1e3,
        "r2_over_r1": r2 / design["resistors"]["r1"]["ohms"],
        "tap_fraction": TAP_FRACTION,
        "sense_fraction": SENSE_FRACTION,
        "sense_tap": SENSE_TAP,
        "branch_current_ua": middle["branch_ua"],
        "ptat_current_ua": middle["ptat_ua"],
        "swing_m40_mv": next(row["swing"] for row in rows if row["temp"] == -40.0) * 1e3,
        "swing_p27_mv": middle["swing"] * 1e3,
        "swing_p125_mv": next(row["swing"] for row in rows if row["temp"] == 125.0) * 1e3,
        "supply_ua": middle["supply_ua"],
        "core_loop_gain_db": 20 * math.log10(core.gain),
        "core_x1_pole_khz": core_poles[0] / 1e3,
        "core_vg_pole_mhz": core_poles[1] / 1e6,
        "core_mirror_pole_mhz": core_poles[2] / 1e6,
        "core_unity_mhz": core_unity / 1e6,
        "core_phase_margin_deg": core_margin,
        "replica_loop_gain_db": 20 * math.log10(replica.gain),
        "replica_vbn_pole_khz": replica_poles[0] / 1e3,
        "replica_node_pole_mhz": replica_poles[1] / 1e6,
        "replica_mirror_pole_mhz": replica_poles[2] / 1e6,
        "replica_unity_mhz": replica_unity / 1e6,
        "replica_phase_margin_deg": replica_margin,
        "worst_margin_v": worst["worst_margin"],
        "worst_margin_device": worst["worst_device"],
        "worst_margin_at": f"{worst['corner']} {worst['temp']:g} C {worst['vdd']} V",
    }


# ------------------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------------------

def design_text(design):
    sections = []
    for name, values in design.items():
        if all(isinstance(value, dict) for value in values.values()):
            sections += [(f"{name}.{inner}", table) for inner, table in values.items()]
        else:
            sections.append((name, values))
    return files.design_text("bias.toml", "sized bias cell", "lewtau.sizing (make size-bias)", sections)


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau size bias", formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                     description="Size the bias cell at tt and check it at every corner, "
                                                 "temperature and supply; reads designs/delay_cell.toml.")
    parser.add_argument("--output", default=str(DESIGN), help="sized design file to write")
    parser.add_argument("--folder", default="build/bias/sizing", help="run folder of the ngspice runs")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"parallel ngspice runs, at most {JOBS}")
    arguments = parser.parse_args(argv)
    files.writable(arguments.output)
    design = size(arguments.folder, min(arguments.jobs, JOBS))
    files.write_text(arguments.output, design_text(design))
    print(f"wrote {arguments.output}")
    return 0
