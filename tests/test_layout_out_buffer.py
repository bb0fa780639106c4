# ==============================================================================
# test_layout_out_buffer.py    output buffer layout script and its GDS
# ==============================================================================

import os
import re
import subprocess
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from lewtau import LewtauError, files
from lewtau.layout import delay_cell, magic, out_buffer, subckt
from lewtau.netlist import out_buffer as netlister

DESIGN = "designs/out_buffer.toml"
SCHEMATIC = "cells/out_buffer.spice"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# sky130 GDS layers of metal1 and metal2, drawing, pin and label
METAL = {68: "metal1", 69: "metal2"}
PIN_KINDS = (20, 5, 16)


def changed_design(tmp_path, changes):
    """The design file with values changed, given as {(section, key): value}."""
    lines, current, left = [], None, dict(changes)
    for line in Path(DESIGN).read_text().splitlines():
        if line.startswith("["):
            current = line.strip("[] ")
        else:
            match = re.match(r"(\w+)\s*=", line)
            if match and (current, match.group(1)) in left:
                line = f"{match.group(1)} = {left.pop((current, match.group(1)))}"
        lines.append(line)
    assert not left
    path = tmp_path / "out_buffer.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def sized(tmp_path, changes):
    """A changed design with its own rendered schematic."""
    design = changed_design(tmp_path, changes)
    return design, netlister.write(design, tmp_path / "out_buffer.spice")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("out_buffer")
    script = folder / "out_buffer.tcl"
    cell = out_buffer.write_out_buffer(DESIGN, SCHEMATIC, script, folder / "out_buffer.gds")
    return cell, script, folder


def parameters(line):
    return {key: float(value) for key, value in re.findall(r"(\w+) ([\d.]+)", line.split("{")[1])}


def drawn_fingers(cell):
    """{device: (model, w, l)} of every finger that the layout draws."""
    result = {}
    for row in cell.pair.rows:
        for finger in row:
            result[finger.device] = (cell.pair.model, cell.pair.w, cell.pair.l)
    for group in cell.groups:
        for segment in group.segments:
            for finger in segment.fingers:
                if finger.device:
                    result[finger.device] = (group.model, segment.w, segment.l)
    return result


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def test_every_device_is_drawn_with_its_size(written):
    cell, script, _ = written
    _, _, devices = subckt.read_subckt(SCHEMATIC, "out_buffer")
    drawn = drawn_fingers(cell)
    assert sorted(drawn) == sorted(device.name for device in devices)
    lines = [parameters(line) | {"kind": line.split()[2]}
             for line in script.read_text().splitlines() if line.startswith("device ")]
    for device in devices:
        w, l = magic.size(float(device.params["w"])), magic.size(float(device.params["l"]))
        assert drawn[device.name] == (device.model, w, l), device.name
        assert any(p["kind"] == device.model and p["w"] == w and p["l"] == l for p in lines), device.name


def test_sizes_follow_the_design(tmp_path):
    design, schematic = sized(tmp_path, {("converter", "tail_fingers"): 3, ("gain", "sink_fingers"): 5,
                                         ("pair", "w"): 2.5, ("mirror", "fingers"): 2})
    cell = out_buffer.write_out_buffer(design, schematic, tmp_path / "b.tcl", tmp_path / "b.gds")
    drawn = drawn_fingers(cell)
    assert sum(name.startswith("MT") for name in drawn) == 3
    assert sum(name.startswith("MCN") for name in drawn) == 5
    assert sum(name.startswith(("MPD", "MPO")) for name in drawn) == 4
    assert cell.pair.w == 2.5 and drawn["MA0"][1] == 2.5


# ------------------------------------------------------------------------------
# Pair and mirror
# ------------------------------------------------------------------------------

def centroids(rows):
    """Mean x and mean row of the A and B fingers, from the gate positions."""
    places = {"A": [], "B": []}
    for level, fingers in enumerate(rows):
        for x, finger in fingers:
            kind = re.match(r"M(D?)([AB])\d+$", finger.device)
            if kind and not kind.group(1):
                places[kind.group(2)].append((x, level))
    return {kind: (sum(x for x, _ in p) / len(p), sum(y for _, y in p) / len(p)) for kind, p in places.items()}


@pytest.mark.parametrize("changes", [{}, {("pair", "fingers"): 4, ("pair", "l"): 0.3},
                                     {("pair", "fingers"): 6}])
