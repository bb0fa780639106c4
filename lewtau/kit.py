# ==============================================================================
# kit.py    corners and model cards of the PDK
# ==============================================================================

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lewtau import LewtauError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = "signoff/ring.limits.toml"

KITS = ("sky130A",)
PASSIVE = ("low", "nom", "high")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


# ------------------------------------------------------------------------------
# Corners of the limits file
# ------------------------------------------------------------------------------

def _limits_path(limits):
    path = Path(limits)
    if not path.is_absolute() and not path.exists():
        path = ROOT / path
    if not path.is_file():
        raise LewtauError(f"limits file {limits} does not exist")
    return path


def _tables(limits, kind):
    path = _limits_path(limits)
    try:
        return path, tomllib.loads(path.read_text()).get(kind, [])
    except tomllib.TOMLDecodeError as error:
        raise LewtauError(f"limits file {path} is not valid TOML: {error}") from error


def corners(limits=LIMITS):
    path, tables = _tables(limits, "corner")

    result = []
    for table in tables:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in table]
        if missing:
            raise LewtauError(f"corner {table.get('name', '?')} in {path} lacks {', '.join(missing)}")
        res = table.get("res", "nom")
        cap = table.get("cap", "nom")
        for kind, value in (("res", res), ("cap", cap)):
            if value not in PASSIVE:
                raise LewtauError(
                    f"corner {table['name']} in {path} has {kind} = {value!r}, "
                    f"expected one of {', '.join(PASSIVE)}")
        try:
            vdd = float(table["vdd"])
            temp = float(table["temp"])
        except (TypeError, ValueError) as error:
            raise LewtauError(f"corner {table['name']} in {path} has a non-numeric vdd or temp") from error
        result.append(Corner(str(table["name"]), str(table["process"]), vdd, temp, res, cap))
    return result


def spec_bounds(name, limits=LIMITS):
    """(min, max) of a specification row; a side that the row leaves open is None."""
    path, tables = _tables(limits, "spec")
    found = [table for table in tables if table.get("name") == name]
    if len(found) != 1:
        raise LewtauError(f"limits file {path} holds {len(found)} rows named {name}, not one")
    bounds = []
    for key in ("min", "max"):
        value = found[0].get(key)
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise LewtauError(f"row {name} in {path} has {key} = {value!r}, not a number")
        bounds.append(None if value is None else float(value))
    if bounds == [None, None]:
        raise LewtauError(f"row {name} in {path} has neither a min nor a max")
    return tuple(bounds)


def corner(name, limits=LIMITS):
    found = {entry.name: entry for entry in corners(limits)}
    if name not in found:
        known = ", ".join(found) or "none"
        raise LewtauError(f"unknown corner {name!r} (corners in {limits}: {known})")
    return found[name]


# ------------------------------------------------------------------------------
# Model cards
# ------------------------------------------------------------------------------

def combined(kit="sky130A"):
    """Folder of the kit's combined ngspice models."""
    if kit not in KITS:
        raise LewtauError(f"kit {kit!r} is not supported (supported: {', '.join(KITS)})")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LewtauError("PDK_ROOT is not set")
    folder = Path(root) / kit / "libs.tech" / "combined"
    if not (folder / "sky130.lib.spice").is_file():
        raise LewtauError(f"{folder / 'sky130.lib.spice'} does not exist (check PDK_ROOT)")
    return folder


def _section(library, name):
    lines = library.read_text().splitlines()
    start = re.compile(rf"^\.lib\s+{re.escape(name)}\s*$", re.IGNORECASE)
    end = re.compile(rf"^\.endl\b", re.IGNORECASE)
    for index, line in enumerate(lines):
        if start.match(line.strip()):
            body = []
            for line in lines[index + 1:]:
                if end.match(line.strip()):
                    return body
                body.append(line.strip())
    return None


def model_lines(corner, kit="sky130A", mismatch=False):
    """Lines that load the transistor and passive corners of one Corner.

    mismatch takes the parameters of the kit's mismatch section of the same
    process (tt_mm for tt), which switches on MC_MM_SWITCH.
    """
    folder = combined(kit)
    library = folder / "sky130.lib.spice"

    # The kit pairs the passive corners with tt only, so the section of the
    # transistor corner is copied and its passive includes are swapped.
    section = _section(library, f"{corner.process}_mm" if mismatch else corner.process)
    fet = f"continuous/parameters_fet_{corner.process}.spice"
    if section is None or not any(line.split()[-1:] == [fet] for line in section):
        raise LewtauError(f"unknown process {corner.process!r} in {library}")
    for kind, value in (("res", corner.res), ("cap", corner.cap)):
        if value not in PASSIVE or not (folder / f"continuous/parameters_{kind}_{value}.spice").is_file():
            raise LewtauError(f"unknown {kind} corner {value!r} in {folder / 'continuous'}")

    result = []
    for line in section:
        words = line.split()
        if not words:
            continue
        card = words[0].lower()
        if card == ".param":
            result.append(line)
            continue
        if card != ".include" or len(words) != 2:
            continue
        target = words[1].strip("\"'")
        name = Path(target).name
        if not target.startswith("continuous/"):
            continue
        if name.startswith("parameters_res_"):
            target = f"continuous/parameters_res_{corner.res}.spice"
        elif name.startswith("parameters_cap_"):
            target = f"continuous/parameters_cap_{corner.cap}.spice"
        elif not (name.startswith("parameters_fet_") or name.startswith("models_")):
            continue
        path = folder / target
        if not path.is_file():
            raise LewtauError(f"model file {path} does not exist")
        result.append(f'.include "{path}"')

    # width-fixed resistor names, as Magic extracts them
    wrappers = folder / "rescap" / "sky130_fd_pr__model__res.model.spice"
    if not wrappers.is_file():
        raise LewtauError(f"model file {wrappers} does not exist")
    result.append(f'.include "{wrappers}"')
    return result
