# ==============================================================================
# test_tiler.py    ring4 tiler on made-up leaf layouts
# ==============================================================================

import klayout.db as kdb
import pytest

from lewtau import LewtauError
from lewtau.layout import floorplan, tiler

SIZES = {"delay_cell": (29.55, 16.2), "out_buffer": (41.65, 16.2), "out_buffer_dummy": (11.5, 16.2),
         "bias": (127.25, 72.7)}
ROW_PINS = {"VDD": (68, 5.0, 15.9), "VSS": (68, 0.5, 0.3), "EN": (69, 5.0, 1.0), "VBN": (69, 5.0, 1.5),
            "INP": (69, 0.2, 7.95), "INN": (69, 0.2, 6.15)}
PINS = {
    "delay_cell": dict(ROW_PINS, OUTP=(69, 29.35, 7.95), OUTN=(69, 29.35, 6.15)),
    "out_buffer": dict(ROW_PINS, BGOOD=(69, 40.775, 2.4), HOLD=(69, 40.775, 5.9), OUT=(69, 40.775, 8.0)),
    "out_buffer_dummy": {name: ROW_PINS[name] for name in ("VDD", "VSS", "INP", "INN")},
    "bias": {"VDD": (68, 60.0, 72.4), "VSS": (68, 28.0, 0.3), "VBN": (69, 60.0, 1.5), "BGOOD": (69, 0.8, 2.4),
             "VREF": (69, 0.8, 3.1)},
}
# two MiM capacitors of the delay cell, in its own um
MIMS = [(8.72, 3.155, 17.0, 10.945), (18.8, 3.155, 27.1, 10.945)]


