# ==============================================================================
# common.py    helpers shared by the cell benches
# ==============================================================================

import dataclasses
import math
from concurrent.futures import ProcessPoolExecutor

from lewtau import LewtauError, kit


# ------------------------------------------------------------------------------
# Points and bounds
# ------------------------------------------------------------------------------

MARGIN_V = 0.15
JOBS     = 3

# Bias working point, checked in every bench that holds the bias cell
VBN_V          = (0.70, 1.10)
BGOOD_FRACTION = 0.9
RAIL_V         = 0.1


def point_corner(name, temp, vdd):
    return dataclasses.replace(kit.corner(name), temp=float(temp), vdd=float(vdd))


def within(value, bounds):
    low, high = bounds
    return low <= value <= high


# ------------------------------------------------------------------------------
# Deck fields
# ------------------------------------------------------------------------------

def inner(device, model):
    kind = "q" if "pnp" in model else "m"
    return f"@{kind}.{device}.{kind}{model}"


def port_name(net, prefix="x1"):
    return net.lower() if net.upper() in ("VBN", "VREF", "BGOOD") else f"{prefix}.{net.lower()}"


def working_point_key(temp, vdd):
    return f"tt_{'m' if temp < 0 else 'p'}{abs(int(temp))}_{int(round(vdd * 100))}"


def working_point(design, temp, vdd):
    """Stored node voltages of tt at the temperature and supply, for nodesets."""
    key = working_point_key(temp, vdd)
    table = design.get("working_point", {}).get(key)
    if not table:
        raise LewtauError(f"bias design holds no working point {key}; run make size-bias")
    return {name: float(value) for name, value in table.items()}


def stored_nodeset(design, temp, vdd, names):
    """.nodeset of the stored working point; names maps each stored net to deck nodes."""
    point = working_point(design, temp, vdd)
    entries = []
    for net, value in point.items():
        for node in names(net):
            entries.append(f"v({node})={value:.5f}")
    return ".nodeset " + " ".join(entries)


# ------------------------------------------------------------------------------
# Runs and rows
# ------------------------------------------------------------------------------

def map_jobs(function, jobs, items):
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, JOBS))) as pool:
        return list(pool.map(function, items))


def worst(rows, key, lowest=True):
    """The row with the lowest (or highest) value of key; ties keep the first."""
    if not rows:
        raise LewtauError(f"no rows to pick the worst {key} from")
    pick = None
    for row in rows:
        value = row[key]
        if value is None or (isinstance(value, float) and math.isnan(value)):
            raise LewtauError(f"{key} is missing in a row")
        if pick is None or (value < pick[key] if lowest else value > pick[key]):
            pick = row
    return pick
