# ==============================================================================
# test_floorplan.py    block floor plan from leaf outlines
# ==============================================================================

import klayout.db as kdb
import pytest

from lewtau import LewtauError
from lewtau.layout import floorplan

LIMIT = 15000.0


def outlines(delay=(10.0, 5.0), buffer=(12.0, 5.0), dummy=(3.0, 5.0), bias=(20.0, 8.0)):
    sizes = {floorplan.DELAY_CELL: delay, floorplan.BUFFER: buffer, floorplan.DUMMY: dummy, floorplan.BIAS: bias}
    return {name: floorplan.Outline(name, *size) for name, size in sizes.items()}


def write_gds(path, name, width, height):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(68, 20)).insert(kdb.DBox(0, 0, width, height))
    layout.write(str(path))
    return path


@pytest.fixture
def leaf_files(tmp_path):
    sizes = {"delay_cell": (29.55, 16.2), "out_buffer": (41.65, 16.2), "out_buffer_dummy": (11.5, 16.2),
             "bias": (127.25, 60.0)}
    return [write_gds(tmp_path / f"{name}.gds", name, *size) for name, size in sizes.items()]


# ------------------------------------------------------------------------------
# Outline against a hand sum
# ------------------------------------------------------------------------------

def test_two_stage_outline_is_the_hand_sum():
    block = floorplan.plan(2, outlines())
    # near row X1 D1 = 13 um, far row XO X2 = 22 um ending above X1's output
    # edge at 10 um, so the rows span 25 um; side channels 4.2 um each
    assert block.width == pytest.approx(25.0 + 2 * 4.2, abs=1e-9)
    assert block.height == pytest.approx(8.0 + 2 * 5.0, abs=1e-9)
    assert block.area == pytest.approx(33.4 * 18.0, abs=1e-6)
    assert block.leaf_area == pytest.approx(20 * 8 + 2 * 10 * 5 + 12 * 5 + 3 * 5, abs=1e-6)
    assert [place.instance for place in block.places] == ["X1", "D1", "XO", "X2", "XB"]
    far = block.place("X2")
    assert far.flip_x and far.flip_y and far.y == pytest.approx(5.0, abs=1e-9)
    assert far.x == pytest.approx(4.2 + 12.0, abs=1e-9)
    bias = block.place("XB")
    assert not bias.flip_y and bias.y == pytest.approx(10.0, abs=1e-9)
    assert bias.x == pytest.approx(floorplan.COLUMN, abs=1e-9)


def test_four_stage_fold_puts_a_dummy_between_the_stages_of_each_row():
    block = floorplan.plan(4, outlines())
    near = [place.instance for place in block.places if place.y == pytest.approx(0.0, abs=1e-9)]
    far = [place.instance for place in block.places if place.y == pytest.approx(5.0, abs=1e-9)]
    assert near == ["X1", "D1", "X2", "D2"]
    assert far == ["XO", "X4", "D3", "X3"]


def test_turns_run_straight_up_at_both_ends():
    # the buffer overhangs the near row at the left, and D2 overhangs the far row at the right
    for buffer in ((12.0, 5.0), (30.0, 5.0)):
        block = floorplan.plan(4, outlines(buffer=buffer))
        first, second, third, last = (block.place(f"X{stage}") for stage in range(1, 5))
        assert last.x == pytest.approx(first.x, abs=1e-9)
        assert third.x + third.width == pytest.approx(second.x + second.width, abs=1e-9)
        assert block.place("XO").x == pytest.approx(floorplan.CHANNEL, abs=1e-9)


def test_width_is_the_wider_of_bias_and_rows_in_both_orders():
    # rows span 12 um of buffer overhang and 26 um of near row
    narrow_bias = floorplan.plan(4, outlines(bias=(20.0, 8.0)))
    assert narrow_bias.width == pytest.approx(38.0 + 2 * 4.2, abs=1e-9)
    wide_bias = floorplan.plan(4, outlines(bias=(50.0, 8.0)))
    assert wide_bias.width == pytest.approx(50.0 + 2 * floorplan.COLUMN, abs=1e-9)


def test_rows_span_the_buffer_overhang_and_the_near_row():
    # the near row always ends past the far row, by its last dummy
    wide = floorplan.row_spans(4, outlines(dummy=(9.0, 5.0)))
    assert wide == (pytest.approx(12.0, abs=1e-9), pytest.approx(0.0, abs=1e-9), pytest.approx(12.0 + 38.0, abs=1e-9))
    narrow = floorplan.row_spans(4, outlines(dummy=(1.0, 5.0)))
    assert narrow == (pytest.approx(12.0, abs=1e-9), pytest.approx(0.0, abs=1e-9), pytest.approx(12.0 + 22.0, abs=1e-9))


def test_bias_width_spans_the_rows_and_channels_less_the_columns():
    assert floorplan.bias_width(4, outlines()) == pytest.approx(38.0 + 2 * 4.2 - 2 * floorplan.COLUMN, abs=1e-9)


def test_row_leaves_of_unequal_height_fail():
    with pytest.raises(LewtauError, match="differ in height"):
        floorplan.plan(4, outlines(dummy=(3.0, 6.0)))


def test_one_stage_fails():
    with pytest.raises(LewtauError, match="at least two stages"):
        floorplan.plan(1, outlines())


# ------------------------------------------------------------------------------
# Area row
# ------------------------------------------------------------------------------

