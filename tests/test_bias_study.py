# ==============================================================================
# test_bias_study.py    measurements of the bias studies
# ==============================================================================

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from lewtau import LewtauError, files, spice
from lewtau.measure import bias as bench
from lewtau.measure import common
from lewtau.measure.waveform import phase_margin, read_raw
from lewtau.study import bias as study
from lewtau.study import misses
from waves import truncate, write_ac, write_transient

CASES = Path("tests/cases")


@pytest.fixture(scope="module")
def stored():
    conditions = tomllib.loads((CASES / "bias_op_tt.toml").read_text())
    text = (CASES / "bias_op_tt.spice").read_text()
    records = spice.records((CASES / "bias_op_tt.txt").read_text())
    result = bench.values(records, text)
    design = {"mirror": {"branch_fingers": conditions["branch_fingers"]}}
    row = bench.figures(result, design, conditions["temp"], conditions["vdd"])
    return conditions, result, row


def good_row(**changes):
    row = {"corner": "tt", "temp": 27.0, "vdd": 1.8, "worst_margin": 0.2, "worst_device": "xmra",
           "branch_ua": 5.0, "ptat_ua": 2.4, "ptat_ratio": 1.25, "vbn": 0.86, "bgood": 1.8}
    row.update(changes)
    return row


# ------------------------------------------------------------------------------
# Operating point records
# ------------------------------------------------------------------------------

def test_ptat_current_by_hand(stored):
    conditions, result, row = stored
    nodes = result["nodes"]
    delta = nodes["b"] - nodes["e2"]
    assert row["ptat_ua"] == pytest.approx(delta / conditions["r1_ohms"] * 1e6, rel=5e-3, abs=0)
    vt = 1.380649e-23 * (conditions["temp"] + 273.15) / 1.602177e-19
    assert row["ptat_ratio"] == pytest.approx(delta / (vt * math.log(8)), rel=1e-4, abs=0)


def test_branch_current_is_ptat_plus_ctat_by_hand(stored):
    conditions, result, row = stored
    ctat = result["nodes"]["b"] / conditions["r2_ohms"]
    assert row["branch_ua"] == pytest.approx(row["ptat_ua"] + ctat * 1e6, rel=5e-3, abs=0)


def test_swing_reference_and_margins(stored):
    conditions, result, row = stored
    assert row["swing"] == pytest.approx(conditions["vdd"] - result["nodes"]["vref"], rel=1e-6, abs=0)
    vds, vdsat, _ = result["devices"][row["worst_device"]]
    assert row["worst_margin"] == pytest.approx(vds - vdsat, rel=1e-6, abs=0)
    assert row["worst_device"] not in bench.EXEMPT
    assert row["worst_margin"] == min(value for name, value in row["margins"].items() if name not in bench.EXEMPT)


def test_stored_point_meets_its_bounds(stored):
    _, _, row = stored
    assert bench.op_failures(dict(row, vdd=1.8)) == []


def test_garbled_log_fails(stored):
    text = (CASES / "bias_op_tt.txt").read_text()
    garbled = text.replace("v(x1.a)[n] = 7.027377e-01", "v(x1.a)[n] = seven")
    with pytest.raises(LewtauError, match="unparsed"):
        spice.records(garbled)


def test_missing_log_fails():
    with pytest.raises(LewtauError, match="no complete block"):
        spice.records("")


def test_missing_value_fails(stored):
    text = (CASES / "bias_op_tt.txt").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("v(x1.e2)"))
    with pytest.raises(LewtauError, match="no value for v\\(x1.e2\\)"):
        bench.values(spice.records(cut), (CASES / "bias_op_tt.spice").read_text())


def test_spurious_state_fails(stored):
    _, result, _ = stored
    broken = {**result, "nodes": dict(result["nodes"], vref=-0.7)}
    with pytest.raises(LewtauError, match="spurious"):
        bench.figures(broken, {"mirror": {"branch_fingers": 4}}, 27.0, 1.8)


# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------

def test_margin_just_under_the_bound_fails():
    assert bench.op_failures(good_row(worst_margin=0.151)) == []
    found = bench.op_failures(good_row(worst_margin=0.149))
    assert len(found) == 1 and "xmra margin 0.149" in found[0]


