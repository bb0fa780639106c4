# ==============================================================================
# test_spice.py    ngspice runs and the operating-point reader
# ==============================================================================

from pathlib import Path

import pytest
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from lewtau import LewtauError
from lewtau import kit, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

# op_delay_cell.txt is the op.log that operating_point wrote for this circuit
# at tt with the devices below. op_garbled.txt is the same log with two
# record lines run together.
SAVED = CASES / "op_delay_cell.txt"
GARBLED = CASES / "op_garbled.txt"
DEVICES = ["xdut.xma0", "xdut.xmt"]
CIRCUIT = f"""
.include {CASES / "op_delay_cell.spice"}
vdd vdd 0 1.8
ven en  0 1.8
vbn vbn 0 0.75
vp  inp 0 1.5
vn  inn 0 1.5
xdut vdd 0 en vbn inp inn outp outn delay_cell
"""

DIVIDER = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
echo threads $num_threads
print v(b)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Batch runs
# ------------------------------------------------------------------------------

def test_run_returns_log(tmp_path):
    log = spice.run(DIVIDER, tmp_path)
    assert "v(b) = 5.000000e-01" in log
    assert "threads 1" in log
    assert (tmp_path / "deck.sp").is_file() and (tmp_path / "deck.log").is_file()


def test_run_error_line(tmp_path):
    deck = DIVIDER.replace("r2 b 0 1k", "x2 b 0 nocell")
    with pytest.raises(LewtauError, match="unknown subckt"):
        spice.run(deck, tmp_path)


def test_run_control_error(tmp_path):
    deck = DIVIDER.replace("print v(b)", "print v(q)")
    with pytest.raises(LewtauError, match="ngspice failed"):
        spice.run(deck, tmp_path)


def test_run_failed_op(tmp_path):
    deck = DIVIDER.replace("r2 b 0 1k", "v2 a 0 2")
    with pytest.raises(LewtauError):
        spice.run(deck, tmp_path)


def test_run_missing_output(tmp_path):
    with pytest.raises(LewtauError, match="printed no"):
        spice.run(DIVIDER, tmp_path, expect=("v(q) =",))


def test_run_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LewtauError, match="not on PATH"):
        spice.run(DIVIDER, tmp_path)


def test_run_keeps_the_kit_mode(tmp_path):
    log = spice.run(DIVIDER, tmp_path)
    assert "Compatibility modes selected: hs a" in log
    assert NGspiceSimulator._compatibility_mode == "kiltpsa"


