# ==============================================================================
# delay_cell.py    delay cell sizing from ngspice operating points
# ==============================================================================

import argparse
import math
from dataclasses import dataclass, field
from pathlib import Path

from lewtau import LewtauError, analysis, files, kit, ring, spice
from lewtau.schematic import delay_cell as schematic, snap
from lewtau.sizing.resistors import FLAT, fit_line, stated_coefficients

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

STAGES            = 4
FREQUENCY_HZ      = 100e6
SWING_V           = 0.4
TAIL_CURRENT_A    = 35e-6
GAIN_MINIMUM      = 2.0
SWITCH_DROP_V     = 0.030
TAIL_MARGIN_V     = 0.15
SHARE_RANGE       = (0.30, 0.90)
TEMPERATURES_C    = (-40.0, 125.0)
FINGER_STEP_UM    = 0.25
FINGER_LIMIT_UM   = 5.0
SWITCH_LIMIT_UM   = 8.0
RESISTOR_WIDTH_UM = 0.69
FIT_LENGTHS_UM    = (4.0, 16.0)

GAIN_CORNER    = kit.Corner("ss_cold_low", "ss", 1.62, -40.0, res="low", cap="low")
HEADROOM_HOT   = kit.Corner("ff_hot_high", "ff", 1.98, 125.0, res="high", cap="high")

PAIR_DEVICES = ["xdut.xma0", "xdut.xma1", "xdut.xmb0", "xdut.xmb1",
                "xdut.xmda0", "xdut.xmda1", "xdut.xmdb0", "xdut.xmdb1"]
CELL_DEVICES = PAIR_DEVICES + ["xdut.xmt", "xdut.xms"]


# ------------------------------------------------------------------------------
# Load resistor split
# ------------------------------------------------------------------------------

def load_drift(share, r_load, xhigh, high, coefficients, reading, temp):
    """Relative change of the series load from 27 C to temp.

    reading "ngspice" leaves the res_xhigh_po body flat, as ngspice does with its
    equation-defined body; reading "stated" applies the kit's stated coefficients.
    """
    r_high = share * r_load
    r_xhigh = r_load - r_high
    parts = [
        (min(xhigh.head, r_xhigh), coefficients["xhigh_head"]),
        (max(r_xhigh - xhigh.head, 0.0), coefficients["xhigh_body"] if reading == "stated" else FLAT),
        (min(high.head, r_high), FLAT),
        (max(r_high - high.head, 0.0), coefficients["high_body"]),
    ]
    return sum(r * c.ratio(temp) for r, c in parts) / r_load - 1


def choose_share(r_load, xhigh, high, coefficients, steps=600):
    """The res_high_po share of R_L with the least worst drift over both readings."""
    best = None
    low, top = SHARE_RANGE
    for index in range(steps + 1):
        share = low + (top - low) * index / steps
        worst = max(abs(load_drift(share, r_load, xhigh, high, coefficients, reading, temp))
                    for reading in ("ngspice", "stated") for temp in TEMPERATURES_C)
        if best is None or worst < best[1]:
            best = (share, worst)
    return best[0]


def fit_resistors(corner, folder):
    circuit = [".option temp=27"]
    for kind in ("xhigh", "high"):
        for index, length in enumerate(FIT_LENGTHS_UM):
            circuit.append(f"V{kind}{index} n{kind}{index} 0 0.2")
            circuit.append(f"XR{kind}{index} n{kind}{index} 0 0 sky130_fd_pr__res_{kind}_po "
                           f"W={RESISTOR_WIDTH_UM} L={length}")
    point = spice.operating_point("\n".join(circuit[1:]), corner, [], folder)
    fits = {}
    for kind in ("xhigh", "high"):
        resistances = [0.2 / abs(point.currents[f"v{kind}{index}"]) for index in range(2)]
        fits[kind] = fit_line(FIT_LENGTHS_UM, resistances)
    return fits


def load_resistances(fits, load):
    """(res_xhigh_po piece, whole series load) of one load, from the fitted lines, in Ohm."""
    r_xhigh = fits["xhigh"].head + fits["xhigh"].per_um * load["xhigh_l"]
    return r_xhigh, r_xhigh + fits["high"].head + fits["high"].per_um * load["high_l"]


# ------------------------------------------------------------------------------
# Operating point of the cell
# ------------------------------------------------------------------------------

