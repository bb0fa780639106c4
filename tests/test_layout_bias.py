# ==============================================================================
# test_layout_bias.py    bias cell layout script and its GDS
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from lewtau import LewtauError
from lewtau.layout import bias, groups, magic, subckt
from lewtau.netlist import bias as netlister

DESIGN = "designs/bias.toml"
SCHEMATIC = "cells/bias.spice"

# sky130 GDS layers of metal1 to metal4, drawing, pin and label
METAL_LAYERS = {(layer, kind) for layer in (68, 69, 70, 71) for kind in (20, 5, 16)}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    script = folder / "bias.tcl"
    cell = bias.write_bias(DESIGN, SCHEMATIC, script, folder / "bias.gds")
    return cell, script, folder


def parameters(line):
    """Generator parameters of a device line of the script."""
    return {key: float(value) for key, value in re.findall(r"(\w+) ([\d.]+)", line.split("{")[1])}


def kit_name(model, device):
    if model.endswith("_po"):
        return f"{model}_{magic.RES_WIDTHS[float(device.params['w'])]}"
    return model


def test_script_uses_kit_generators(written):
    cell, script, _ = written
    text = script.read_text()
    assert "sky130::${kind}_draw" in text and "sky130::subconn_guard_draw" in text
    lines = [line for line in text.splitlines() if line.startswith(("device ", "fixed "))]

    _, _, devices = subckt.read_subckt(SCHEMATIC)
    for device in devices:
        kind = kit_name(device.model, device)
        drawn = [line for line in lines if f" {kind} " in line or line.endswith(f" {kind}")]
        assert drawn, kind
        if device.model == groups.PNP:
            continue
        nf = int(float(device.params.get("nf", 1)))
        w = magic.size(float(device.params["w"]) / nf)
        l = magic.size(float(device.params["l"]))
        sizes = [parameters(line) for line in drawn]
        assert any(s.get("l") == l and s.get("w") == w for s in sizes), device.name


def test_pnp_array_is_three_by_three_with_the_unit_in_the_centre(written):
    cell, script, _ = written
    places = re.findall(r"^place bias_pnp q_(\S+) 0 ([\d.]+) ([\d.]+)$", script.read_text(), re.MULTILINE)
    assert len(places) == 9
    xs = sorted({float(x) for _, x, _ in places})
    ys = sorted({float(y) for _, _, y in places})
    assert len(xs) == 3 and len(ys) == 3
    assert (xs[1] - xs[0] == pytest.approx(groups.PNP_PITCH, rel=1e-6, abs=0)
            and xs[2] - xs[1] == pytest.approx(groups.PNP_PITCH, rel=1e-6, abs=0))
    assert (ys[1] - ys[0] == pytest.approx(groups.PNP_PITCH, rel=1e-6, abs=0)
            and ys[2] - ys[1] == pytest.approx(groups.PNP_PITCH, rel=1e-6, abs=0))

    _, _, devices = subckt.read_subckt(SCHEMATIC)
    emitters = {}
    for device in devices:
        if device.model == groups.PNP:
            emitters.setdefault(device.nets[2], []).append(device.name.lower())
    unit = next(names[0] for names in emitters.values() if len(names) == 1)
    centre = [name for name, x, y in places if float(x) == xs[1] and float(y) == ys[1]]
    assert centre == [unit]


def test_missing_design_fails(tmp_path):
    script = tmp_path / "bias.tcl"
    with pytest.raises(LewtauError, match="does not exist"):
        bias.write_bias(tmp_path / "absent.toml", SCHEMATIC, script, tmp_path / "bias.gds")
    assert not script.exists()


def changed_design(tmp_path, section, key, value):
    """The design file with one value changed in one section."""
    lines, current = [], None
    for line in Path(DESIGN).read_text().splitlines():
        if line.startswith("["):
            current = line.strip("[] ")
        elif current == section and re.match(rf"{key}\s*=", line):
            line = f"{key} = {value}"
        lines.append(line)
    path = tmp_path / "bias.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sizes_follow_the_design(written, tmp_path):
    _, original, _ = written
    design = changed_design(tmp_path, "mirror", "l", 0.6)
    schematic = netlister.write(design, tmp_path / "bias.spice")
    script = tmp_path / "bias.tcl"
    bias.write_bias(design, schematic, script, tmp_path / "bias.gds")

    def lengths(text):
        return {parameters(line)["l"] for line in text.splitlines()
                if line.startswith("device ") and " sky130_fd_pr__pfet_01v8 " in line}

    assert 0.6 not in lengths(original.read_text())
    assert 0.6 in lengths(script.read_text())


