# ==============================================================================
# test_resistor_tc.py    resistor coefficient study: rewrite and drift
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from lewtau import LewtauError, spice
from lewtau.sizing import resistors
from lewtau.study import resistor_tc
from test_measure_osc import analysis_log, write_run

CASES = Path(__file__).parent / "cases"
MADE_UP = resistors.Coefficient(tc1=-2e-3, tc2=1e-6, tnom=25.0)


# ------------------------------------------------------------------------------
# Netlist rewrite
# ------------------------------------------------------------------------------

def test_swap_matches_the_hand_rewrite():
    text, widths, count = resistor_tc.swap_bodies((CASES / "resistor_tc_extracted.spice").read_text())
    assert text == (CASES / "resistor_tc_extracted_stated.spice").read_text()
    assert widths == ["0p69", "1p41"]
    assert count == 4


def test_stated_cell_matches_the_hand_copy():
    cell = resistor_tc.stated_cell((CASES / "resistor_tc_kit.spice").read_text(), MADE_UP)
    assert cell == (CASES / "resistor_tc_kit_stated.spice").read_text().rstrip("\n")


def test_width_cell():
    assert resistor_tc.width_cell("1p41").splitlines() == [
        ".subckt sky130_fd_pr__res_xhigh_po_1p41_stated r0 r1 sub mult=1 l=1",
        "x0 r0 r1 sub sky130_fd_pr__res_xhigh_po_stated l=l w=1.41 mult=mult",
        ".ends sky130_fd_pr__res_xhigh_po_1p41_stated",
    ]


def test_body_factor_by_hand():
    # 1 - 2e-3 * 2 + 1e-6 * 4 at 27 C, and 1 + 2e-3 * 65 + 1e-6 * 65^2 at -40 C
    assert resistor_tc.body_factor(MADE_UP) == pytest.approx(0.996004, rel=0, abs=1e-12)
    assert resistor_tc.body_factor(MADE_UP, -40.0) == pytest.approx(1.134225, rel=0, abs=1e-12)


def test_garbled_instance_fails():
    with pytest.raises(LewtauError, match="line 4"):
        resistor_tc.swap_bodies((CASES / "resistor_tc_garbled.spice").read_text())


@pytest.mark.parametrize("text", [
    "",
    "X0 a b VSS sky130_fd_pr__res_xhigh_po_0p69 l=1\n",
    ".subckt ring4 VDD VSS EN OUT\nX0 a b VSS sky130_fd_pr__res_xhigh_po_0p69 l=1\n",
    ".subckt ring4 VDD VSS EN OUT\nX0 a b VSS sky130_fd_pr__res_high_po_0p69 l=1\n.ends ring4\n",
    ".subckt ring4 VDD VSS EN OUT\nX0 a b VSS sky130_fd_pr__res_xhigh_po_wide l=1\n.ends ring4\n",
    ".subckt ring4 VDD VSS EN OUT\nX0 a b VSS\n+ sky130_fd_pr__res_xhigh_po_0p69 l=1\n.ends ring4\n",
])
def test_missing_ring_or_body_fails(text):
    with pytest.raises(LewtauError):
        resistor_tc.swap_bodies(text)


def test_kit_cell_without_one_body_fails():
    kit = (CASES / "resistor_tc_kit.spice").read_text()
    with pytest.raises(LewtauError, match="0 rbody"):
        resistor_tc.stated_cell(kit.replace("rbody t1 t2 resbody", "rmid t1 t2 resbody"), MADE_UP)
    doubled = kit.replace("rend1 r0 t1", "rbody t1 t2 resbody r = {rbody}\nrend1 r0 t1")
    with pytest.raises(LewtauError, match="2 rbody"):
        resistor_tc.stated_cell(doubled, MADE_UP)
    with pytest.raises(LewtauError, match="no sky130_fd_pr__res_xhigh_po"):
        resistor_tc.stated_cell(kit.replace(".subckt  sky130_fd_pr__res_xhigh_po ", ".subckt other "), MADE_UP)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(LewtauError, match="does not exist"):
        resistor_tc.prepare(tmp_path / "ring4_sim.spice", tmp_path)


# ------------------------------------------------------------------------------
# Stated body in ngspice
# ------------------------------------------------------------------------------

