# ==============================================================================
# test_guard_ring.py    guard-ring rule on its own case layouts
# ==============================================================================

import io
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rules"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import guard_ring  # noqa: E402
from guard_ring_cases import write_case, write_without  # noqa: E402

PAIR = "pair=pair_low,pair_high"


def rule(gds, group=PAIR):
    """Exit code and output of the rule as the Makefile runs it."""
    result = subprocess.run([sys.executable, str(ROOT / "rules" / "guard_ring.py"), str(gds), "--group", group],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Passing cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("options", [{}, {"polarity": "p"}, {"gaps": (1.0, 1.0, 1.0, 1.0)}],
                         ids=["nmos", "pmos", "ring_at_1um"])
def test_clean_case_passes(tmp_path, options):
    code, text = rule(write_case(tmp_path / "case.gds", **options))
    assert code == 0, text
    assert " pass " in text


def test_innermost_ring_is_judged_when_the_outer_is_wrong(tmp_path):
    code, text = rule(write_case(tmp_path / "case.gds", outer="n"))
    assert code == 0, text


# ------------------------------------------------------------------------------
# Failing cases
# ------------------------------------------------------------------------------

def test_gap_in_the_ring_fails(tmp_path):
    code, text = rule(write_case(tmp_path / "case.gds", gap=True))
    assert code == 1
    assert "no closed tap ring" in text
    assert "is open, as a ring with a gap" in text


def test_gap_with_an_outer_ring_fails(tmp_path):
    code, text = rule(write_case(tmp_path / "case.gds", gap=True, outer="p"))
    assert code == 1
    assert "encloses diffusion of tail" in text


def test_deleted_ring_inside_the_cell_ring_fails(tmp_path):
    code, text = rule(write_case(tmp_path / "case.gds", rings=0, outer="p"))
    assert code == 1
    assert "encloses diffusion of tail" in text


def test_ntap_ring_on_vdd_around_nmos_pair_fails(tmp_path):
    code, text = rule(write_case(tmp_path / "case.gds", kind="n", tie="VDD"))
    assert code == 1
    assert "the ring is n-tap" in text
    assert "reaches no VSS" in text


def test_innermost_wrong_ring_fails_when_the_outer_is_right(tmp_path):
    code, text = rule(write_case(tmp_path / "case.gds", kind="n", outer="p"))
    assert code == 1
    assert "the ring is n-tap" in text


def test_pair_and_tail_in_one_ring_fail(tmp_path):
    code, text = rule(write_case(tmp_path / "case.gds", tail_inside=True, gaps=(0.5, 0.5, 1.0, 0.5)))
    assert code == 1
    assert "encloses diffusion of tail" in text
    assert "um from the group" not in text


@pytest.mark.parametrize("gaps, side", [((0.5, 1.1, 0.5, 0.5), "bottom"), ((1.1, 0.5, 0.3, 0.5), "left"),
                                        ((0.3, 0.5, 1.1, 0.5), "right")],
                         ids=["bottom", "left_over_right", "right_over_left"])
def test_ring_1p1_um_away_fails(tmp_path, gaps, side):
    code, text = rule(write_case(tmp_path / "case.gds", gaps=gaps))
    assert code == 1
    assert f"1.100 um from the group on its {side} side" in text


def test_gap_in_the_ring_li_fails(tmp_path):
    code, text = rule(write_case(tmp_path / "case.gds", li_gap=True))
    assert code == 1
    assert "li does not close" in text


def test_ring_without_licon_fails(tmp_path):
    code, text = rule(write_case(tmp_path / "case.gds", licons=False))
    assert code == 1
    assert "no licon" in text


def test_ring_tied_to_vdd_fails(tmp_path):
    code, text = rule(write_case(tmp_path / "case.gds", tie="VDD"))
    assert code == 1
    assert "reaches no VSS" in text


def test_floating_ring_fails(tmp_path):
    code, text = rule(write_case(tmp_path / "case.gds", tie="none"))
    assert code == 1
    assert "reaches no VSS by metal" in text


def test_pmos_ring_of_p_tap_fails(tmp_path):
    code, text = rule(write_case(tmp_path / "case.gds", polarity="p", kind="p", tie="VSS"))
    assert code == 1
    assert "the ring is p+ tap" in text


# ------------------------------------------------------------------------------
# Inputs it cannot judge
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    code, text = rule(tmp_path / "absent.gds")
    assert code == 1
    assert "does not exist" in text


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled" * 8)
    code, text = rule(path)
    assert code == 1
    assert "cannot decide" in text


def test_missing_tap_layer_fails(tmp_path):
    code, text = rule(write_without(tmp_path / "case.gds", "tap"))
    assert code == 1
    assert "no tap layer" in text


def test_missing_group_fails(tmp_path):
    code, text = rule(write_case(tmp_path / "case.gds"), "pair=pair_low,pair_middle")
    assert code == 1
    assert "no diffusion of cell pair_middle" in text


def test_missing_supply_label_fails(tmp_path):
    code, text = rule(write_without(tmp_path / "case.gds", "met1_label"))
    assert code == 1
    assert "no VSS label" in text


def test_group_without_cells_fails(tmp_path):
    out = io.StringIO()
    failures = guard_ring.run(write_case(tmp_path / "case.gds"), lambda top: [guard_ring.Group("pair", [])], out)
    assert failures == 1
    assert "names no device cells" in out.getvalue()


def test_malformed_group_fails(tmp_path):
    code, text = rule(write_case(tmp_path / "case.gds"), "pair")
    assert code == 1
    assert "NAME=CELL" in text


def test_unknown_leaf_fails(tmp_path):
    out = io.StringIO()
    failures = guard_ring.run(write_case(tmp_path / "case.gds"),
                              lambda top: guard_ring.design_groups(top, "designs/delay_cell.toml"), out)
    assert failures == 1
    assert "no protected groups are known for the top cell case" in out.getvalue()


# ------------------------------------------------------------------------------
# Groups of the leaves
# ------------------------------------------------------------------------------

def test_delay_cell_group_is_the_pair():
    groups = guard_ring.design_groups("delay_cell", ROOT / "designs" / "delay_cell.toml")
    assert [(group.name, sorted(group.cells)) for group in groups] == [
        ("delay_cell_pair", ["delay_cell_pair_high", "delay_cell_pair_low"])]


def test_buffer_groups_start_with_the_pair():
    groups = guard_ring.design_groups("out_buffer", ROOT / "designs" / "out_buffer.toml")
    names = [group.name for group in groups]
    assert names[0] == "out_buffer_pair"
    assert "out_buffer_mirror" in names