def test_stale_schematic_fails(tmp_path):
    design = changed_design(tmp_path, "mirror", "l", 0.6)
    script = tmp_path / "bias.tcl"
    with pytest.raises(LewtauError, match="differs from the netlist"):
        bias.write_bias(design, SCHEMATIC, script, tmp_path / "bias.gds")
    assert not script.exists()


@pytest.mark.parametrize("section, key, value, message", [
    ("load", "high_w", 0.5, "kit widths"),
    ("replica", "switch_w", 0.3, "below the kit"),
])
def test_size_that_does_not_fit_fails(tmp_path, section, key, value, message):
    design = changed_design(tmp_path, section, key, value)
    assert design.read_text() != Path(DESIGN).read_text()
    script = tmp_path / "bias.tcl"
    with pytest.raises(LewtauError, match=message):
        bias.write_bias(design, SCHEMATIC, script, tmp_path / "bias.gds")
    assert not script.exists()


def test_gds_ports_are_labelled_on_metal(written):
    cell, script, folder = written
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd=folder,
                   stdin=subprocess.DEVNULL, capture_output=True, check=True)
    layout = kdb.Layout()
    layout.read(str(folder / "bias.gds"))
    top = layout.top_cell()
    assert top.name == "bias"

    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in METAL_LAYERS:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text_string, set()).add(info.layer)
    assert set(cell.ports) <= set(labels)
    assert labels["VDD"] == {68} and labels["VSS"] == {68}


# ------------------------------------------------------------------------------
# Outline from the floor plan
# ------------------------------------------------------------------------------

WIDTH = 109.15


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_fitted")
    return bias.write_bias(DESIGN, SCHEMATIC, folder / "bias.tcl", folder / "bias.gds", WIDTH)


def test_fitted_cell_takes_the_given_width(fitted):
    assert fitted.width == pytest.approx(WIDTH, abs=0)
    assert max(group.right for group in fitted.groups) + bias.EDGE <= WIDTH + 1e-9
    assert min(group.left for group in fitted.groups) >= 0.0


def test_fitted_groups_keep_their_gaps(fitted):
    placed = fitted.groups
    for index, first in enumerate(placed):
        for second in placed[index + 1:]:
            apart = (first.right + bias.GROUP_GAP <= second.left + 1e-9 or second.right + bias.GROUP_GAP
                     <= first.left + 1e-9 or first.top + bias.GROUP_GAP <= second.bottom + 1e-9
                     or second.top + bias.GROUP_GAP <= first.bottom + 1e-9)
            assert apart, (first.title(), second.title())


def test_width_under_the_widest_group_fails(tmp_path):
    with pytest.raises(LewtauError, match="narrower than its widest group"):
        bias.write_bias(DESIGN, SCHEMATIC, tmp_path / "bias.tcl", tmp_path / "bias.gds", 40.0)


def slot(name, width, height):
    return (name, width, height, 0, 0)


def test_width_packing_fills_the_least_height():
    # two half-width slots side by side under a full-width one, whatever the order given
    slots = [slot("wide", 10, 2), slot("left", 5, 3), slot("right", 5, 3)]
    for order in (slots, slots[::-1]):
        packed, places = bias.width_packing(order, 10, tries=4)
        assert groups.skyline(packed, 10)[1] == 5
        assert len(places) == 3


def test_width_packing_of_a_slot_wider_than_the_strip_gives_no_places():
    _, places = bias.width_packing([slot("wide", 11, 2), slot("small", 2, 2)], 10, tries=4)
    assert places is None


def test_capacitor_rows_have_no_end_dummies(fitted):
    rows = [group for group in fitted.groups if isinstance(group, groups.MosRow)]
    capacitors = [row for row in rows if all(finger.left == finger.right for segment in row.segments
                                             for finger in segment.fingers)]
    assert capacitors
    for row in capacitors:
        assert all(finger.device for segment in row.segments for finger in segment.fingers)
    matched = [row for row in rows if any(not finger.device for segment in row.segments
                                          for finger in segment.fingers)]
    assert matched