def write_leaf(path, name, pins=None, mims=(), subcell="pair"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    width, height = SIZES[name]
    cell.shapes(layout.layer(68, 20)).insert(kdb.DBox(0, 0, width, 0.6))
    cell.shapes(layout.layer(68, 20)).insert(kdb.DBox(0, height - 0.6, width, height))
    for label, (layer, x, y) in (PINS[name] if pins is None else pins).items():
        cell.shapes(layout.layer(layer, 5)).insert(kdb.DText(label, kdb.DTrans(kdb.DVector(x, y))))
    for box in mims:
        cell.shapes(layout.layer(*tiler.CAPM)).insert(kdb.DBox(*box))
    # every leaf holds a subcell of the same name, as Magic writes them
    inner = layout.create_cell(subcell)
    inner.shapes(layout.layer(69, 20)).insert(kdb.DBox(2.0, 4.0, 2.5 + list(SIZES).index(name) / 5, 5.0))
    cell.insert(kdb.DCellInstArray(inner.cell_index(), kdb.DTrans()))
    layout.write(str(path))
    return path


def leaf_set(folder, **changes):
    paths = []
    for name in SIZES:
        keywords = {"mims": MIMS} if name == "delay_cell" else {}
        keywords.update(changes.get(name, {}))
        paths.append(write_leaf(folder / f"{name}.gds", name, **keywords))
    return paths


@pytest.fixture
def leaves(tmp_path):
    return leaf_set(tmp_path)


@pytest.fixture
def built(leaves):
    return tiler.build(leaves)


# ------------------------------------------------------------------------------
# Block from made-up leaves
# ------------------------------------------------------------------------------

def test_block_has_every_instance_and_the_stage_wires(built):
    block, drawing, links, _ = built
    assert sorted(place.instance for place in block.places) == sorted(
        ["XB", "X1", "X2", "X3", "X4", "D1", "D2", "D3", "XO"])
    assert sorted(links) == sorted(f"{kind}{stage}" for kind in "PN" for stage in range(1, 5))
    assert max(links.values()) - min(links.values()) <= tiler.TOLERANCE
    assert drawing.lengths["hold"] > 0


def test_written_gds_keeps_each_leaf_and_labels_the_ports(tmp_path, built):
    block, drawing, _, found = built
    output = tiler.write_gds(block, drawing, found, tmp_path / "ring4.gds")
    layout = kdb.Layout()
    layout.read(str(output))
    assert [cell.name for cell in layout.top_cells()] == ["ring4"]
    top = layout.top_cell()
    assert top.child_instances() == 9
    # the subcell that every leaf holds under one name is kept once per leaf
    pairs = [cell for cell in layout.each_cell() if cell.name.startswith("pair")]
    assert len(pairs) == 4 and len({cell.dbbox().width() for cell in pairs}) == 4
    texts = {}
    for layer, datatype in tiler.LABEL.values():
        for shape in top.shapes(layout.layer(layer, datatype)).each():
            texts[shape.text_string] = (layer, datatype)
    assert set(texts) == {"VDD", "VSS", "EN", "OUT", "VBN", "BGOOD", "VREF"}
    pins = {(layer, datatype) for layer, datatype in tiler.PIN.values()
            if not top.shapes(layout.layer(layer, datatype)).is_empty()}
    assert pins == {(68, 16), (69, 16)}


# ------------------------------------------------------------------------------
# Abutment
# ------------------------------------------------------------------------------

def leaf_objects(built):
    return {name: leaf for name, (leaf, _) in built[3].items()}


def test_abutted_rows_pass(built):
    tiler.check_abutment(built[0], leaf_objects(built), tiler.abutted_pairs(4))


def test_leaf_moved_just_past_the_abutment_fails(built):
    block = built[0]
    block.place("X2").x += 0.002
    with pytest.raises(LewtauError, match="D1 and X2 do not abut"):
        tiler.check_abutment(block, leaf_objects(built), tiler.abutted_pairs(4))


def test_far_row_lifted_off_the_shared_rail_fails(built):
    block = built[0]
    for place in block.places:
        if place.y > 0 and place.leaf != floorplan.BIAS:
            place.y += 0.002
    with pytest.raises(LewtauError, match="does not share the near row's VDD rail"):
        tiler.check_abutment(block, leaf_objects(built), tiler.abutted_pairs(4))


def test_dummy_pin_off_the_stage_output_fails(tmp_path):
    moved = dict(PINS["out_buffer_dummy"], INP=(69, 0.2, 7.952))
    paths = leaf_set(tmp_path, out_buffer_dummy={"pins": moved})
    with pytest.raises(LewtauError, match="X1.OUTP .* does not meet D1.INP"):
        tiler.build(paths)


# ------------------------------------------------------------------------------
# Equal stage wires
# ------------------------------------------------------------------------------

def test_wires_apart_by_the_tolerance_pass_in_both_orders():
    for lengths in ({"P1": 20.0, "N1": 22.0}, {"P1": 22.0, "N1": 20.0}):
        assert tiler.check_lengths(lengths, 2.0) == pytest.approx(2.0, abs=1e-9)


def test_wires_just_past_the_tolerance_fail_in_both_orders():
    with pytest.raises(LewtauError, match="P1 is 20.00 um against 22.01 um of N1"):
        tiler.check_lengths({"P1": 20.0, "N1": 22.01}, 2.0)
    with pytest.raises(LewtauError, match="N1 is 20.00 um against 22.01 um of P1"):
        tiler.check_lengths({"P1": 22.01, "N1": 20.0}, 2.0)


def test_no_stage_wire_fails():
    with pytest.raises(LewtauError, match="no stage-to-stage wires"):
        tiler.check_lengths({})


def test_built_wires_fail_a_tolerance_just_under_their_spread(built):
    links = built[2]
    spread = max(links.values()) - min(links.values())
    assert tiler.check_lengths(links, spread) == pytest.approx(spread, abs=1e-9)
    with pytest.raises(LewtauError, match="over the"):
        tiler.check_lengths(links, spread - 0.01)


def test_row_link_just_inside_its_row_passes_and_just_past_fails(built):
    block = built[0]
    pins = leaf_objects(built)["delay_cell"].pins
    # N1 leaves at 6.15 um, so its metal4 reaches the lowest pad centre at a target of 11.5 + 2 (6.15 - 0.19)
    limit = 11.5 + 2 * (6.15 - tiler.PAD / 2)
    tiler.wire_row_link(tiler.Drawing(), block, 1, pins, 11.5, limit)
    with pytest.raises(LewtauError, match="outside its row"):
        tiler.wire_row_link(tiler.Drawing(), block, 1, pins, 11.5, limit + 0.02)
    with pytest.raises(LewtauError, match="no link across it is as short as 11.4 um"):
        tiler.wire_row_link(tiler.Drawing(), block, 1, pins, 11.5, 11.4)


def test_route_length_is_the_sum_of_its_legs():
    drawing = tiler.Drawing()
    length = drawing.route("P1", [("m2", [(0, 0), (1, 0)]), ("m3", [(1, 0), (1, 5)]), ("m4", [(1, 5), (4, 5)])],
                           "P1")
    assert length == pytest.approx(9.0, abs=1e-9) and drawing.lengths["P1"] == pytest.approx(9.0, abs=1e-9)
    cuts = [shape for shape in drawing.shapes if shape.layer in ("via2", "via3")]
    assert sorted(shape.layer for shape in cuts) == ["via2", "via3"]


def test_legs_that_do_not_meet_fail():
    with pytest.raises(LewtauError, match="do not meet"):
        tiler.Drawing().route("P1", [("m2", [(0, 0), (1, 0)]), ("m3", [(1.1, 0), (1.1, 5)])])


def test_slanted_segment_fails():
    with pytest.raises(LewtauError, match="slanted"):
        tiler.Drawing().route("P1", [("m2", [(0, 0), (1, 1)])])


# ------------------------------------------------------------------------------
# No strap or wire over a MiM
# ------------------------------------------------------------------------------

MIM = (10.0, 10.0, 20.0, 20.0)


def strap(layer, x1):
    drawing = tiler.Drawing()
    drawing.box("VDD", layer, x1, 0.0, x1 + 1.6, 30.0)
    return drawing


def test_strap_beside_a_mim_passes():
    tiler.check_mims(strap("m5", 20.0), [MIM])
    tiler.check_mims(strap("m4", 8.4), [MIM])


def test_strap_just_over_a_mim_fails_from_either_side():
    for x1 in (19.99, 8.41):
        with pytest.raises(LewtauError, match="m5 of net VDD .* over a MiM"):
            tiler.check_mims(strap("m5", x1), [MIM])


def test_metal2_under_a_mim_passes():
    tiler.check_mims(strap("m2", 15.0), [MIM])


def test_mim_under_a_row_wire_fails(tmp_path):
    # a MiM in the dummy pair lies under the metal4 of the link across it
    paths = leaf_set(tmp_path, out_buffer_dummy={"mims": [(4.0, 12.0, 7.0, 15.0)]})
    with pytest.raises(LewtauError, match="m4 of net P1 .* over a MiM"):
        tiler.build(paths)


def test_built_block_keeps_off_the_stage_mims(built):
    block, drawing, _, found = built
    mims = tiler.placed_mims(block, leaf_objects(built))
    assert len(mims) == 8
    tiler.check_mims(drawing, mims)


# ------------------------------------------------------------------------------
# Leaf layouts
# ------------------------------------------------------------------------------

def test_missing_leaf_layout_fails(tmp_path, leaves):
    leaves[0].unlink()
    with pytest.raises(LewtauError, match="does not exist"):
        tiler.build(leaves)


def test_garbled_leaf_layout_fails(tmp_path, leaves):
    leaves[1].write_bytes(b"\x00\x06\x00\x02garbled stream")
    with pytest.raises(LewtauError, match="cannot be read|top cells"):
        tiler.build(leaves)


def test_leaf_without_a_pin_label_fails(tmp_path):
    pins = {name: value for name, value in PINS["out_buffer"].items() if name != "HOLD"}
    paths = leaf_set(tmp_path, out_buffer={"pins": pins})
    with pytest.raises(LewtauError, match="out_buffer has no label of the pins HOLD"):
        tiler.build(paths)


def test_leaf_left_out_fails(leaves):
    with pytest.raises(LewtauError, match="needs the leaf layouts of bias"):
        tiler.build(leaves[:3])


def test_leaf_given_twice_fails(leaves):
    with pytest.raises(LewtauError, match="given twice"):
        tiler.build(leaves + leaves[:1])


def test_other_stage_count_fails(leaves):
    with pytest.raises(LewtauError, match="ring4 only"):
        tiler.build(leaves, stages=6)


def test_command_writes_the_ring(tmp_path, leaves, capsys):
    output = tmp_path / "out" / "ring4.gds"
    assert tiler.main([str(path) for path in leaves] + ["--gds", str(output)]) == 0
    assert output.is_file()
    printed = capsys.readouterr().out
    assert "apart within 2.0 um" in printed and "area row 15000 um2" in printed