def test_core_current_bounds_both_sides():
    low, high = bench.BRANCH_UA
    assert bench.op_failures(good_row(branch_ua=low + 0.01)) == []
    assert bench.op_failures(good_row(branch_ua=low - 0.01))
    assert bench.op_failures(good_row(branch_ua=high + 0.01))
    assert bench.op_failures(good_row(ptat_ratio=0.05))


def test_false_state_fails():
    found = bench.op_failures(good_row(branch_ua=1.0, ptat_ua=0.01, ptat_ratio=0.02, bgood=0.0))
    assert any("branch_ua" in item for item in found)
    assert any("BGOOD" in item for item in found)


def test_swapped_drain_fails_unless_exempt():
    with pytest.raises(LewtauError, match="swapped"):
        bench.margins({"xmra": (-0.01, 0.1, 1e-6)})
    assert bench.margins({"xmip": (-0.01, 0.1, 0.0)})["xmip"] == pytest.approx(-0.11, rel=1e-6, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_finds_the_largest_difference(order):
    first = {"a": 0.70, "b": 0.71, "vbn": 0.86}
    second = {"a": 0.7004, "b": 0.7108, "vbn": 0.86}
    pair = (first, second)[::order]
    share, difference, node = study.agreement(*pair)
    assert node == "b" and difference == pytest.approx(0.8e-3, rel=1e-6, abs=0) and share < 1
    share, _, node = study.agreement(first, dict(second, a=0.7012))
    assert node == "a" and share > 1


def test_agreement_refuses_different_nodes():
    with pytest.raises(LewtauError, match="same nodes"):
        study.agreement({"a": 1.0}, {"b": 1.0})


def test_logic_nodes_get_their_own_tolerance():
    share, _, node = study.agreement({"kx": 1.000, "a": 0.7}, {"kx": 1.015, "a": 0.7})
    assert node == "kx" and share < 1


# ------------------------------------------------------------------------------
# Loop study
# ------------------------------------------------------------------------------

def loop_row(margin):
    return {"loop": "replica", "corner": "fs", "phase_margin": margin}


def test_phase_margin_just_under_target_fails():
    assert bench.loop_failures(loop_row(60.1)) == []
    found = bench.loop_failures(loop_row(59.9))
    assert len(found) == 1 and "no reason" in found[0]
    assert "under" in bench.loop_failures(loop_row(44.9))[0]


def test_written_reason_covers_a_miss(monkeypatch):
    monkeypatch.setitem(bench.MISS_REASONS, ("replica", "fs"), "stated reason")
    assert bench.loop_failures(loop_row(55.0)) == []
    assert bench.loop_failures(loop_row(44.0))


def test_loop_data_from_raw(tmp_path):
    frequencies = np.logspace(2, 10, 800)
    values = 300.0 / ((1 + 1j * frequencies / 2e4) * (1 + 1j * frequencies / 2e7))
    frequency, (gain,) = read_raw(write_ac(tmp_path / "loop_gain.raw", frequencies, {"t": values}), ["t"])
    unity, margin = phase_margin(frequency, gain)
    a, b = 1 / 2e4 ** 2 + 1 / 2e7 ** 2, 1 / (2e4 * 2e7) ** 2
    expected = math.sqrt((-a + math.sqrt(a * a + 4 * b * (300.0 ** 2 - 1))) / (2 * b))
    assert unity == pytest.approx(expected, rel=1e-2, abs=0)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / 2e4) + math.atan(expected / 2e7)), abs=0.5)


def test_garbled_loop_data_fails(tmp_path):
    path = write_ac(tmp_path / "loop_gain.raw", [1e3, 1e4], {"t": [2.0 + 0.1j, 1.9 + 0.2j]})
    with pytest.raises(LewtauError, match="garbled"):
        read_raw(truncate(path), ["t"])
    path.write_text("1e3 2.0 1e3 0.1\n1e4 nonsense 1e4 0.2\n")
    with pytest.raises(LewtauError, match="garbled"):
        read_raw(path, ["t"])
    with pytest.raises(LewtauError, match="does not exist"):
        read_raw(tmp_path / "absent.raw", ["t"])