def test_stated_body_in_ngspice(tmp_path):
    """A bare body of 1 kOhm with the made-up coefficients, at -40 C, 27 C and 125 C."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    cell = "\n".join([".subckt body a b", "rbody a b resstated r = {1000 / 0.996004}",
                      ".model resstated r tc1 = -0.002 tc2 = 1e-06 tnom = 25", ".ends body"])
    expected = {-40.0: 1000 * 1.134225 / 0.996004, 27.0: 1000.0, 125.0: 1000 * (1 - 0.2 + 0.01) / 0.996004}
    for temp, value in expected.items():
        deck = "\n".join(["* stated body", cell, "V1 a 0 1", "X1 a 0 body", f".temp {temp:g}",
                          ".control", "set num_threads=1", "op", "print -1/i(v1)", ".endc", ".end"])
        log = spice.run(deck, tmp_path / f"t{temp:g}".replace("-", "m"), "body")
        printed = [line for line in log.splitlines() if line.strip().startswith("-1/i(v1)")]
        assert len(printed) == 1
        assert float(printed[0].split("=")[1]) == pytest.approx(value, rel=0, abs=1e-3)


# ------------------------------------------------------------------------------
# Drift figure
# ------------------------------------------------------------------------------

def test_drift_row_by_hand(tmp_path, monkeypatch):
    """f at 125 C from 9 ns periods, at 27 C from 10 ns: 100 (10 / 9 - 1) = +11.11%."""
    filled = {}

    def fake_run(deck, folder, name):
        filled["deck"] = deck
        write_run(Path(folder) / "drift_run.raw", 1.62, 9e-9)
        write_run(Path(folder) / "drift_27.raw", 1.62, 10e-9)
        analysis_log(Path(folder), [125.0, 125.0, 27.0, 27.0])
        return ""

    monkeypatch.setattr(resistor_tc.spice, "run", fake_run)
    row = resistor_tc.run(("stated", 125.0, 1.62, tmp_path / "ring.spice", tmp_path / "point", "reltol=1e-4"))
    assert row["f_run_mhz"] == pytest.approx(1e3 / 9, rel=0, abs=1e-6)
    assert row["f_27_mhz"] == pytest.approx(100.0, rel=0, abs=1e-6)
    assert row["drift_pct"] == pytest.approx(11.1111, rel=0, abs=1e-4)
    assert row["standby_ua_run"] == pytest.approx(200.0, rel=0, abs=1e-6)
    assert row["swing_mv_27"] == pytest.approx(400.0, rel=0, abs=1e-6)
    assert resistor_tc.failures([row]) == []
    assert ".option reltol=1e-4" in filled["deck"]
    assert ".temp 125" in filled["deck"]
    assert f'.include "{tmp_path / "ring.spice"}"' in filled["deck"]
    assert "$" not in filled["deck"].replace("$&stop", "")


def test_run_without_27_c_fails(tmp_path, monkeypatch):
    def fake_run(deck, folder, name):
        write_run(Path(folder) / "drift_run.raw", 1.62, 9e-9)
        write_run(Path(folder) / "drift_27.raw", 1.62, 10e-9)
        analysis_log(Path(folder), [125.0, 125.0])
        return ""

    monkeypatch.setattr(resistor_tc.spice, "run", fake_run)
    row = resistor_tc.run(("kit", 125.0, 1.62, tmp_path / "ring.spice", tmp_path / "point", "reltol=1e-4"))
    assert isinstance(row["drift_pct"], LewtauError)
    assert resistor_tc.failures([row]) != []


def test_failed_ngspice_run_fails(tmp_path, monkeypatch):
    def fake_run(deck, folder, name):
        raise LewtauError("ngspice failed")

    monkeypatch.setattr(resistor_tc.spice, "run", fake_run)
    row = resistor_tc.run(("kit", -40.0, 1.98, tmp_path / "ring.spice", tmp_path / "point", "reltol=1e-4"))
    assert len(resistor_tc.failures([row])) == 1
    assert "none" in resistor_tc.table([row])


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("draw, swing, failed", [
    (200e-6, 0.4, 0),
    (20.1e-6, 0.4, 0),
    (19.9e-6, 0.4, 1),
    (399.9e-6, 0.4, 0),
    (400.1e-6, 0.4, 1),
    (200e-6, 0.301, 0),
    (200e-6, 0.299, 1),
    (200e-6, 0.499, 0),
    (200e-6, 0.501, 1),
    (-100e-6, 0.41, 1),
    (5.35e-3, 0.2, 2),
])
def test_point_limits(draw, swing, failed):
    assert len(resistor_tc.point_failures("drift_run", draw, swing)) == failed


def test_spurious_point_voids_the_drift(tmp_path, monkeypatch):
    def fake_run(deck, folder, name):
        write_run(Path(folder) / "drift_run.raw", 1.62, 9e-9)
        write_run(Path(folder) / "drift_27.raw", 1.62, 10e-9)
        analysis_log(Path(folder), [125.0, 27.0])
        return ""

    def backwards(path, expected=None):
        time, waves, level = read_run(path, expected)
        waves["idd"] = -waves["idd"]
        return time, waves, level

    read_run = resistor_tc.osc.read_run
    monkeypatch.setattr(resistor_tc.spice, "run", fake_run)
    monkeypatch.setattr(resistor_tc.osc, "read_run", backwards)
    row = resistor_tc.run(("kit", 125.0, 1.62, tmp_path / "ring.spice", tmp_path / "point", "reltol=1e-4"))
    assert isinstance(row["drift_pct"], LewtauError)
    assert "draws -200.0 uA" in str(row["drift_pct"])