def test_pair_is_common_centroid_with_end_dummies(tmp_path, changes):
    design, schematic = sized(tmp_path, changes)
    cell = out_buffer.write_out_buffer(design, schematic, tmp_path / "b.tcl", tmp_path / "b.gds")
    pair = cell.pair
    rows = [pair.gates(pair.low), pair.gates(pair.high)]
    for fingers in rows:
        names = [finger.device for _, finger in fingers]
        assert re.match(r"MD[AB]\d$", names[0]) and re.match(r"MD[AB]\d$", names[-1])
        assert not any(re.match(r"MD", name) for name in names[1:-1])
    low = [finger.device[1] for _, finger in rows[0]][1:-1]
    high = [finger.device[1] for _, finger in rows[1]][1:-1]
    assert low[:2] == ["A", "B"] and high == ["B" if k == "A" else "A" for k in low]
    assert [x for x, _ in rows[0]] == [x for x, _ in rows[1]]
    found = centroids(rows)
    assert found["A"] == pytest.approx(found["B"], rel=0, abs=1e-9)
    assert pair.shared == (pair.l >= 0.26)


def test_an_off_centre_order_is_caught():
    Finger = out_buffer.Finger
    rows = [[(0.0, Finger("MA0", "INP", "D", "S")), (1.0, Finger("MB0", "INN", "S", "X"))],
            [(0.0, Finger("MA1", "INP", "D", "S")), (1.0, Finger("MB1", "INN", "S", "X"))]]
    found = centroids(rows)
    assert found["A"][0] != pytest.approx(found["B"][0], rel=0, abs=1e-3)


def test_mirror_is_matched_in_its_own_well(written):
    cell, _, _ = written
    mirror = next(group for group in cell.groups if group.name.endswith("mirror"))
    assert mirror.polarity == "p" and mirror.ring_net == "VDD"
    names = [finger.device for segment in mirror.segments for finger in segment.fingers]
    assert names[0] == "" and names[-1] == ""
    fingers = tomllib.loads(Path(DESIGN).read_text())["mirror"]["fingers"]
    assert sorted(names[1:-1]) == sorted([f"{kind}{index}" for kind in ("MPD", "MPO") for index in range(fingers)])
    others = [finger.device for group in cell.groups if group is not mirror
              for segment in group.segments for finger in segment.fingers]
    assert not any(name.startswith(("MPD", "MPO")) for name in others)


def test_matched_fingers_are_abba():
    class Device:
        def __init__(self, name, nets):
            self.name, self.nets = name, nets

    first = [Device(f"MPD{k}", ["D", "D", "VDD", "VDD"]) for k in range(2)]
    second = [Device(f"MPO{k}", ["X", "D", "VDD", "VDD"]) for k in range(2)]
    fingers = out_buffer.matched_fingers(first, second, "VDD")
    assert [finger.device[:3] for finger in fingers[1:-1]] == ["MPD", "MPO", "MPO", "MPD"]
    strips = [fingers[0].left] + [finger.right for finger in fingers]
    assert strips == ["D", "D", "VDD", "X", "VDD", "D", "D"]


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_design_fails(tmp_path):
    script = tmp_path / "b.tcl"
    with pytest.raises(LewtauError, match="does not exist"):
        out_buffer.write_out_buffer(tmp_path / "absent.toml", SCHEMATIC, script, tmp_path / "b.gds")
    assert not script.exists()


def test_garbled_design_fails(tmp_path):
    design = tmp_path / "out_buffer.toml"
    design.write_text(Path(DESIGN).read_text().replace("[pair]", "[pair"))
    script = tmp_path / "b.tcl"
    with pytest.raises(LewtauError, match="not valid TOML"):
        out_buffer.write_out_buffer(design, SCHEMATIC, script, tmp_path / "b.gds")
    assert not script.exists()


def test_missing_schematic_fails(tmp_path):
    script = tmp_path / "b.tcl"
    with pytest.raises(LewtauError, match="does not exist"):
        out_buffer.write_out_buffer(DESIGN, tmp_path / "absent.spice", script, tmp_path / "b.gds")
    assert not script.exists()


def test_garbled_schematic_fails(tmp_path):
    schematic = tmp_path / "out_buffer.spice"
    schematic.write_text(Path(SCHEMATIC).read_text().replace(".subckt out_buffer ", ".subckt outbuffer "))
    script = tmp_path / "b.tcl"
    with pytest.raises(LewtauError, match="holds no .subckt out_buffer"):
        out_buffer.write_out_buffer(DESIGN, schematic, script, tmp_path / "b.gds")
    assert not script.exists()


def test_stale_schematic_fails(tmp_path):
    fingers = tomllib.loads(Path(DESIGN).read_text())["converter"]["tail_fingers"]
    design = changed_design(tmp_path, {("converter", "tail_fingers"): fingers + 1})
    script = tmp_path / "b.tcl"
    with pytest.raises(LewtauError, match="differs from the netlist.*lewtau netlist out-buffer"):
        out_buffer.write_out_buffer(design, SCHEMATIC, script, tmp_path / "b.gds")
    assert not script.exists()


