# ==============================================================================
# spice.py    ngspice batch runs and operating-point records
# ==============================================================================

import math
import os
import re
import shutil
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from spicelib.sim.simulator import SpiceSimulatorError
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from lewtau import LewtauError, files
from lewtau import kit as pdk

NGSPICE = "ngspice"

# The kit's spinit settings, plus a single thread for the BSIM4 OpenMP loop
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|from checkvalid|simulation\(s\) aborted|dc solution failed"
    r"|timestep too small",
    re.IGNORECASE)

BEGIN = "lewtau records begin"
END = "lewtau records end"
RECORD = re.compile(r"^(\S+) = (\S+)$")
LISTING = re.compile(r"^\s*\d+\s*:\s*(\S+)")

# Instance values printed for every MOSFET
VALUES = ("gm", "gds", "gmbs", "id", "vgs", "vds", "vbs", "vth", "vdsat",
          "cgg", "cgs", "cgd", "cgb", "cdg", "cdd", "cdb", "csb",
          "cgso", "cgdo", "cgbo", "capbd", "capbs")


# ------------------------------------------------------------------------------
# Batch run
# ------------------------------------------------------------------------------

# spicelib starts ngspice -b -o NAME.log -r NAME.raw NAME.sp. A control block
# that writes NAME.raw loses it at the end of the batch run, so waveforms are
# written under another name.
class Ngspice(NGspiceSimulator):
    # spicelib passes -D ngbehavior=kiltpsa unless this is None, and that
    # would override the kit's hsa mode that .spiceinit sets.
    _compatibility_mode = None


def run(deck, folder, name="deck", expect=()):
    """Run one deck in batch mode in its own folder and return the log."""
    folder = files.folder(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)

    # spicelib keeps the executable it found at import, so PATH is searched again for every run
    executable = shutil.which(NGSPICE)
    if executable is None:
        raise LewtauError(f"{NGSPICE} is not on PATH")
    simulator = Ngspice.create_from(executable)

    # spicelib starts ngspice with this process's environment, so the thread count is set in it
    os.environ["OMP_NUM_THREADS"] = "1"

    # A log left by an earlier run must never stand in for this one.
    log_path = folder / f"{name}.log"
    log_path.unlink(missing_ok=True)
    with tempfile.TemporaryFile("w+", errors="replace") as output, \
            tempfile.TemporaryFile("w+", errors="replace") as messages:
        try:
            status = simulator.run(Path(path.name), stdout=output, stderr=messages, cwd=folder)
        except (FileNotFoundError, SpiceSimulatorError) as error:
            raise LewtauError(f"{NGSPICE} is not on PATH") from error
        output.seek(0)
        messages.seek(0)
        banner, stderr = output.read(), messages.read()

    # With -o the printed lines go to the log file, not to stdout
    if not log_path.is_file():
        detail = f": {stderr.strip().splitlines()[0]}" if stderr.strip() else ""
        raise LewtauError(f"ngspice wrote no log {log_path} for {path} (status {status}){detail}")
    printed = log_path.read_text(errors="replace")
    log = banner + printed + stderr
    log_path.write_text(log)

    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise LewtauError(f"ngspice failed on {path}: {errors[0]} (see {log_path})")
    if status != 0:
        raise LewtauError(f"ngspice exited with status {status} on {path} (see {log_path})")
    for text in expect:
        if text not in printed:
            raise LewtauError(f"ngspice printed no '{text}' for {path} (see {log_path})")
    return log


# ------------------------------------------------------------------------------
# Printed records
# ------------------------------------------------------------------------------
# spicelib's log readers take LTspice and QSPICE logs only, so the lines that
# ngspice prints are parsed here.

def _number(line, text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise LewtauError(f"unparsed line in the ngspice records: {line!r}")
    return value


def records(log):
    """The 'name = value' lines between the record markers, as floats."""
    lines = [line.strip() for line in log.splitlines()]
    try:
        first = lines.index(BEGIN)
        last = lines.index(END, first)
    except ValueError as error:
        raise LewtauError("the ngspice log holds no complete block of records") from error

    result = {}
    for line in lines[first + 1:last]:
        match = RECORD.match(line)
        if not match:
            raise LewtauError(f"unparsed line in the ngspice records: {line!r}")
        key, text = match.groups()
        if key.lower() in result:
            raise LewtauError(f"{key} is printed twice in the ngspice records")
        result[key.lower()] = _number(line, text)
    return result


def printed_values(log, names):
    """Values of the named 'name = value' lines anywhere in a log."""
    wanted = {name.lower(): name for name in names}
    result = {}
    for line in log.splitlines():
        match = RECORD.match(line.strip())
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        value = _number(line, match.group(2))
        if result.get(name, value) != value:
            raise LewtauError(f"{name} is printed twice with different values")
        result[name] = value
    missing = [name for name in names if name not in result]
    if missing:
        raise LewtauError(f"ngspice printed no value for {', '.join(missing)}")
    return result


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

@dataclass
class Mosfet:
    # Currents and voltages are in the device's own polarity, as ngspice
    # prints them, so a PMOS in normal operation shows positive id, vgs and vds.
    gm: float
    gds: float
    gmbs: float
    id: float
    vgs: float
    vds: float
    vbs: float
    vth: float
    vdsat: float

    # totals, F
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    csb: float
    cdg: float
    cgg: float
    cdd: float

    # intrinsic parts, sign turned to the usual Cxy = -dQx/dVy
    cgs_intrinsic: float
    cgd_intrinsic: float
    cgb_intrinsic: float
    cdb_intrinsic: float
    csb_intrinsic: float
    cdg_intrinsic: float

    # overlap and junction parts
    cgs_overlap: float
    cgd_overlap: float
    cgb_overlap: float
    cdb_junction: float
    csb_junction: float


@dataclass
class OperatingPoint:
    nodes: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)


