# ==============================================================================
# test_plan_view.py    plan view picture of a cell
# ==============================================================================

import importlib.util
from pathlib import Path

import klayout.db as kdb
import pytest

SPEC = importlib.util.spec_from_file_location("plan_view", Path("doc/figures/plan_view.py"))
plan_view = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plan_view)


def write_gds(path, tops=1):
    layout = kdb.Layout()
    layout.dbu = 0.001
    for index in range(tops):
        cell = layout.create_cell(f"cell{index}")
        cell.shapes(layout.layer(68, 20)).insert(kdb.DBox(0, 0, 12.5, 4.0))
    layout.write(str(path))
    return path


def test_picture_of_one_top_cell(tmp_path):
    picture = tmp_path / "plan.png"
    name, width, height = plan_view.render(write_gds(tmp_path / "cell.gds"), picture, 200, 100)
    assert (name, width, height) == ("cell0", 12.5, 4.0)
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SystemExit, match="does not exist"):
        plan_view.render(tmp_path / "absent.gds", tmp_path / "plan.png")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    with pytest.raises(SystemExit, match="cannot be read"):
        plan_view.render(path, tmp_path / "plan.png")


@pytest.mark.parametrize("tops", [0, 2])
def test_gds_without_one_top_cell_fails(tmp_path, tops):
    with pytest.raises(SystemExit, match=f"{tops} top cells"):
        plan_view.render(write_gds(tmp_path / "cell.gds", tops), tmp_path / "plan.png")
    assert not (tmp_path / "plan.png").exists()