@pytest.mark.parametrize("changes, message", [
    ({("pair", "w"): 4.13}, "does not fit between the VBN line"),
    ({("logic", "nmos_w"): 0.4}, "below the kit's 0.42 um"),
    ({("pair", "fingers"): 3}, "even whole number"),
])
def test_size_that_does_not_fit_fails(tmp_path, changes, message):
    design = changed_design(tmp_path, changes)
    script = tmp_path / "b.tcl"
    with pytest.raises(LewtauError, match=message):
        out_buffer.write_out_buffer(design, SCHEMATIC, script, tmp_path / "b.gds")
    assert not script.exists()


def test_widest_pair_that_fits_is_drawn(tmp_path):
    design, schematic = sized(tmp_path, {("pair", "w"): 4.12})
    cell = out_buffer.write_out_buffer(design, schematic, tmp_path / "b.tcl", tmp_path / "b.gds")
    assert cell.pair.w == 4.12


# ------------------------------------------------------------------------------
# Frame and pins
# ------------------------------------------------------------------------------

def read_gds(gds):
    """The top cell, {label: (layer name, x, y)} and the merged metal of each layer name."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    labels, metal = {}, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METAL:
            continue
        if info.datatype == 20:
            region = kdb.Region(top.begin_shapes_rec(index))
            metal[METAL[info.layer]] = region.merged()
        elif info.datatype in PIN_KINDS:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    point = shape.dtext.trans.disp
                    labels[shape.text_string] = (METAL[info.layer], round(point.x, 3), round(point.y, 3))
    return layout, top, labels, metal


def covers(layout, metal, layer, x0, y0, x1, y1):
    box = kdb.Region(kdb.Box(*(round(v / layout.dbu) for v in (x0, y0, x1, y1))))
    return (box - metal[layer]).is_empty()


def run_magic(script):
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name], cwd=script.parent,
                   stdin=subprocess.DEVNULL, capture_output=True, check=True)


def frame_of(width, height):
    """{pin: (layer, x0, y0, x1, y1)} where the abutment with a row of stages needs each pin."""
    rail, line, signal = delay_cell.RAIL_WIDTH, delay_cell.LINE_WIDTH / 2, delay_cell.SIGNAL_WIDTH / 2
    frame = {"VDD": ("metal1", 0, height - rail, width, height), "VSS": ("metal1", 0, 0, width, rail),
             "EN": ("metal2", 0, delay_cell.EN_Y - line, width, delay_cell.EN_Y + line),
             "VBN": ("metal2", 0, delay_cell.VBN_Y - line, width, delay_cell.VBN_Y + line),
             "INP": ("metal2", 0, delay_cell.OUTP_Y - signal, delay_cell.PIN_LENGTH, delay_cell.OUTP_Y + signal),
             "INN": ("metal2", 0, delay_cell.OUTN_Y - signal, delay_cell.PIN_LENGTH, delay_cell.OUTN_Y + signal)}
    for name, y in (("BGOOD", 2.4), ("HOLD", 5.9), ("OUT", 8.0)):
        frame[name] = ("metal2", width - out_buffer.RIGHT_PIN, y - 0.15, width, y + 0.15)
    return frame


def misplaced(layout, labels, metal, frame):
    """Pins whose label lies off their place or whose place is not wholly metal of the label's layer."""
    wrong = []
    for name, (layer, x0, y0, x1, y1) in frame.items():
        found, x, y = labels.get(name, (None, None, None))
        if found != layer or not (x0 <= x <= x1 and y0 <= y <= y1) or not covers(layout, metal, layer,
                                                                                  x0, y0, x1, y1):
            wrong.append(name)
    return wrong