def mosfet(values, name="device"):
    """Mosfet from the raw ngspice instance values of one BSIM4 device."""
    missing = [key for key in VALUES if key not in values]
    if missing:
        raise LewtauError(f"{name} has no value for {', '.join(missing)} in the ngspice records")
    v = values

    # In reverse mode ngspice prints every value with source and drain swapped
    if v["vds"] < -1e-6:
        raise LewtauError(f"{name} runs with source and drain swapped (VDS = {v['vds']:.3g} V), "
                          "which the reader does not map back")

    # ngspice gives dQx/dVy of the intrinsic charge only. The overlap
    # (cgso, cgdo, cgbo, already times the effective width or length) and the
    # junctions (capbd, capbs) are separate stamps and must be added here.
    device = Mosfet(
        gm=v["gm"], gds=v["gds"], gmbs=v["gmbs"], id=v["id"],
        vgs=v["vgs"], vds=v["vds"], vbs=v["vbs"], vth=v["vth"], vdsat=v["vdsat"],
        cgs=v["cgso"] - v["cgs"],
        cgd=v["cgdo"] - v["cgd"],
        cgb=v["cgbo"] - v["cgb"],
        cdb=v["capbd"] - v["cdb"],
        csb=v["capbs"] - v["csb"],
        cdg=v["cgdo"] - v["cdg"],
        cgg=v["cgg"] + v["cgso"] + v["cgdo"] + v["cgbo"],
        cdd=v["cdd"] + v["cgdo"] + v["capbd"],
        cgs_intrinsic=-v["cgs"],
        cgd_intrinsic=-v["cgd"],
        cgb_intrinsic=-v["cgb"],
        cdb_intrinsic=-v["cdb"],
        csb_intrinsic=-v["csb"],
        cdg_intrinsic=-v["cdg"],
        cgs_overlap=v["cgso"],
        cgd_overlap=v["cgdo"],
        cgb_overlap=v["cgbo"],
        cdb_junction=v["capbd"],
        csb_junction=v["capbs"],
    )
    for total in ("cgs", "cgd", "cdb", "csb", "cgg", "cdd"):
        if not getattr(device, total) > 0:
            raise LewtauError(f"{name} has {total} = {getattr(device, total):.3e} F, not positive")
    return device


def _instances(log):
    return [match.group(1).lower() for line in log.splitlines() if (match := LISTING.match(line))]


def inner_device(path, names):
    """ngspice name of the M device behind the kit-level instance path."""
    path = path.lower()
    found = [name for name in names
             if name == f"m.{path}"
             or (name.startswith(f"m.{path}.") and "." not in name[len(path) + 3:])]
    if len(found) != 1:
        reason = "no MOSFET" if not found else f"{len(found)} MOSFETs"
        raise LewtauError(f"device {path} matches {reason} in the ngspice listing")
    return found[0]


def parse(log, devices):
    """OperatingPoint from the record block of an operating-point log."""
    values = records(log)
    point = OperatingPoint()
    for key, value in values.items():
        if key.startswith("@"):
            continue
        if key.endswith("#branch"):
            point.currents[key[:-len("#branch")]] = value
        elif "#" not in key:
            point.nodes[key] = value

    instances = {}
    for key in values:
        match = re.match(r"^@(m\.[^\[]+)\[(\w+)\]$", key)
        if match:
            instances.setdefault(match.group(1), {})[match.group(2)] = values[key]
    for path in devices:
        name = inner_device(path, list(instances))
        point.devices[path.lower()] = mosfet(instances[name], path)
    return point


def _deck(title, circuit, corner, kit, control):
    if re.search(r"^\s*\.(end|control)\b", circuit, re.IGNORECASE | re.MULTILINE):
        raise LewtauError("the circuit must not hold .end or .control, they are added")
    lines = [f"* {title}", *pdk.model_lines(corner, kit), f".temp {corner.temp:g}", "",
             circuit.strip(), "", ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(circuit, corner, devices, folder, kit="sky130A"):
    """ngspice .op of a deck body with the BSIM4 values of the named devices."""
    folder = Path(folder)

    # The wrapper's inner device name differs between kit cells, so it is
    # taken from ngspice's own expanded listing in a first, short run.
    listing = run(_deck("lewtau listing", circuit, corner, kit, ["listing e", "quit"]), folder, "listing")
    names = _instances(listing)
    inner = {path: inner_device(path, names) for path in devices}

    control = ["op", f"echo {BEGIN}", "print all"]
    for path in devices:
        control += [f"print @{inner[path]}[{key}]" for key in VALUES]
    control.append(f"echo {END}")
    log = run(_deck(f"lewtau operating point at {corner.name}", circuit, corner, kit, control),
              folder, "op", expect=(BEGIN, END))
    return parse(log, devices)
