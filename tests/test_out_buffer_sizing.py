# ==============================================================================
# test_out_buffer_sizing.py    buffer sizer on made-up points and tables
# ==============================================================================

import dataclasses
import math
import re
import tomllib
from pathlib import Path

import pytest

from lewtau import LewtauError, kit, spice
from lewtau.sizing import out_buffer as sizing

CASES = Path(__file__).parent / "cases"
DESIGN = "designs/out_buffer.toml"
DELAY = "designs/delay_cell.toml"


def made_up_point():
    tables = tomllib.loads((CASES / "buffer_converter_made_up.toml").read_text())
    names = [field.name for field in dataclasses.fields(spice.Mosfet)]
    devices = {f"xdut.{device}": spice.Mosfet(**{name: values.get(name, 0.0) for name in names})
               for device, values in tables.items()}
    return spice.OperatingPoint(devices=devices)


def stage_of(mirror_pole, bandwidth, slew):
    """A Converter with the given mirror pole (Hz), gain-bandwidth (Hz) and 0.4 V slew time (s)."""
    current = 10e-6
    return sizing.Converter(
        r_mirror=1.0, c_mirror=1.0 / (2 * math.pi * mirror_pole), r_output=1e5, c_output=slew * current / 0.4,
        terms={"output": 10.0 / (2 * math.pi * bandwidth)}, gm=1e-4, current=current)


def ring_entry(name, vdd, temp, frequency, amplitude=0.33, tail_current=40e-6):
    return sizing.RingCorner(kit.Corner(name, name, vdd, temp), frequency, tail_current, amplitude)


# ------------------------------------------------------------------------------
# Converter figures, hand calculation
# ------------------------------------------------------------------------------

def test_converter_of_a_made_up_point_by_hand():
    stage = sizing.converter(made_up_point())

    # node D: diode 3.1 + 0.23 + 1.7, output gates 2.9 + 0.37, copy 1.3 + 0.11 + 0.41,
    # pair A drains 0.83 + 0.79, dummy A 0.52 + 0.61 + 0.29 + 0.47, total 13.63 fF
    assert stage.c_mirror == pytest.approx(13.63e-15, rel=0.01, abs=0)

    # R_D = 1 / (60 + 4 + 1.1 + 1.3 uS) = 15060 Ohm, pole 1 / (2 pi 205.3 ps) = 775.3 MHz
    assert stage.r_mirror == pytest.approx(15060, rel=0.01, abs=0)
    assert stage.mirror_pole == pytest.approx(775.3e6, rel=0.01, abs=0)

    # node X: output 2.45 - 0.71, pair B drains 0.87 + 0.81, dummy B 0.54 + 0.63 + 0.31 + 0.49,
    # gain gate 4.1 + 0.19, total 9.68 fF on R_X = 1 / (3.0 + 1.2 + 1.4 uS) = 178.6 kOhm
    assert stage.c_output == pytest.approx(9.68e-15, rel=0.01, abs=0)
    assert stage.r_output == pytest.approx(178.6e3, rel=0.01, abs=0)

    # bridges: (15060 (1 + 110 uS 178.6k) + 178.6k) 0.71 fF = 347.5 ps,
    # R_gain = 1 / (5.0 + 2.0 + 2.2 + 0.7 uS) = 101.0 kOhm,
    # (178.6k (1 + 40 uS 101.0k) + 101.0k) 0.093 fF = 93.1 ps
    assert stage.terms["mirror"] == pytest.approx(205.3e-12, rel=0.01, abs=0)
    assert stage.terms["output"] == pytest.approx(1728.6e-12, rel=0.01, abs=0)
    assert stage.terms["mirror_bridge"] == pytest.approx(347.5e-12, rel=0.01, abs=0)
    assert stage.terms["gain_bridge"] == pytest.approx(93.1e-12, rel=0.01, abs=0)

    # tau = 2374.5 ps, OCT pole 67.03 MHz; gain (60 + 55 uS) 178.6k = 20.54
    assert stage.oct_pole == pytest.approx(67.03e6, rel=0.01, abs=0)
    assert stage.gain == pytest.approx(20.54, rel=0.01, abs=0)
    assert stage.current == pytest.approx(16.4e-6, rel=0.01, abs=0)