def bias_circuit(cell_path, corner, tail_current, common_mode, differential=0.0):
    """The cell with its inputs at common_mode +/- differential / 2 and VBN from a
    diode-connected copy of tail and switch."""
    return "\n".join([
        f'.include "{cell_path}"',
        f"VDD VDD 0 {corner.vdd}",
        f"VEN EN 0 {corner.vdd}",
        f"VIP INP 0 {common_mode + differential / 2}",
        f"VIN INN 0 {common_mode - differential / 2}",
        "VMP OUTP OUTP_M 0",
        f"IREF VDD VBN {tail_current}",
        "XREF VBN VBN 0 VDD delay_cell_replica",
        "XDUT VDD 0 EN VBN INP INN OUTP_M OUTN delay_cell",
    ])


def replica_subcircuit(design):
    """Tail and switch alone, the sizing bench's current mirror."""
    context = schematic.context(design)
    tail, switch = context["tail"], context["switch"]
    return "\n".join([
        ".subckt delay_cell_replica DRAIN GATE VSS EN",
        f"XMT DRAIN GATE SRC VSS sky130_fd_pr__nfet_01v8 L={tail['l']} W={tail['w']} nf=1 {tail['diffusion']}",
        f"XMS SRC EN VSS VSS sky130_fd_pr__nfet_01v8 L={switch['l']} W={switch['w']} nf=1 {switch['diffusion']}",
        ".ends delay_cell_replica",
    ])


def cell_operating_point(design, corner, tail_current, common_mode, folder, differential=0.0):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cell_path = folder / "delay_cell.spice"
    cell_path.write_text(schematic.text(design)
                         + "\n" + replica_subcircuit(design) + "\n")
    circuit = bias_circuit(cell_path, corner, tail_current, common_mode, differential)
    return spice.operating_point(circuit, corner, CELL_DEVICES, folder)