def test_run_without_a_log(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    silent = tools / "ngspice"
    silent.write_text("#!/bin/sh\nexit 0\n")
    silent.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    (tmp_path / "deck.log").write_text("v(b) = 5.000000e-01\n")
    with pytest.raises(LewtauError, match="wrote no log"):
        spice.run(DIVIDER, tmp_path)


# ------------------------------------------------------------------------------
# Reader on saved logs
# ------------------------------------------------------------------------------

def test_parse_saved_log():
    point = spice.parse(SAVED.read_text(), DEVICES)
    assert point.nodes["outp"] == pytest.approx(1.699957, rel=1e-6, abs=0)
    assert point.nodes["xdut.tail"] == pytest.approx(0.6868265, rel=1e-6, abs=0)
    assert point.currents["vdd"] == pytest.approx(-1.34895e-05, rel=1e-6, abs=0)
    assert not any("#" in name for name in point.nodes)

    pair = point.devices["xdut.xma0"]
    assert pair.gm == pytest.approx(6.520783e-05, rel=1e-6, abs=0)
    assert pair.cgd_intrinsic == pytest.approx(-1.383822e-17, rel=1e-6, abs=0)
    assert pair.cgd_overlap == pytest.approx(4.92627e-16, rel=1e-6, abs=0)
    assert pair.cgd == pytest.approx(4.92627e-16 - 1.383822e-17, rel=1e-6, abs=0)
    assert pair.cgs == pytest.approx(pair.cgs_intrinsic + pair.cgs_overlap, rel=1e-6, abs=0)
    assert pair.cgb == pytest.approx(pair.cgb_intrinsic + pair.cgb_overlap, rel=1e-6, abs=0)
    assert pair.cdb == pytest.approx(pair.cdb_intrinsic + pair.cdb_junction, rel=1e-6, abs=0)
    assert pair.csb == pytest.approx(pair.csb_intrinsic + pair.csb_junction, rel=1e-6, abs=0)
    assert pair.cdg == pytest.approx(pair.cdg_intrinsic + pair.cgd_overlap, rel=1e-6, abs=0)
    assert pair.cgd > 30 * abs(pair.cgd_intrinsic)
    assert point.devices["xdut.xmt"].id == pytest.approx(1.348944e-05, rel=1e-6, abs=0)


def test_garbled_log():
    with pytest.raises(LewtauError, match="unparsed line"):
        spice.parse(GARBLED.read_text(), DEVICES)


def test_truncated_log():
    text = SAVED.read_text()
    with pytest.raises(LewtauError, match="no complete block"):
        spice.parse(text[:text.index(spice.END)], DEVICES)


def test_missing_value():
    text = "\n".join(line for line in SAVED.read_text().splitlines()
                     if not line.startswith("@m.xdut.xma0.msky130_fd_pr__nfet_01v8[capbd]"))
    with pytest.raises(LewtauError, match="no value for capbd"):
        spice.parse(text, DEVICES)


def test_missing_device_in_log():
    with pytest.raises(LewtauError, match="xdut.xmq matches no MOSFET"):
        spice.parse(SAVED.read_text(), ["xdut.xmq"])


def test_printed_values():
    name = "@m.xdut.xmt.msky130_fd_pr__nfet_01v8[id]"
    values = spice.printed_values(SAVED.read_text(), ["OUTP", name])
    assert values == {"OUTP": pytest.approx(1.699957, rel=1e-6, abs=0),
                      name: pytest.approx(1.348944e-05, rel=1e-6, abs=0)}
    with pytest.raises(LewtauError, match="no value for xdut.nothing"):
        spice.printed_values(SAVED.read_text(), ["outp", "xdut.nothing"])


def test_reverse_mode():
    text = SAVED.read_text().replace(
        "@m.xdut.xma0.msky130_fd_pr__nfet_01v8[vds] = 1.012900e+00",
        "@m.xdut.xma0.msky130_fd_pr__nfet_01v8[vds] = -2.00000e-01")
    with pytest.raises(LewtauError, match="swapped"):
        spice.parse(text, DEVICES)


# ------------------------------------------------------------------------------
# Live operating point
# ------------------------------------------------------------------------------

def test_operating_point_matches_saved_log(tmp_path):
    point = spice.operating_point(CIRCUIT, kit.corner("tt"), DEVICES, tmp_path)
    saved = spice.parse(SAVED.read_text(), DEVICES)
    assert point.nodes == pytest.approx(saved.nodes, rel=1e-5, abs=0)
    assert point.currents == pytest.approx(saved.currents, rel=1e-5, abs=1e-15)
    assert point.devices["xdut.xma0"].cgd == pytest.approx(saved.devices["xdut.xma0"].cgd, rel=1e-5, abs=0)


def test_operating_point_missing_device(tmp_path):
    with pytest.raises(LewtauError, match="xdut.xmq matches no MOSFET"):
        spice.operating_point(CIRCUIT, kit.corner("tt"), ["xdut.xmq"], tmp_path)


def test_operating_point_deck_error(tmp_path):
    circuit = CIRCUIT.replace("delay_cell\n", "nocell\n")
    with pytest.raises(LewtauError, match="unknown subckt"):
        spice.operating_point(circuit, kit.corner("tt"), DEVICES, tmp_path)


def test_operating_point_rejects_end(tmp_path):
    with pytest.raises(LewtauError, match=".end"):
        spice.operating_point(CIRCUIT + ".end\n", kit.corner("tt"), DEVICES, tmp_path)


def test_operating_point_nokit(tmp_path):
    with pytest.raises(LewtauError, match="nokit"):
        spice.operating_point(CIRCUIT, kit.corner("tt"), DEVICES, tmp_path, kit="nokit")
