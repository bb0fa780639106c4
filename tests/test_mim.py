# ==============================================================================
# test_mim.py    MiM set on the extracted ring and its record
# ==============================================================================

import tomllib
from pathlib import Path

import pytest

from lewtau import LewtauError
from lewtau.sizing import delay_cell as sizing
from lewtau.sizing import mim

CASES = Path(__file__).parent / "cases"
RING2 = CASES / "extracted_ring2_made_up.spice"


def run(met, c_wire=20.0, predicted=90.0, measured=99.0):
    return {"c_wire_mean_ff": c_wire, "predicted_mhz": predicted, "measured_mhz": measured, "met": met}


# ------------------------------------------------------------------------------
# Wiring against a hand calculation
# ------------------------------------------------------------------------------

def test_wiring_of_a_made_up_ring_by_hand():
    wires = mim.wiring(RING2.read_text(), stages=2)
    # ground: p1 10 + 2.5 (piece) = 12.5; n1 12; p2 11; n2 9 + 0.5 = 9.5 fF
    assert {node: value * 1e15 for node, value in wires.ground.items()} == \
        pytest.approx({"p1": 12.5, "p2": 11.0, "n1": 12.0, "n2": 9.5}, rel=1e-9, abs=0)
    # coupling: p1-n1 3, p1-p2 1, p2-n2 2 (continued line); p1 to its own piece is dropped
    assert {key: value * 1e15 for key, value in wires.coupling.items()} == \
        pytest.approx({("n1", "p1"): 3.0, ("p1", "p2"): 1.0, ("n2", "p2"): 2.0}, rel=1e-9, abs=0)
    # effective: complement twice, other ring nodes once
    # p1 12.5 + 2 x 3 + 1 = 19.5; n1 12 + 2 x 3 = 18; p2 11 + 1 + 2 x 2 = 16; n2 9.5 + 2 x 2 = 13.5
    table = {node: value * 1e15 for node, value in wires.table().items()}
    assert table == pytest.approx({"p1": 19.5, "p2": 16.0, "n1": 18.0, "n2": 13.5}, rel=1e-9, abs=0)
    assert wires.mean() * 1e15 == pytest.approx(16.75, rel=1e-9, abs=0)


def test_wiring_of_a_node_without_capacitance_fails():
    text = "\n".join(line for line in RING2.read_text().splitlines() if "n2" not in line)
    with pytest.raises(LewtauError, match="no capacitance on n2"):
        mim.wiring(text, stages=2)


def test_wiring_of_more_stages_than_drawn_fails():
    with pytest.raises(LewtauError, match="no capacitance on p3, p4, n3, n4"):
        mim.wiring(RING2.read_text(), stages=4)


@pytest.mark.parametrize("line, message", [
    ("Cw20 p1 VSS", "has no value"),
    ("Cw20 p1 VSS 1.5x", "unknown scale"),
    ("Cw20 p1 VSS fifteen", "not a SPICE number"),
    ("Cw20 p1 VSS -1e-15", "negative"),
    ("+ 1e-15", None),
])
def test_garbled_capacitor_fails(line, message):
    if message is None:
        with pytest.raises(LewtauError, match="continues no line"):
            mim.wiring(line + "\n" + RING2.read_text(), stages=2)
        return
    with pytest.raises(LewtauError, match=message):
        mim.wiring(RING2.read_text() + line + "\n", stages=2)


@pytest.mark.parametrize("text, value", [
    ("1.5e-15", 1.5e-15), ("2.5f", 2.5e-15), ("3fF", 3e-15), ("4p", 4e-12), ("1meg", 1e6), (".5", 0.5),
])
def test_spice_numbers(text, value):
    assert mim.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

def test_calibration_is_the_last_missed_run_missed_then_met():
    record = {"run": {"1": run(False, 30.0, 83.0, 91.0), "2": run(True, 28.0, 92.0, 100.8)}}
    found = sizing.calibration(record)
    assert found.run == 1
    assert found.c_wire * 1e15 == pytest.approx(30.0, rel=1e-12, abs=0)
    # 91 / 83 = 1.09639; aim 100 / 1.09639 = 91.209 MHz
    assert found.ratio == pytest.approx(1.096386, rel=1e-6, abs=0)
    assert found.aim / 1e6 == pytest.approx(91.2088, rel=1e-5, abs=0)


def test_calibration_is_the_last_missed_run_met_then_missed():
    record = {"run": {"1": run(True, 30.0, 83.0, 99.0), "2": run(False, 28.0, 92.0, 104.0)}}
    found = sizing.calibration(record)
    assert found.run == 2
    assert found.ratio == pytest.approx(104.0 / 92.0, rel=1e-12, abs=0)


def test_calibration_of_met_runs_only_is_none():
    assert sizing.calibration({"run": {"1": run(True)}}) == sizing.NO_CALIBRATION
    assert sizing.NO_CALIBRATION.aim == sizing.FREQUENCY_HZ


@pytest.mark.parametrize("record, message", [
    ({}, "no \\[run.N\\] table"),
    ({"run": {}}, "no \\[run.N\\] table"),
    ({"run": {"one": run(False)}}, "not numbered"),
    ({"run": {"1": run(False), "3": run(False)}}, "not 1 to 2"),
    ({"run": {"1": {"c_wire_mean_ff": 1.0, "predicted_mhz": 90.0, "met": False}}}, "no measured_mhz"),
    ({"run": {"1": run(False, measured="99")}}, "not a number"),
    ({"run": {"1": run(False, measured=True)}}, "not a number"),
    ({"run": {"1": run("no")}}, "met flag"),
    ({"run": {"1": run(False, predicted=0.0)}}, "positive"),
    ({"run": {"1": run(False, c_wire=-1.0)}}, "at least 0"),
])
def test_garbled_record_fails(record, message):
    with pytest.raises(LewtauError, match=message):
        sizing.calibration(record)