def area_case(bias_height):
    # rows span 123.75 um, plus two channels
    block = floorplan.plan(4, outlines((29.55, 16.2), (41.65, 16.2), (11.5, 16.2), (127.25, bias_height)))
    return block, floorplan.report(block, LIMIT)


def test_outline_just_over_the_row_is_reported_over():
    height = LIMIT / 132.15 - 32.4
    block, (lines, within) = area_case(height + 0.01)
    assert LIMIT < block.area < LIMIT + 2.0
    assert not within
    assert lines[-1].startswith("area row 15000 um2: over")


def test_outline_just_under_the_row_is_within():
    height = LIMIT / 132.15 - 32.4
    block, (lines, within) = area_case(height - 0.01)
    assert within and lines[-1].startswith("area row 15000 um2: within")


def test_area_limit_is_the_row_of_the_limits_file():
    assert floorplan.area_limit() == pytest.approx(LIMIT, abs=0)


def test_limits_file_without_the_row_fails(tmp_path):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text('[[spec]]\nname = "frequency"\nfigure = "osc.frequency_mhz"\nmin = 97\n')
    with pytest.raises(LewtauError, match="rows named area"):
        floorplan.area_limit(limits)


# ------------------------------------------------------------------------------
# Leaf layouts
# ------------------------------------------------------------------------------

def test_outline_is_read_from_the_gds(leaf_files):
    outline = floorplan.read_outline(leaf_files[0])
    assert outline == floorplan.Outline("delay_cell", 29.55, 16.2)


def test_leaves_in_two_orders_give_one_outline(leaf_files):
    first = floorplan.plan(4, floorplan.outlines_of(leaf_files))
    second = floorplan.plan(4, floorplan.outlines_of(list(reversed(leaf_files))))
    assert (first.width, first.height) == (second.width, second.height)
    assert first.places == second.places


def test_missing_leaf_layout_fails_in_one_line(tmp_path):
    with pytest.raises(LewtauError) as error:
        floorplan.read_outline(tmp_path / "absent.gds")
    assert "does not exist" in str(error.value) and "\n" not in str(error.value)


def test_leaf_layout_without_a_top_cell_fails(tmp_path):
    path = tmp_path / "empty.gds"
    kdb.Layout().write(str(path))
    with pytest.raises(LewtauError) as error:
        floorplan.read_outline(path)
    assert "0 top cells" in str(error.value) and "\n" not in str(error.value)


def test_garbled_leaf_layout_fails_in_one_line(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    with pytest.raises(LewtauError) as error:
        floorplan.read_outline(path)
    assert "cannot be read" in str(error.value) and "\n" not in str(error.value)


def test_missing_leaf_in_the_set_fails(leaf_files):
    with pytest.raises(LewtauError, match="needs the leaf layouts of bias"):
        floorplan.outlines_of(leaf_files[:3])


def test_leaf_given_twice_fails(leaf_files):
    with pytest.raises(LewtauError, match="given twice"):
        floorplan.outlines_of(leaf_files + leaf_files[:1])


def test_command_exits_one_over_the_row(tmp_path, leaf_files, capsys):
    assert floorplan.main([str(path) for path in leaf_files]) == 0
    (tmp_path / "tall").mkdir()
    tall = write_gds(tmp_path / "tall" / "bias.gds", "bias", 127.25, 90.0)
    assert floorplan.main([str(path) for path in leaf_files[:3]] + [str(tall)]) == 1
    printed = capsys.readouterr().out
    assert "area row 15000 um2: within" in printed and "area row 15000 um2: over" in printed


# ------------------------------------------------------------------------------
# Budgets of the committed design
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    from lewtau.layout import bias, delay_cell, out_buffer

    folder = tmp_path_factory.mktemp("floorplan")
    cells = {
        floorplan.DELAY_CELL: delay_cell.write_delay_cell("designs/delay_cell.toml", folder / "delay_cell.tcl",
                                                          folder / "delay_cell.gds"),
        floorplan.BUFFER: out_buffer.write_out_buffer("designs/out_buffer.toml", "cells/out_buffer.spice",
                                                      folder / "out_buffer.tcl", folder / "out_buffer.gds"),
        floorplan.DUMMY: out_buffer.write_out_buffer("designs/out_buffer.toml", "cells/out_buffer.spice",
                                                     folder / "dummy.tcl", folder / "dummy.gds", floorplan.DUMMY),
    }
    found = {name: floorplan.Outline(name, round(cell.width, 3), delay_cell.CELL_HEIGHT if name == floorplan.DELAY_CELL
                                     else round(cell.height, 3)) for name, cell in cells.items()}
    width = floorplan.bias_width(4, found)
    fitted = bias.write_bias("designs/bias.toml", "cells/bias.spice", folder / "bias.tcl", folder / "bias.gds", width)
    found[floorplan.BIAS] = floorplan.Outline(floorplan.BIAS, fitted.width, round(fitted.height, 3))
    return floorplan.plan(4, found)


def test_ring4_outline_within_the_area_row(committed):
    assert committed.area <= LIMIT


@pytest.mark.xfail(strict=True, reason="lewtau:miss:bias_area_budget, the bias packs to about 9710 um2")
def test_bias_within_its_budget(committed):
    assert committed.place("XB").area <= floorplan.BIAS_BUDGET


@pytest.mark.xfail(strict=True, reason="lewtau:miss:ring4_floorplan_budget, the outline is about 14310 um2")
def test_ring4_outline_within_its_budget(committed):
    assert committed.area <= floorplan.BUDGET_UM2