def test_margins_of_the_made_up_point():
    point = made_up_point()
    converter = sizing.margins(point)
    assert converter == pytest.approx({"xma0": 0.428, "xma1": 0.422, "xmb0": 0.416, "xmb1": 0.410,
                                       "xmt0": 0.543, "xmt1": 0.536}, abs=1e-9)
    assert sizing.margins(point, sizing.MIRROR) == pytest.approx({"xmpd0": 0.284, "xmpo0": 0.287}, abs=1e-9)


# ------------------------------------------------------------------------------
# Duty bench drive
# ------------------------------------------------------------------------------

def sources(circuit):
    """Offset, amplitude and frequency of each SIN source, by name."""
    found = {}
    for line in circuit.splitlines():
        match = re.match(r"^(V\w+) \w+ 0 SIN\((\S+) (\S+) (\S+)\)$", line)
        if match:
            found[match.group(1)] = tuple(float(value) for value in match.groups()[1:])
    return found


def test_duty_bench_drive_by_hand(tmp_path):
    delay = tomllib.loads(Path(DELAY).read_text())
    entry = ring_entry("ss", 1.62, -40.0, 155.84e6, amplitude=0.3354, tail_current=42.3e-6)
    circuit = sizing.duty_circuit(tmp_path / "out_buffer.spice", delay, entry)
    drive = sources(circuit)
    assert set(drive) == {"VIP", "VIN"}

    # common mode 1.62 - 0.4 / 2 = 1.42 V, the op bench's level
    (offset_p, half_p, frequency_p), (offset_n, half_n, frequency_n) = drive["VIP"], drive["VIN"]
    assert offset_p == pytest.approx(1.42, abs=1e-9) and offset_n == pytest.approx(1.42, abs=1e-9)
    levels = [float(line.split()[-1]) for line in sizing.buffer_circuit(
        tmp_path / "out_buffer.spice", delay, entry.corner, entry.tail_current).splitlines()
        if line.startswith(("VIP ", "VIN "))]
    assert levels == pytest.approx([1.42, 1.42], abs=1e-9)

    # antiphase halves, so INP - INN peaks at the ring's 335.4 mV
    assert half_p == pytest.approx(0.1677, abs=1e-9) and half_n == pytest.approx(-0.1677, abs=1e-9)
    assert frequency_p == frequency_n == pytest.approx(155.84e6, rel=1e-9, abs=0)
    assert "VDD VDD 0 1.62" in circuit.splitlines()
    assert f"IREF VDD VBN {42.3e-6}" in circuit.splitlines()


# ------------------------------------------------------------------------------
# Pull-down ratio pick
# ------------------------------------------------------------------------------

def duty_list(choices, table):
    """Fastest and slowest corner's duty of each choice in turn; a choice off the table runs far from 50%."""
    duties = []
    for index, choice in enumerate(choices):
        duties += table.get(choice, (0.30 + 0.001 * index, 0.28 + 0.001 * index))
    return duties


def test_ratio_choices_reach_four_fingers_each():
    choices = sizing.ratio_choices()
    assert sorted(choices) == [(diode, sink) for diode in (1, 2, 3, 4) for sink in (1, 2, 3, 4)]
    values = tomllib.loads(Path(DESIGN).read_text())["gain"]
    assert (values["diode_fingers"], values["sink_fingers"]) in choices


def test_ratio_pick_not_the_first():
    choices = sizing.ratio_choices()
    table = {(1, 1): (0.45, 0.56), (2, 3): (0.49, 0.52), (4, 1): (0.47, 0.46)}
    assert sizing.pick_ratio(choices, duty_list(choices, table)) == ((2, 3), (0.49, 0.52))


@pytest.mark.parametrize("best", [(4, 4), (3, 4), (1, 4)])
def test_ratio_pick_at_the_largest_sink_count(best):
    choices = sizing.ratio_choices()
    table = {best: (0.487, 0.509), (2, 2): (0.480, 0.515)}
    assert sizing.pick_ratio(choices, duty_list(choices, table)) == (best, (0.487, 0.509))