def capacitances(design, corner, folder):
    """MiM and resistor parasitic capacitances of one half of the cell, in F."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cell_path = folder / "delay_cell.spice"
    cell_path.write_text(schematic.text(design))
    elements = {
        "c_mim": "c.xdut.xcn.c1",
        "c_high_out": "c.xdut.xrhn.xc1.c0",
        "c_high_mid": "c.xdut.xrhn.xc0.c0",
        "c_xhigh_mid": "c.xdut.xrxn.xc1.c0",
    }
    names = {key: f"@{element}[capacitance]" for key, element in elements.items()}
    deck = "\n".join([
        "* delay cell capacitances",
        *kit.model_lines(corner),
        f".temp {corner.temp}",
        f'.include "{cell_path}"',
        "XDUT VDD 0 EN VBN INP INN OUTP OUTN delay_cell",
        f"VDD VDD 0 {corner.vdd}",
        ".control",
        "op",
        *[f"print {expression}" for expression in names.values()],
        ".endc",
        ".end",
    ])
    values = spice.printed_values(spice.run(deck, folder), list(names.values()))
    # ngspice prints these with the kit's m = 0.5 already applied
    return {key: values[names[key]] for key in elements}


# ------------------------------------------------------------------------------
# Stage figures
# ------------------------------------------------------------------------------

@dataclass
class Stage:
    """One half circuit of the cell at its balanced operating point."""
    gm: float
    gds: float
    r_load: float
    r_xhigh: float
    c_gs_next: float
    c_gd: float
    c_drain: float
    c_mim: float
    c_res_out: float
    c_res_mid: float
    c_dg: float = None
    c_wire: float = 0.0
    terms: dict = field(default_factory=dict)

    @property
    def rl(self):
        return analysis.load_resistance(self.r_load, self.gds)

    @property
    def gain(self):
        return self.gm * self.rl

    @property
    def c_node(self):
        return self.c_mim + self.c_drain + self.c_res_out + self.c_gs_next + self.c_wire

    @property
    def r_mid(self):
        """Resistance seen by the capacitor at the resistor junction."""
        return analysis.parallel(self.r_xhigh, self.r_load - self.r_xhigh + (math.inf if self.gds == 0 else 1 / self.gds))

    def tau(self):
        extra = [("resistor_junction", self.r_mid, self.c_res_mid)]
        self.terms = analysis.oct_terms(self.rl, self.gm, self.c_node, self.c_gd, extra)
        return sum(self.terms.values())

    def frequency(self, stages=STAGES):
        return ring.small_signal_frequency(self.tau(), stages)

    def mim_for(self, frequency, stages=STAGES):
        """MiM capacitance that puts the small-signal ring at frequency."""
        target = ring.frequency_ratio(stages) / (2 * math.pi * frequency)
        fixed = self.c_node - self.c_mim
        others = self.tau() - self.rl * self.c_node
        c_node = (target - others) / self.rl
        if c_node <= fixed:
            raise LewtauError(f"{frequency / 1e6:.1f} MHz needs less node capacitance than the devices bring")
        return c_node - fixed


def stage_figures(stage, point, frequency=FREQUENCY_HZ):
    """Miller capacitance, exact response and tail zero of the stage, in the ring.

    The gate node is the previous stage's output, so it carries C_N and is
    driven through RL'.
    """
    response = analysis.cs_response(stage.rl, stage.c_node, stage.c_gd, stage.gm, stage.rl, stage.c_node,
                                    stage.c_dg)
    near, far = response.poles()
    pair = point.devices["xdut.xma0"]
    tail_device = point.devices["xdut.xmt"]
    c_tail = sum(point.devices[name].csb for name in ("xdut.xma0", "xdut.xma1", "xdut.xmb0", "xdut.xmb1")) \
        + tail_device.cdb
    tail = analysis.tail(pair, tail_device, c_tail)
    return {
        "miller_input_ff": analysis.miller_capacitance(stage.c_gs_next, stage.c_gd, stage.gm, stage.rl) * 1e15,
        "exact_pole1_mhz": abs(near) / (2 * math.pi * 1e6),
        "exact_pole2_mhz": abs(far) / (2 * math.pi * 1e6),
        "zero_mhz": response.zero / (2 * math.pi * 1e6),
        "dominant_pole_mhz": response.dominant_pole / (2 * math.pi * 1e6),
        "c_tail_ff": c_tail * 1e15,
        "tail_zero_mhz": tail.zero_frequency() / 1e6,
        "cmrr_db_100mhz": 20 * math.log10(tail.cmrr(frequency)),
    }


def half_circuit(point, r_load, r_xhigh, caps):
    """Stage figures of the OUTN half: XMA fingers drive OUTN, XMB fingers load the next stage."""
    drive = [point.devices[name] for name in ("xdut.xma0", "xdut.xma1")]
    gate = [point.devices[name] for name in ("xdut.xmb0", "xdut.xmb1")]
    dummies = [point.devices[name] for name in ("xdut.xmda0", "xdut.xmda1")]
    return Stage(
        gm=sum(d.gm for d in drive),
        gds=sum(d.gds for d in drive),
        r_load=r_load,
        r_xhigh=r_xhigh,
        c_gs_next=sum(d.cgs + d.cgb for d in gate),
        c_gd=sum(d.cgd for d in drive),
        c_dg=sum(d.cdg for d in drive),
        c_drain=sum(d.cdd - d.cgd for d in drive) + sum(d.cdb + d.csb + d.cgd + d.cgs for d in dummies),
        c_mim=caps["c_mim"],
        c_res_out=caps["c_high_out"],
        c_res_mid=caps["c_high_mid"] + caps["c_xhigh_mid"],
    )


# ------------------------------------------------------------------------------
# Calibration on the extracted ring
# ------------------------------------------------------------------------------

@dataclass
class Calibration:
    """Wiring capacitance and measured-to-predicted ratio of one transient run."""
    run: int
    c_wire: float
    ratio: float

    @property
    def aim(self):
        """The small-signal frequency that puts the extracted ring at FREQUENCY_HZ."""
        return FREQUENCY_HZ / self.ratio


NO_CALIBRATION = Calibration(0, 0.0, 1.0)

RUN_FIELDS = ("c_wire_mean_ff", "predicted_mhz", "measured_mhz", "met")


def calibration(record):
    """The last run of the MiM record that missed the aim, or no calibration.

    The run that meets the aim was sized from the run before it, so a met run
    never calibrates; the sizing then gives the side that was measured.
    """
    runs = record.get("run")
    if not isinstance(runs, dict) or not runs:
        raise LewtauError("the MiM record holds no [run.N] table")
    try:
        numbers = sorted(int(key) for key in runs)
    except ValueError as error:
        raise LewtauError(f"the MiM record has a run that is not numbered: {error}") from None
    if numbers != list(range(1, len(numbers) + 1)):
        raise LewtauError(f"the MiM record's runs are numbered {numbers}, not 1 to {len(numbers)}")
    found = NO_CALIBRATION
    for number in numbers:
        run = runs[str(number)]
        missing = [name for name in RUN_FIELDS if name not in run]
        if missing:
            raise LewtauError(f"MiM run {number} has no {', '.join(missing)}")
        values = [run[name] for name in RUN_FIELDS[:3]]
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                   for value in values) or not isinstance(run["met"], bool):
            raise LewtauError(f"MiM run {number} has a figure that is not a number or a met flag")
        c_wire, predicted, measured = values
        if c_wire < 0 or predicted <= 0 or measured <= 0:
            raise LewtauError(f"MiM run {number} needs a wiring capacitance of at least 0 and positive "
                              f"frequencies, not {c_wire}, {predicted} and {measured}")
        if not run["met"]:
            found = Calibration(number, c_wire * 1e-15, measured / predicted)
    return found


# ------------------------------------------------------------------------------
# Sizing loop
# ------------------------------------------------------------------------------

@dataclass
class Headroom:
    corner: str
    tail_current_ua: float
    tail_margin_v: float
    pair_margin_v: float
    switch_drop_mv: float
    gain: float


def check_headroom(margins):
    if margins.tail_margin_v < TAIL_MARGIN_V:
        raise LewtauError(f"tail margin {margins.tail_margin_v:.3f} V at {margins.corner} is under {TAIL_MARGIN_V} V")
    if margins.pair_margin_v < 0:
        raise LewtauError(f"the on pair device leaves saturation at {margins.corner} "
                          f"({margins.pair_margin_v:.3f} V)")
    if margins.gain < GAIN_MINIMUM:
        raise LewtauError(f"gm RL' {margins.gain:.2f} at {margins.corner} is under {GAIN_MINIMUM}")
    return margins


def headroom(design, corner, fits, folder):
    """Margins at the corner with I_T set for the swing, as the replica loop will set it."""
    _, r_load = load_resistances(fits, design["load"])
    tail_current = SWING_V / r_load
    common_mode = corner.vdd - SWING_V / 2
    balanced = cell_operating_point(design, corner, tail_current, common_mode, Path(folder) / "balanced")
    steered = cell_operating_point(design, corner, tail_current, common_mode, Path(folder) / "steered",
                                   differential=SWING_V)
    tail = balanced.devices["xdut.xmt"]
    on = steered.devices["xdut.xma0"]
    stage = half_circuit(balanced, r_load, 0.0, {"c_mim": 0.0, "c_high_out": 0.0, "c_high_mid": 0.0,
                                                  "c_xhigh_mid": 0.0})
    return Headroom(
        corner=corner.name,
        tail_current_ua=tail.id * 1e6,
        tail_margin_v=tail.vds - tail.vdsat,
        pair_margin_v=on.vds - on.vdsat,
        switch_drop_mv=balanced.nodes["xdut.src"] * 1e3,
        gain=stage.gain,
    )


def size(design, folder, log=print, calibrated=NO_CALIBRATION):
    """Size the delay cell in place and return (design, report).

    calibrated adds the extracted wiring to C_N and aims the small-signal
    frequency so that the extracted ring runs at FREQUENCY_HZ.
    """
    folder = Path(folder)
    typical = kit.corner("tt")
    coefficients = stated_coefficients()

    # load resistor split
    fits = fit_resistors(typical, folder / "fit_tt")
    r_load = SWING_V / TAIL_CURRENT_A
    share = choose_share(r_load, fits["xhigh"], fits["high"], coefficients)
    design["load"]["xhigh_w"] = RESISTOR_WIDTH_UM
    design["load"]["high_w"] = RESISTOR_WIDTH_UM
    design["load"]["xhigh_l"] = snap(fits["xhigh"].length((1 - share) * r_load))
    design["load"]["high_l"] = snap(fits["high"].length(share * r_load))
    design["tail"]["current_ua"] = TAIL_CURRENT_A * 1e6
    log(f"load: R_L {r_load / 1e3:.2f} kOhm, res_high_po share {share:.3f}")

    # pair width for the gain at the cold slow corner
    cold_fits = fit_resistors(GAIN_CORNER, folder / "fit_cold")
    while True:
        cold = headroom(design, GAIN_CORNER, cold_fits, folder / "cold")
        log(f"pair finger {design['pair']['finger_w']} um: gm RL' {cold.gain:.3f} at {GAIN_CORNER.name}")
        if cold.gain >= GAIN_MINIMUM:
            break
        design["pair"]["finger_w"] = snap(design["pair"]["finger_w"] + FINGER_STEP_UM)
        if design["pair"]["finger_w"] > FINGER_LIMIT_UM:
            raise LewtauError(f"gm RL' stays under {GAIN_MINIMUM} up to a {FINGER_LIMIT_UM} um finger")

    # enable switch for its drop
    while True:
        point = cell_operating_point(design, typical, TAIL_CURRENT_A, typical.vdd - SWING_V / 2,
                                     folder / "switch")
        drop = point.nodes["xdut.src"]
        if drop <= SWITCH_DROP_V:
            break
        design["switch"]["w"] = snap(design["switch"]["w"] * drop / SWITCH_DROP_V * 1.1)
        if design["switch"]["w"] > SWITCH_LIMIT_UM:
            raise LewtauError(f"switch drop stays over {SWITCH_DROP_V * 1e3:.0f} mV up to {SWITCH_LIMIT_UM} um")

    # MiM for the frequency, secant on the square side
    r_xhigh, r_total = load_resistances(fits, design["load"])
    point = cell_operating_point(design, typical, TAIL_CURRENT_A, typical.vdd - SWING_V / 2, folder / "typical")
    sides, roots = [], []
    for attempt in range(6):
        caps = capacitances(design, typical, folder / "caps")
        stage = half_circuit(point, r_total, r_xhigh, caps)
        stage.c_wire = calibrated.c_wire
        target = stage.mim_for(calibrated.aim)
        sides.append(design["cap"]["w"])
        roots.append(math.sqrt(caps["c_mim"]))
        if abs(caps["c_mim"] - target) < 0.002 * target:
            break
        if len(sides) == 1:
            side = sides[0] * math.sqrt(target / caps["c_mim"])
        else:
            slope = (roots[-1] - roots[-2]) / (sides[-1] - sides[-2])
            side = sides[-1] + (math.sqrt(target) - roots[-1]) / slope
        design["cap"]["w"] = design["cap"]["l"] = snap(side)
        if sides[-1] == design["cap"]["w"]:
            break
    else:
        raise LewtauError("MiM side did not settle in 6 steps")

    hot = headroom(design, HEADROOM_HOT, fit_resistors(HEADROOM_HOT, folder / "fit_hot"), folder / "hot")
    for margins in (cold, hot):
        check_headroom(margins)

    report = {
        "share": share,
        "r_load": r_total,
        "r_xhigh": r_xhigh,
        "stage": stage,
        "tau": stage.tau(),
        "frequency": stage.frequency(),
        "ring_frequency": ring.small_signal_frequency(
            analysis.ring_tau(stage.rl, stage.c_node, stage.c_gd, STAGES), STAGES),
        "drift": {(reading, temp): load_drift(share, r_load, fits["xhigh"], fits["high"], coefficients, reading, temp)
                  for reading in ("ngspice", "stated") for temp in TEMPERATURES_C},
        "switch_drop": drop,
        "figures": stage_figures(stage, point),
        "headroom": [cold, hot],
        "calibration": calibrated,
    }
    return design, report


def typical_stage(design, folder, c_wire=0.0):
    """The OUTN half at tt with I_T at its target, as the MiM step sees it."""
    folder = Path(folder)
    typical = kit.corner("tt")
    fits = fit_resistors(typical, folder / "fit_tt")
    r_xhigh, r_total = load_resistances(fits, design["load"])
    point = cell_operating_point(design, typical, TAIL_CURRENT_A, typical.vdd - SWING_V / 2, folder / "typical")
    stage = half_circuit(point, r_total, r_xhigh, capacitances(design, typical, folder / "caps"))
    stage.c_wire = c_wire
    return stage


# ------------------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------------------

def design_text(design, report):
    stage = report["stage"]
    sections = [
        ("cell", {"name": "delay_cell", "stages": STAGES}),
        ("tail", {"current_ua": design["tail"]["current_ua"], "w": design["tail"]["w"], "l": design["tail"]["l"]}),
        ("pair", {"finger_w": design["pair"]["finger_w"], "l": design["pair"]["l"],
                  "fingers": int(design["pair"]["fingers"])}),
        ("switch", {"w": design["switch"]["w"], "l": design["switch"]["l"]}),
        ("load", {key: design["load"][key] for key in ("xhigh_w", "xhigh_l", "high_w", "high_l")}),
        ("cap", {"w": design["cap"]["w"], "l": design["cap"]["l"]}),
        ("prediction", {
            "corner": "tt",
            "r_load_kohm": report["r_load"] / 1e3,
            "share_high": report["share"],
            "gm_us": stage.gm * 1e6,
            "rl_kohm": stage.rl / 1e3,
            "gain": stage.gain,
            "c_node_ff": stage.c_node * 1e15,
            "c_mim_ff": stage.c_mim * 1e15,
            "c_wire_ff": stage.c_wire * 1e15,
            "c_gd_ff": stage.c_gd * 1e15,
            "c_res_mid_ff": stage.c_res_mid * 1e15,
            "tau_ns": report["tau"] * 1e9,
            "freq_mhz": report["frequency"] / 1e6,
            "ring_form_freq_mhz": report["ring_frequency"] / 1e6,
            "switch_drop_mv": report["switch_drop"] * 1e3,
            **report["figures"],
        }),
    ]
    calibrated = report["calibration"]
    sections.append(("extracted", {
        "calibration_run": calibrated.run,
        "c_wire_ff": calibrated.c_wire * 1e15,
        "ratio": calibrated.ratio,
        "aim_mhz": calibrated.aim / 1e6,
    }))
    for margins in report["headroom"]:
        sections.append((f"headroom.{margins.corner}", {
            "tail_current_ua": margins.tail_current_ua,
            "tail_margin_v": margins.tail_margin_v,
            "pair_margin_v": margins.pair_margin_v,
            "switch_drop_mv": margins.switch_drop_mv,
            "gain": margins.gain,
        }))
    sections.append(("load_drift", {f"{reading}_{'m' if temp < 0 else 'p'}{abs(int(temp))}_pct": value * 100
                                    for (reading, temp), value in report["drift"].items()}))
    return files.design_text("delay_cell.toml", "sized delay cell of the ring", "lewtau.sizing (make size)",
                               sections)


def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau size delay-cell",
                                     formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                     description="Size the delay cell for 100 MHz at tt from ngspice operating "
                                                 "points, with the gain checked at ss, -40 C, 1.62 V and the "
                                                 "headroom at ff, 125 C, 1.98 V.")
    parser.add_argument("design", help="start design file, such as designs/delay_cell.start.toml")
    parser.add_argument("output", help="sized design file to write, such as designs/delay_cell.toml")
    parser.add_argument("--folder", default="build/sizing", help="run folder of the ngspice runs")
    parser.add_argument("--extracted", metavar="RECORD",
                        help="MiM record of transient runs on the extracted ring, such as designs/ring4_mim.toml; "
                             "its last missed run calibrates the wiring and the frequency")
    arguments = parser.parse_args(argv)
    files.writable(arguments.output)
    calibrated = NO_CALIBRATION
    if arguments.extracted:
        calibrated = calibration(files.read_design(arguments.extracted))
    design, report = size(files.read_design(arguments.design), arguments.folder, calibrated=calibrated)
    files.write_text(arguments.output, design_text(design, report))
    print(f"wrote {arguments.output}: {report['frequency'] / 1e6:.1f} MHz predicted with "
          f"{calibrated.c_wire * 1e15:.1f} fF of wiring, aim {calibrated.aim / 1e6:.1f} MHz "
          f"(calibration run {calibrated.run}), gm RL' {report['stage'].gain:.2f} at tt")
    return 0


def predict(design, corner, folder):
    """Stage figures at a corner, with I_T set for the swing as the replica loop sets it."""
    folder = Path(folder)
    fits = fit_resistors(corner, folder / "fit")
    r_xhigh, r_total = load_resistances(fits, design["load"])
    tail_current = SWING_V / r_total
    point = cell_operating_point(design, corner, tail_current, corner.vdd - SWING_V / 2, folder / "op")
    caps = capacitances(design, corner, folder / "caps")
    return half_circuit(point, r_total, r_xhigh, caps), tail_current