def test_loop_operating_point_is_checked():
    good = {"v(vbnv)": 0.86, "v(vbni)": 0.86, "v(bgv)": 1.8, "v(bgi)": 1.8}
    bench.check_loop_op(good, 1.8)
    with pytest.raises(LewtauError, match="not at its working point"):
        bench.check_loop_op(dict(good, **{"v(bgi)": 0.1}), 1.8)
    with pytest.raises(LewtauError, match="no operating point"):
        bench.check_loop_op({}, 1.8)
    with pytest.raises(LewtauError, match="outside the rails"):
        bench.check_loop_op(dict(good, **{"v(xv.a)": -30.0}), 1.8)


# ------------------------------------------------------------------------------
# Power-up and replica offset
# ------------------------------------------------------------------------------

def power_row(**changes):
    row = {"seed": 1, "temp": -40.0, "vdd": 1.62, "branch_ua": 5.0, "swing": 0.4, "bgood_low": 1.62, "vbn": 0.86,
           "wander": 0.0, "bgood_rises": 1, "bgood_rise_us": 0.95}
    row.update(changes)
    return row


def test_power_up_bounds():
    assert bench.power_failures(power_row()) == []
    assert bench.power_failures(power_row(bgood_low=0.9 * 1.62 - 1e-3))
    assert bench.power_failures(power_row(bgood_low=0.9 * 1.62 + 1e-3)) == []
    assert bench.power_failures(power_row(branch_ua=1.0))
    assert bench.power_failures(power_row(vbn=0.02))
    assert bench.power_failures(power_row(wander=0.0101))
    assert bench.power_failures(power_row(wander=0.0099)) == []


def test_bgood_just_under_nine_tenths_fails():
    found = bench.power_failures(power_row(bgood_low=0.89 * 1.62))
    assert len(found) == 1 and "BGOOD falls to 1.442 V in the last 3 us" in found[0]
    assert bench.power_failures(power_row(bgood_low=0.91 * 1.62)) == []


@pytest.mark.parametrize("rises, message", [(2, "BGOOD rises 2 times through VDD / 2, not once"),
                                            (0, "BGOOD never rises through VDD / 2")])
def test_bgood_must_rise_exactly_once(rises, message):
    assert bench.power_failures(power_row(bgood_rises=rises)) == [message]


def records(outn, vdd=1.8):
    return {"v(outp)": vdd, "v(outn)": outn, "v(vbn)": 0.86, "v(vref)": vdd - 0.41, "v(bgood)": vdd}


def test_swing_error_by_hand():
    row = bench.replica_figures(records(1.8 - 0.41), "tt", 1.8)
    assert row["swing"] == pytest.approx(0.41, rel=1e-6, abs=0)
    assert row["error"] == pytest.approx(0.41 / 0.4 - 1, rel=1e-6, abs=0)


def test_swing_error_just_past_five_percent_fails():
    assert bench.replica_failures(bench.replica_figures(records(1.8 - 0.4199), "tt", 1.8)) == []
    assert bench.replica_failures(bench.replica_figures(records(1.8 - 0.4201), "tt", 1.8))
    assert bench.replica_failures(bench.replica_figures(records(1.8 - 0.3799), "tt", 1.8))


def test_replica_records_must_be_complete_and_in_range():
    broken = records(1.4)
    del broken["v(vref)"]
    with pytest.raises(LewtauError, match="no value"):
        bench.replica_figures(broken, "tt", 1.8)
    with pytest.raises(LewtauError, match="outside the rails"):
        bench.replica_figures(records(-1.0), "tt", 1.8)