@pytest.mark.parametrize("order", ["fastest first", "slowest first"])
def test_ratio_pick_takes_the_worse_corner(order):
    # (1, 2) misses by 5% at one corner only, (2, 2) by 4% at both; a sum
    # keeps (1, 2) in both orders, and either corner alone in one of them
    table = {(1, 2): (0.45, 0.50), (2, 2): (0.46, 0.54)}
    if order == "slowest first":
        table = {choice: (slow, fast) for choice, (fast, slow) in table.items()}
    choices = sizing.ratio_choices()
    assert sizing.pick_ratio(choices, duty_list(choices, table)) == ((2, 2), table[(2, 2)])


def test_ratio_pick_balanced_over_the_highest_slow_duty():
    choices = sizing.ratio_choices()
    table = {(1, 3): (0.49, 0.51), (2, 1): (0.46, 0.53), (3, 2): (0.47, 0.525)}
    assert sizing.pick_ratio(choices, duty_list(choices, table)) == ((1, 3), (0.49, 0.51))


def test_ratio_pick_fewer_fingers_on_a_tie():
    choices = sizing.ratio_choices()

    # 2.000% and 2.004% are equal at the pick's 0.01% grain
    table = {(1, 4): (0.48, 0.51), (2, 2): (0.51, 0.47996)}
    assert sizing.pick_ratio(choices, duty_list(choices, table))[0] == (2, 2)
    table = {(1, 4): (0.48, 0.51), (2, 2): (0.51, 0.4798)}
    assert sizing.pick_ratio(choices, duty_list(choices, table))[0] == (1, 4)


# ------------------------------------------------------------------------------
# Limits of the sizer
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mirror, bandwidth, slew, reason", [
    (3.96, 5.05, 0.099, "mirror pole"),
    (4.04, 4.95, 0.099, "gain-bandwidth"),
    (4.04, 5.05, 0.101, "slew time"),
])
def test_converter_just_past_each_limit_misses(mirror, bandwidth, slew, reason):
    # mirror pole 4 x, gain-bandwidth 5 x the ring, slew 10% of the period
    frequency = 100e6
    stage = stage_of(mirror * frequency, bandwidth * frequency, slew / frequency)
    reasons = sizing.meets(stage, ring_entry("ss", 1.62, -40.0, frequency))
    assert len(reasons) == 1 and reasons[0].startswith(reason)


def test_converter_just_inside_every_limit_meets():
    frequency = 100e6
    stage = stage_of(4.04 * frequency, 5.05 * frequency, 0.099 / frequency)
    assert sizing.meets(stage, ring_entry("ss", 1.62, -40.0, frequency)) == []


def test_converter_tail_stops_at_the_first_count_that_meets():
    frequency = 100e6
    tried = []

    def stage_at(fingers):
        tried.append(fingers)
        return stage_of((1.5 + fingers) * frequency, 20 * frequency, 0.05 / frequency)

    fingers, stage = sizing.converter_tail(stage_at, ring_entry("ss", 1.62, -40.0, frequency), log=lambda _: None)
    assert fingers == 3 and tried == [1, 2, 3]
    assert stage.mirror_pole == pytest.approx(4.5 * frequency, rel=1e-9, abs=0)


def test_converter_tail_fails_past_twelve_fingers():
    frequency = 100e6
    tried = []

    def stage_at(fingers):
        tried.append(fingers)
        return stage_of(3.9 * frequency, 20 * frequency, 0.05 / frequency)

    with pytest.raises(LewtauError, match="up to 12 tail fingers: mirror pole"):
        sizing.converter_tail(stage_at, ring_entry("ss", 1.62, -40.0, frequency), log=lambda _: None)
    assert tried == list(range(1, 13))


def margin_rows(least):
    return [
        ("ff", 125.0, 1.98, {"xma0": 0.25, "xmb0": 0.20, "xmt0": 0.31}, -0.036),
        ("ss", -40.0, 1.62, {"xma0": 0.30, "xmt0": least}, -0.012),
        ("tt", 27.0, 1.8, {"xma0": 0.42, "xmt0": 0.39}, 0.044),
    ]