def test_pins_sit_where_the_row_abuts(written, tmp_path):
    cell, script, folder = written
    run_magic(script)
    layout, top, labels, metal = read_gds(folder / "out_buffer.gds")
    assert top.name == "out_buffer"
    box = top.dbbox()
    width, height = box.width(), box.height()
    assert (box.left, box.bottom) == (0, 0)
    assert height == pytest.approx(delay_cell.CELL_HEIGHT, rel=0, abs=1e-6)
    assert width == pytest.approx(cell.width, rel=0, abs=1e-6)
    frame = frame_of(width, height)
    assert sorted(frame) == sorted(cell.ports)
    assert misplaced(layout, labels, metal, frame) == []

    # the stage's own pins, read from its GDS, meet the buffer's
    stage = tmp_path / "delay_cell.tcl"
    delay_cell.write_delay_cell("designs/delay_cell.toml", stage, tmp_path / "delay_cell.gds")
    run_magic(stage)
    stage_layout, stage_top, stage_labels, stage_metal = read_gds(tmp_path / "delay_cell.gds")
    stage_width = stage_top.dbbox().width()
    assert stage_top.dbbox().height() == pytest.approx(height, rel=0, abs=1e-6)
    for mine, theirs in (("INP", "OUTP"), ("INN", "OUTN")):
        layer, x, y = stage_labels[theirs]
        assert (layer, y) == (labels[mine][0], labels[mine][2])
        assert x == pytest.approx(stage_width - delay_cell.PIN_LENGTH / 2, rel=0, abs=1e-6)
    for name in ("VDD", "VSS", "EN", "VBN"):
        layer, _, y0, _, y1 = frame[name]
        assert stage_labels[name][0] == layer and stage_labels[name][2] == labels[name][2]
        assert covers(stage_layout, stage_metal, layer, 0, y0, stage_width, y1)


def test_a_pin_off_its_place_is_caught(written, tmp_path):
    cell, script, _ = written
    lines = script.read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("pin INP "))
    words = lines[index].split()
    words[-3], words[-1] = f"{float(words[-3]) - 0.3:.3f}", f"{float(words[-1]) - 0.3:.3f}"
    lines[index] = " ".join(words)
    moved = tmp_path / "moved.tcl"
    moved.write_text("\n".join(lines).replace("out_buffer.gds", "moved.gds") + "\n")
    run_magic(moved)
    layout, top, labels, metal = read_gds(tmp_path / "moved.gds")
    assert misplaced(layout, labels, metal, frame_of(top.dbbox().width(), top.dbbox().height())) == ["INP"]


# ------------------------------------------------------------------------------
# Dummy pair
# ------------------------------------------------------------------------------

def pair_lines(script, prefix):
    """Placements, channel and input wiring of the pair block, with the cell prefix taken out."""
    lines, inside, keep = [], False, False
    for line in script.read_text().splitlines():
        if line.startswith("# Input pair"):
            inside = True
        elif inside and line.startswith("# ----") and lines:
            break
        if not inside:
            continue
        if line.startswith("# "):
            keep = line.startswith(("# drains and source", "# outer drain", "# inputs from"))
        if keep or line.startswith(("place ", "ring ")):
            lines.append(line.replace(prefix, "CELL"))
    return lines


@pytest.fixture(scope="module")
def dummy(tmp_path_factory):
    folder = tmp_path_factory.mktemp("out_buffer_dummy")
    script = folder / "out_buffer_dummy.tcl"
    cell = out_buffer.write_out_buffer(DESIGN, SCHEMATIC, script, folder / "out_buffer_dummy.gds",
                                       "out_buffer_dummy")
    return cell, script, folder


def test_dummy_draws_its_devices_with_the_buffer_pair(written, dummy):
    cell, script, _ = dummy
    _, _, devices = subckt.read_subckt(SCHEMATIC, "out_buffer_dummy")
    drawn = drawn_fingers(cell)
    assert sorted(name for name in drawn if name) == sorted(device.name for device in devices)
    for device in devices:
        assert drawn[device.name][1:] == (float(device.params["w"]), float(device.params["l"])), device.name
    mine = pair_lines(script, "out_buffer_dummy")
    theirs = pair_lines(written[1], "out_buffer")
    assert len(mine) > 20 and mine == theirs


def test_dummy_pins_meet_the_buffer_pins(written, dummy):
    cell, script, folder = dummy
    run_magic(script)
    layout, top, labels, metal = read_gds(folder / "out_buffer_dummy.gds")
    assert top.name == "out_buffer_dummy"
    width, height = top.dbbox().width(), top.dbbox().height()
    frame = frame_of(width, height)
    lines = {name: frame.pop(name) for name in ("EN", "VBN", "BGOOD", "HOLD", "OUT")}
    assert sorted(frame) == sorted(cell.ports) and sorted(labels) == sorted(cell.ports)
    assert misplaced(layout, labels, metal, frame) == []
    for name in ("EN", "VBN"):
        assert covers(layout, metal, *lines[name])


def test_dummy_with_the_wrong_ports_fails():
    _, ports, devices = out_buffer.design_devices(files.read_design(DESIGN), "out_buffer_dummy")
    with pytest.raises(LewtauError, match="has the ports"):
        out_buffer.OutBuffer("out_buffer_dummy", ports[:-1], devices)
    with pytest.raises(LewtauError, match="draws no cell"):
        out_buffer.OutBuffer("ring4", ports, devices)
