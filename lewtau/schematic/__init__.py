# ==============================================================================
# __init__.py    cell schematics rendered from design parameters
# ==============================================================================

from pathlib import Path

import jinja2

from lewtau import LewtauError

TEMPLATES = Path(__file__).resolve().parents[1] / "templates"

# Diffusion extension from gate edge to the end of a single finger, um
DIFFUSION_END_UM = 0.29


def snap(value, grid=0.01):
    return round(round(value / grid) * grid, 6)


def diffusion(w, fingers=1):
    """Area and perimeter cards of a MOS device as the kit's symbols give them."""
    finger = w / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    ad = drains * finger * DIFFUSION_END_UM
    as_ = sources * finger * DIFFUSION_END_UM
    pd = 2 * drains * (finger + DIFFUSION_END_UM)
    ps = 2 * sources * (finger + DIFFUSION_END_UM)
    return f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}"


def positive(design, section, keys, owner="design"):
    """The section as a dictionary, once every named key holds a positive number."""
    if section not in design:
        raise LewtauError(f"{owner} has no [{section}] section")
    values = dict(design[section])
    missing = [key for key in keys if key not in values]
    if missing:
        raise LewtauError(f"{owner} has no {', '.join(missing)} in [{section}]")
    for key in keys:
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise LewtauError(f"[{section}] {key} must be a positive number, not {value!r}")
    return values


def whole(values, section, keys):
    for key in keys:
        if int(values[key]) != values[key]:
            raise LewtauError(f"[{section}] {key} must be a whole number, not {values[key]!r}")
        values[key] = int(values[key])


def render(template, context):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template(template).render(**context)


def body(text, subckt):
    """Instance lines of one subcircuit of a netlist, each split into words."""
    inside, found, seen = False, [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            seen = seen or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            found.append(words)
    if not seen:
        raise LewtauError(f"the netlist holds no .subckt {subckt}")
    return found