@pytest.mark.parametrize("reverse", [False, True])
def test_margins_just_over_the_headroom_pass(reverse):
    rows = margin_rows(0.151)
    worst, mirror = sizing.judge_margins(rows[::-1] if reverse else rows)
    assert worst == ("ss", -40.0, 1.62, "xmt0", 0.151)
    assert mirror == -0.036


def test_margins_just_under_the_headroom_fail():
    with pytest.raises(LewtauError, match=r"xmt0 keeps 0.149 V over saturation at ss -40 C 1.62 V, under 0.15 V"):
        sizing.judge_margins(margin_rows(0.149))


def test_switch_drop_either_side_of_30_mv():
    assert sizing.switch_drop(spice.OperatingPoint(nodes={"xdut.st": 0.0295})) == 0.0295
    with pytest.raises(LewtauError, match="drops 30.5 mV, over 30 mV"):
        sizing.switch_drop(spice.OperatingPoint(nodes={"xdut.st": 0.0305}))


# ------------------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------------------

def made_up_report():
    stage = sizing.Converter(r_mirror=10e3, c_mirror=12e-15, r_output=200e3, c_output=9e-15,
                             terms={"mirror": 120e-12, "output": 1800e-12, "mirror_bridge": 300e-12,
                                    "gain_bridge": 100e-12},
                             gm=100e-6, current=16e-6)
    typical = ring_entry("tt", 1.8, 27.0, 110e6, amplitude=0.34)
    target = ring_entry("ss", 1.62, -40.0, 150e6, amplitude=0.33)
    slowest = ring_entry("ff", 1.98, 125.0, 75e6, amplitude=0.35)
    return {
        "rings": [typical, target, slowest], "target": target, "slowest": slowest, "stage": stage,
        "duty": (0.487, 0.509), "drop": 0.0138, "worst": ("ss", -40.0, 1.62, "xma0", 0.2954),
        "mirror": -0.0372, "period": 1.0 / 150e6,
    }


def test_design_text_by_hand():
    values = tomllib.loads(Path(DESIGN).read_text())
    written = tomllib.loads(sizing.design_text(values, made_up_report()))
    prediction = written.pop("prediction")
    assert written.pop("ring") == pytest.approx({"tt_mhz": 110.0, "ss_mhz": 150.0, "ff_mhz": 75.0}, rel=1e-6, abs=0)
    assert written == {section: table for section, table in values.items() if section not in ("prediction", "ring")}

    assert {key: prediction.pop(key) for key in ("corner", "slowest_corner", "worst_margin_device",
                                                 "worst_margin_at")} == {
        "corner": "ss", "slowest_corner": "ff", "worst_margin_device": "xma0",
        "worst_margin_at": "ss -40 C 1.62 V"}

    # tau = 120 + 1800 + 300 + 100 = 2320 ps, OCT pole 68.60 MHz, GBW 20 x 68.60 = 1372.0 MHz;
    # mirror pole 1 / (2 pi 10k 12 fF) = 1326.3 MHz; slew 9 fF 0.4 V / 16 uA = 225 ps;
    # delay sqrt(0.4 / (pi 1372.0 MHz 2 pi 150 MHz 0.33 V)) = 546.2 ps
    assert prediction == pytest.approx({
        "ring_mhz":             150.0,
        "ring_amplitude_mv":    330.0,
        "converter_ua":         16.0,
        "converter_gain":       20.0,
        "mirror_pole_mhz":      1326.3,
        "oct_pole_mhz":         68.60,
        "bandwidth_mhz":        1372.0,
        "delay_ps":             546.2,
        "period_ps":            6666.7,
        "slew_ps":              225.0,
        "c_output_ff":          9.0,
        "c_mirror_ff":          12.0,
        "duty_fastest_pct":     48.7,
        "duty_slowest_pct":     50.9,
        "switch_drop_mv":       13.8,
        "worst_margin_v":       0.2954,
        "mirror_margin_v":      -0.0372,
        "oct_mirror_ps":        120.0,
        "oct_output_ps":        1800.0,
        "oct_mirror_bridge_ps": 300.0,
        "oct_gain_bridge_ps":   100.0,
    }, rel=1e-3, abs=0)