# ------------------------------------------------------------------------------
# Aim
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mhz, expected", [
    (97.0, True), (103.0, True), (96.99, False), (103.01, False), (100.0, True),
])
def test_aim_within_three_percent(mhz, expected):
    assert mim.met(mhz * 1e6) is expected


def test_record_round_trip(tmp_path):
    nodes = mim.ring_nodes(2)
    wires = mim.wiring(RING2.read_text(), stages=2)
    design = {"cap": {"w": 7.27, "l": 7.27}}
    first = mim.run_entry(design, wires, 83e6, 91e6, "abc1234")
    second = mim.run_entry(design, wires, 92e6, 100.5e6, "abc1235")
    path = tmp_path / "record.toml"
    path.write_text(mim.record_text([first, second], nodes))
    record = tomllib.loads(path.read_text())
    assert record["aim"]["runs"] == 2 and record["aim"]["met"] is True
    assert record["run"]["1"]["met"] is False and record["run"]["2"]["met"] is True
    assert record["run"]["1"]["error_pct"] == pytest.approx(-9.0, rel=1e-9, abs=0)
    assert record["run"]["2"]["wire_ff"]["p1"] == pytest.approx(19.5, rel=1e-5, abs=0)
    assert sizing.calibration(record).run == 1
    assert mim.read_runs(path, nodes)[1][1] == record["run"]["2"]["wire_ff"]


def test_record_without_every_node_fails(tmp_path):
    path = tmp_path / "record.toml"
    path.write_text('[run.1]\nc_wire_mean_ff = 1.0\npredicted_mhz = 90.0\nmeasured_mhz = 91.0\nmet = false\n'
                    '[run.1.wire_ff]\np1 = 1.0\n')
    with pytest.raises(LewtauError, match="wiring of every node"):
        mim.read_runs(path, mim.ring_nodes(2))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_nodesets_renamed_for_the_flat_ring():
    text = ".nodeset v(xdut.xb.a)      = {0.70-0.0004*vdd}\n.nodeset v(xdut.bgood) = {vdd}\n* note\n"
    assert mim.flat_nodesets(text).splitlines() == [
        ".nodeset v(xdut.xb_a)      = {0.70-0.0004*vdd}", ".nodeset v(xdut.bgood) = {vdd}", "* note"]


def test_garbled_nodeset_fails():
    with pytest.raises(LewtauError, match="nodeset line 1"):
        mim.flat_nodesets(".nodeset v(bgood) = 1.8\n")


def test_osc_deck_holds_the_bench_after_the_corner(tmp_path):
    deck = mim.osc_deck(tmp_path / "ring4_sim.spice", sizing.kit.corner("tt"), "gminsteps=0",
                        ["optran 0 0 0 100n 10u 2u"])
    lines = deck.splitlines()
    assert lines.index(".option gminsteps=0") < lines.index(".temp 27") < lines.index(".param vdd=1.8")
    assert f'.include "{tmp_path / "ring4_sim.spice"}"' in lines
    assert '.include "ring4_nodeset.spice"' in lines
    assert lines.index(".control") + 1 == lines.index("optran 0 0 0 100n 10u 2u") < lines.index("tran 50p 100n")


def test_committed_configuration_settings_are_read():
    options, init = mim.spice_settings()
    assert isinstance(options, str)
    assert all(line.split()[0] == "optran" for line in init)


@pytest.mark.parametrize("text", ['[spice]\ninit = "optran 0"\n', '[spice]\noptions = 3\n', "[spice\n"])
def test_garbled_configuration_settings_fail(tmp_path, text):
    path = tmp_path / "ring.toml"
    path.write_text(text)
    with pytest.raises(LewtauError, match="ngspice settings|needs options"):
        mim.spice_settings(path)


# ------------------------------------------------------------------------------
# Committed record and design
# ------------------------------------------------------------------------------

def test_committed_record_meets_the_aim_in_at_most_three_runs():
    record = tomllib.loads(Path("designs/ring4_mim.toml").read_text())
    runs = record["run"]
    assert record["aim"]["runs"] == len(runs) <= 3
    last = runs[str(len(runs))]
    assert last["met"] is True
    assert abs(last["measured_mhz"] - 100.0) <= 3.0
    for entry in runs.values():
        # the mean wiring is the mean of the eight ring nodes
        values = list(entry["wire_ff"].values())
        assert len(values) == 8
        assert entry["c_wire_mean_ff"] == pytest.approx(sum(values) / 8, rel=1e-5, abs=0)


def test_committed_design_carries_the_calibrating_run():
    record = tomllib.loads(Path("designs/ring4_mim.toml").read_text())
    design = tomllib.loads(Path("designs/delay_cell.toml").read_text())
    found = sizing.calibration(record)
    last = record["run"][str(len(record["run"]))]
    assert design["cap"]["w"] == design["cap"]["l"] == last["side_um"]
    assert design["extracted"]["calibration_run"] == found.run
    assert design["extracted"]["c_wire_ff"] == pytest.approx(found.c_wire * 1e15, rel=1e-5, abs=0)
    assert design["extracted"]["ratio"] == pytest.approx(found.ratio, rel=1e-5, abs=0)
    assert design["prediction"]["c_wire_ff"] == pytest.approx(design["extracted"]["c_wire_ff"], rel=1e-9, abs=0)
    # C_N holds the wiring: the device part stays that of the design without it
    devices = design["prediction"]["c_node_ff"] - design["prediction"]["c_mim_ff"] - design["prediction"]["c_wire_ff"]
    assert 10.0 < devices < 20.0