def test_deck_fields_must_all_fill(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n${models}\n${missing}\n")
    with pytest.raises(LewtauError, match="cannot be filled"):
        bench.fill(deck, {"models": ""})


# ------------------------------------------------------------------------------
# Power-up records and waveforms
# ------------------------------------------------------------------------------

def bgood_wave(path, vdd, edges):
    """Supply ramp from 0 V in 1 us, and BGOOD stepping between the rails at each edge time."""
    time = np.linspace(0, 10e-6, 1001)
    supply = np.minimum(time / 1e-6, 1) * vdd
    level = np.zeros_like(time)
    for index, edge in enumerate(edges):
        level[time >= edge] = 0.0 if index % 2 else 1.0
    return write_transient(path, time, {"v(vdd)": supply, "v(bgood)": level * supply,
                                        "v(vbn)": np.full_like(time, 0.84), "v(vref)": supply - 0.37})


@pytest.fixture(scope="module")
def power_case():
    conditions = tomllib.loads((CASES / "power_up_p125.toml").read_text())
    design = {"mirror": {"branch_fingers": conditions["branch_fingers"]}}
    return conditions, design, (CASES / "bias_op_tt.spice").read_text()


def power_figures(power_case, log, waves):
    conditions, design, text = power_case
    return bench.power_figures(log, waves, text, design, conditions["temp"], conditions["vdd"])


def test_stored_power_up_run(tmp_path, power_case):
    waves = bgood_wave(tmp_path / "power_waves.raw", 1.98, [0.9505e-6])
    row = power_figures(power_case, (CASES / "power_up_p125.txt").read_text(), waves)
    assert row["swing"] == pytest.approx(1.98 - 1.606056, rel=0, abs=1e-9)
    assert row["bgood_low"] == pytest.approx(1.98, rel=0, abs=1e-9)
    assert row["wander"] == pytest.approx(0.0, rel=0, abs=1e-12)
    assert row["bgood_rises"] == 1

    # BGOOD steps from 0 V at 0.95 us to 0.96 * 1.98 = 1.9008 V at 0.96 us, and
    # crosses 0.99 V at 0.95 + 0.01 * 0.99 / 1.9008 = 0.9552083 us
    assert row["bgood_rise_us"] == pytest.approx(0.9552083, rel=0, abs=1e-7)
    assert bench.power_failures(row) == []


@pytest.mark.parametrize("edges, message", [([0.95e-6, 2e-6, 3e-6], "BGOOD rises 2 times"),
                                            ([], "BGOOD never rises")])
def test_bgood_toggle_from_the_waveform_fails(tmp_path, power_case, edges, message):
    waves = bgood_wave(tmp_path / "power_waves.raw", 1.98, edges)
    row = power_figures(power_case, (CASES / "power_up_p125.txt").read_text(), waves)
    assert any(message in item for item in bench.power_failures(row))


@pytest.mark.parametrize("damage, message", [("garbled", "unparsed line"), ("no block", "no complete block"),
                                             ("empty", "no complete block")])
def test_garbled_or_missing_power_up_log_fails(tmp_path, power_case, damage, message):
    waves = bgood_wave(tmp_path / "power_waves.raw", 1.98, [0.95e-6])
    text = (CASES / "power_up_p125.txt").read_text()
    if damage == "garbled":
        log = (CASES / "power_up_garbled.txt").read_text()
    elif damage == "no block":
        log = text[:text.index(spice.BEGIN)] + text[text.index(spice.END) + len(spice.END):]
    else:
        log = ""
    with pytest.raises(LewtauError, match=message):
        power_figures(power_case, log, waves)


@pytest.mark.parametrize("damage, message", [("absent", "does not exist"), ("truncated", "garbled"),
                                             ("text", "garbled")])
def test_garbled_or_missing_power_up_waves_fail(tmp_path, power_case, damage, message):
    waves = bgood_wave(tmp_path / "power_waves.raw", 1.98, [0.95e-6])
    if damage == "absent":
        waves.unlink()
    elif damage == "truncated":
        truncate(waves)
    else:
        waves.write_text("0 0 0 0 0\n1e-9 0.1 x 0.84 nonsense\n")
    with pytest.raises(LewtauError, match=message):
        power_figures(power_case, (CASES / "power_up_p125.txt").read_text(), waves)


# ------------------------------------------------------------------------------
# Swing spread
# ------------------------------------------------------------------------------

def test_sigma_by_hand():
    # 400, 410, 395, 405, 420 mV: mean 2030 / 5 = 406 mV, deviations -6, 4,
    # -11, -1, 14 mV, squares 36 + 16 + 121 + 1 + 196 = 370 mV^2. Sample sigma
    # sqrt(370 / 4) = 9.617692 mV (over n it would be 8.602325 mV), and
    # sigma / mean 9.617692 / 406 = 0.0236889.
    mean, sigma, ratio = bench.spread([0.400, 0.410, 0.395, 0.405, 0.420])
    assert mean == pytest.approx(0.406, rel=0, abs=1e-9)
    assert sigma == pytest.approx(9.617692e-3, rel=0, abs=1e-9)
    assert ratio == pytest.approx(0.0236889, rel=0, abs=1e-7)


def spread_pair(ratio, mean=0.4):
    # Two values at mean (1 -+ ratio / sqrt 2) have a sample sigma of exactly ratio * mean
    step = ratio / math.sqrt(2)
    return [mean * (1 - step), mean * (1 + step)]


def test_sigma_just_over_four_percent_fails():
    assert bench.spread_failures(-40.0, 1.62, spread_pair(0.0399)) == []
    found = bench.spread_failures(-40.0, 1.62, spread_pair(0.0401))
    assert found == ["swing spread at -40 C 1.62 V: sigma 4.01% of the mean 400.0 mV is over 4%"]


@pytest.mark.parametrize("swings", [[0.405], []])
def test_group_without_a_sigma_fails(swings):
    found = bench.spread_failures(125.0, 1.98, swings)
    assert found == [f"swing spread at 125 C 1.98 V: {len(swings)} completed runs, fewer than the 2 a sigma needs"]
    with pytest.raises(LewtauError, match="fewer than the 2"):
        bench.spread(swings)


def test_swing_that_is_not_positive_fails():
    assert "not positive" in bench.spread_failures(-40.0, 1.62, [0.001, -0.002])[0]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_in_either_order(order):
    swings = [(4, 0.400), (7, 0.405), (9, 0.430)][::order]
    assert bench.worst_seed(swings) == (9, 0.430)


def test_worst_seed_tie_keeps_the_first():
    # Both swings lie exactly 31.25 mV from the mean, with no rounding in binary
    assert bench.worst_seed([(2, 0.375), (5, 0.4375)]) == (2, 0.375)
    assert bench.worst_seed([(5, 0.4375), (2, 0.375)]) == (5, 0.4375)
    with pytest.raises(LewtauError):
        bench.worst_seed([])


def test_groups_count_every_run():
    points = [(1, -40.0, 1.62), (2, -40.0, 1.62), (3, -40.0, 1.62), (1, 125.0, 1.98)]
    runs = [power_row(seed=1, swing=0.400), power_row(seed=2, swing=0.410, bgood_rises=2),
            "ngspice failed on power_up.sp", power_row(seed=1, temp=125.0, vdd=1.98, bgood_low=1.98)]
    groups = {(group["temp"], group["vdd"]): group for group in bench.power_groups(points, runs)}
    cold = groups[(-40.0, 1.62)]
    assert len(cold["runs"]) == 3 and cold["failed"] == 2
    assert cold["spread"][0] == pytest.approx(0.405, rel=0, abs=1e-12)
    assert cold["worst"] == (1, 0.400) and cold["failures"] == []
    hot = groups[(125.0, 1.98)]
    assert hot["spread"] is None and hot["worst"] is None and "fewer than the 2" in hot["failures"][0]
    assert "0 completed runs" in groups[(-40.0, 1.98)]["failures"][0]

    text = study.power_table(list(groups.values()))
    assert "    3   -40  1.62  failed: ngspice failed on power_up.sp" in text
    assert "  -40  1.62     3       2    405.0      7.07     1.75  seed 1 (400.0 mV)" in text
    assert "  125  1.98     1       0        -         -        -  -" in text


# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

def test_case_name_of_a_power_up_failure():
    assert study.case_name("seed 3 at -40 C 1.62 V: BGOOD toggles") == "bias_power_up_seed3_m40"
    assert study.case_name("seed 12 at 125 C 1.98 V: x") == "bias_power_up_seed12_p125"
    assert study.case_name("replica offset at tt: x") is None


def test_case_name_of_a_spread_failure():
    assert study.case_name("swing spread at -40 C 1.62 V: sigma 4.30% of the mean 405.1 mV is over 4%") == \
        "bias_swing_spread_m40_162"
    assert study.case_name(bench.spread_failures(125.0, 1.98, [0.4])[0]) == "bias_swing_spread_p125_198"
    assert study.case_name(bench.power_label(3, -40.0, 1.62) + ": x") == "bias_power_up_seed3_m40"


def test_listed_spread_miss_does_not_fail():
    failures = bench.spread_failures(-40.0, 1.62, spread_pair(0.05)) + bench.spread_failures(125.0, 1.62, [0.4])
    new, listed = misses.sort_failures(failures, {"bias_swing_spread_m40_162"},
                                       {"bias_swing_spread_m40_162", "bias_swing_spread_p125_162"}, study.case_name)
    assert listed == failures[:1] and new == failures[1:]


def test_listed_miss_does_not_fail_and_a_new_one_does():
    failures = ["seed 3 at -40 C 1.62 V: BGOOD toggles", "seed 4 at -40 C 1.62 V: BGOOD toggles"]
    cases = {"bias_power_up_seed3_m40", "bias_power_up_seed4_m40"}
    new, listed = misses.sort_failures(failures, {"bias_power_up_seed3_m40"}, cases, study.case_name)
    assert listed == failures[:1] and new == failures[1:]


def test_listed_miss_that_passes_fails():
    new, listed = misses.sort_failures([], {"bias_power_up_seed3_m40"}, {"bias_power_up_seed3_m40"}, study.case_name)
    assert listed == [] and "now passes" in new[0]


def test_listed_miss_not_run_is_left_alone():
    new, listed = misses.sort_failures([], {"bias_power_up_seed3_m40"}, set(), study.case_name)
    assert new == [] and listed == []


def test_pending_list_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("lewtau:miss:*       group\nlewtau:miss:abc     a case\nring:spec:area      x\n")
    assert misses.listed_misses(path) == {"abc"}
    with pytest.raises(LewtauError, match="does not exist"):
        misses.listed_misses(tmp_path / "absent")


# Seeds whose power-up failed at -40 C before the start-up had hysteresis and a
# matched sense branch; each must now reach the working point with one BGOOD rise
COLD_SEEDS = [(3, 1.62), (3, 1.98), (6, 1.98), (12, 1.98), (19, 1.62), (19, 1.98), (29, 1.62), (29, 1.98)]


@pytest.mark.parametrize("seed, vdd", COLD_SEEDS)
def test_power_up_cold_seeds(tmp_path, seed, vdd):
    design = files.read_design("designs/bias.toml")
    row = bench.power_run(design, seed, -40.0, vdd, tmp_path)
    assert bench.power_failures(row) == []
    assert row["bgood_rises"] == 1


# Swing spread over the seeds of make power-up (30) or of lewtau study bias
# (5), each point a listed miss lewtau:miss:bias_swing_spread_*; at 125 C,
# 1.98 V the 30 seeds give 3.98%, so that point is held over 5
COLD_SPREAD = pytest.mark.xfail(strict=True, raises=AssertionError,
                                reason="listed misses lewtau:miss:bias_swing_spread_m40_*: sigma of VDD - V_REF "
                                       "is about 4.8% of the mean at -40 C, over the 4% aim")
HOT_SPREAD = pytest.mark.xfail(strict=True, raises=AssertionError,
                               reason="listed misses lewtau:miss:bias_swing_spread_p125_*: sigma of VDD - V_REF is "
                                      "4.01% of the mean at 125 C, 1.62 V over 30 seeds and 4.48% at 1.98 V over 5")


@pytest.mark.parametrize("temp, vdd, seeds", [
    pytest.param(-40.0, 1.62, 30, marks=COLD_SPREAD), pytest.param(-40.0, 1.98, 30, marks=COLD_SPREAD),
    pytest.param(125.0, 1.62, 30, marks=HOT_SPREAD), pytest.param(125.0, 1.98, 5, marks=HOT_SPREAD)])
def test_swing_spread_misses(tmp_path, temp, vdd, seeds):
    design = files.read_design("designs/bias.toml")
    items = [(design, seed, temp, vdd, tmp_path / f"s{seed}") for seed in range(1, seeds + 1)]
    runs = common.map_jobs(bench._power_job, common.JOBS, items)
    assert all(not isinstance(run, str) and bench.power_failures(run) == [] for run in runs)
    assert bench.spread_failures(temp, vdd, [run["swing"] for run in runs]) == []
