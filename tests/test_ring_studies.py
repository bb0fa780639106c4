# ==============================================================================
# test_ring_studies.py    buffer, enable, power-up and reltol studies
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from lewtau import LewtauError, files, kit, spice
from lewtau.measure import buffer, enable, osc
from lewtau.study import buffer as buffer_study
from lewtau.study import enable as enable_study
from lewtau.study import misses
from lewtau.study.predict import RING_DESIGN, declared_period
from waves import truncate, write_transient

CASES = Path("tests/cases")
VDD = 1.8

TT_DEVICES = [("xma0", "sky130_fd_pr__nfet_01v8"), ("xma1", "sky130_fd_pr__nfet_01v8"),
              ("xmb0", "sky130_fd_pr__nfet_01v8"), ("xmb1", "sky130_fd_pr__nfet_01v8"),
              ("xmt0", "sky130_fd_pr__nfet_01v8"), ("xmpd0", "sky130_fd_pr__pfet_01v8_lvt"),
              ("xmpo0", "sky130_fd_pr__pfet_01v8_lvt")]


def trapezoid(time, first, period, high, edge, vdd=VDD, low=0.0, count=None):
    """Square wave whose k-th rise crosses the middle level at first + k period and stays high for high.

    Edges are linear over edge, so the middle crossings are exactly high apart
    and a rise reaches 90% of the swing 0.4 edge after its middle crossing.
    """
    count = count or int((time[-1] - first) / period) + 2
    points, values = [time[0]], [low]
    for index in range(count):
        middle = first + index * period
        for moment, value in ((middle - edge / 2, low), (middle + edge / 2, vdd),
                              (middle + high - edge / 2, vdd), (middle + high + edge / 2, low)):
            if moment > points[-1]:
                points.append(moment)
                values.append(value)
    return np.interp(time, points, values)


# ------------------------------------------------------------------------------
# Buffer: points, netlist and bounds
# ------------------------------------------------------------------------------

def test_buffer_points_hold_both_extremes():
    found = buffer.points()
    assert ("ff", 125.0, 1.98) in found and ("ss", -40.0, 1.62) in found
    assert ("tt", 27.0, 1.8) in found and ("tt", 27.0, 1.62) in found and ("tt", 27.0, 1.98) in found
    assert len(found) == 11


def test_limits_rows_are_read():
    assert buffer.duty_bounds() == (45.0, 55.0)
    assert kit.spec_bounds("start_up") == (None, 50.0)
    assert enable.start_limit() == pytest.approx(50e-9, rel=1e-12, abs=0)


def test_limits_without_a_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "duty_cycle"\nmin = 45\n')
    with pytest.raises(LewtauError, match="both a min and a max"):
        buffer.duty_bounds(path)
    with pytest.raises(LewtauError, match="0 rows named start_up"):
        kit.spec_bounds("start_up", path)
    path.write_text('[[spec]]\nname = "duty_cycle"\nmin = "low"\n')
    with pytest.raises(LewtauError, match="not a number"):
        kit.spec_bounds("duty_cycle", path)
    path.write_text("[[spec]\n")
    with pytest.raises(LewtauError, match="not valid TOML"):
        kit.spec_bounds("duty_cycle", path)


def test_converter_devices_from_the_netlist():
    found = buffer.converter_devices(buffer.BUFFER_CELL.read_text())
    names = [name for name, _ in found]
    assert {"xma0", "xmb0", "xmt0", "xmpd0", "xmpo0"} <= set(names)
    assert not any(name.startswith(("xmd", "xmcp", "xmcn", "xms", "xmh")) for name in names)
    assert dict(found)["xmpd0"] == "sky130_fd_pr__pfet_01v8_lvt"


def test_converter_without_its_mirror_output_fails():
    text = buffer.BUFFER_CELL.read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("XMPO"))
    with pytest.raises(LewtauError, match="no converter device XMPO"):
        buffer.converter_devices(cut)


def buffer_row(**changes):
    row = {"rises": 8, "falls": 8, "duty_pct": 50.0, "duty_error": None, "worst_margin": 0.2,
           "worst_device": "xmt0"}
    row.update(changes)
    return row


@pytest.mark.parametrize("kind", ["rises", "falls"])
def test_toggle_count_just_past_each_bound(kind):
    bounds = (45.0, 55.0)
    for count in (7, 8, 9):
        assert buffer.failures(buffer_row(**{kind: count}), bounds) == []
    for count in (6, 10, 0):
        found = buffer.failures(buffer_row(**{kind: count}), bounds)
        assert len(found) == 1 and f"OUT {kind} {count} times" in found[0]


def test_duty_just_past_each_bound():
    bounds = (45.0, 55.0)
    assert buffer.failures(buffer_row(duty_pct=45.01), bounds) == []
    assert buffer.failures(buffer_row(duty_pct=54.99), bounds) == []
    assert "44.99% outside 45 to 55%" in buffer.failures(buffer_row(duty_pct=44.99), bounds)[0]
    assert "55.01% outside" in buffer.failures(buffer_row(duty_pct=55.01), bounds)[0]
    assert "no duty cycle: stops" in buffer.failures(buffer_row(duty_pct=None, duty_error="stops"), bounds)[0]


def test_margin_just_past_the_bound():
    bounds = (45.0, 55.0)
    assert buffer.failures(buffer_row(worst_margin=0.151), bounds) == []
    found = buffer.failures(buffer_row(worst_margin=0.149, worst_device="xmpd0"), bounds)
    assert found == ["xmpd0 margin 0.149 V < 0.15 V"]


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_either_order(order):
    values = dict(list({"xma0": 0.31, "xmpd0": 0.22, "xmt0": 0.27}.items())[::order])
    assert buffer.least(values) == ("xmpd0", 0.22)


def test_least_refuses_missing_values():
    with pytest.raises(LewtauError, match="no values"):
        buffer.least({})
    with pytest.raises(LewtauError, match="not finite"):
        buffer.least({"xma0": 0.3, "xmb0": math.nan})


# ------------------------------------------------------------------------------
# Buffer: records and waveforms
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt_records():
    return spice.records((CASES / "buffer_op_tt.txt").read_text())


def test_margins_by_hand(tt_records):
    found = buffer.margins(tt_records, TT_DEVICES)
    assert found["xmpd0"] == pytest.approx(5.258238e-01 - 2.424856e-01, rel=1e-9, abs=0)
    assert found["xma1"] == pytest.approx(4.852666e-01 - 5.725426e-02, rel=1e-9, abs=0)
    assert buffer.least(found)[0] in ("xmpd0", "xmpo0")


def test_stored_ff_point_misses_on_the_mirror():
    records = spice.records((CASES / "buffer_op_ff.txt").read_text())
    device, margin = buffer.least(buffer.margins(records, TT_DEVICES))
    assert device == "xmpd0" and margin < buffer.MARGIN_V


def test_garbled_and_missing_records_fail(tt_records):
    text = (CASES / "buffer_op_tt.txt").read_text()
    with pytest.raises(LewtauError, match="unparsed"):
        spice.records(text.replace("= 5.258238e-01", "= five", 1))
    with pytest.raises(LewtauError, match="no complete block"):
        spice.records(text.replace("lewtau records end", ""))
    cut = {key: value for key, value in tt_records.items() if "xmpo0" not in key}
    with pytest.raises(LewtauError, match="no value for @m.xo.xmpo0"):
        buffer.margins(cut, TT_DEVICES)


def test_swapped_converter_device_fails(tt_records):
    key = "@m.xo.xmt0.msky130_fd_pr__nfet_01v8[vds]"
    with pytest.raises(LewtauError, match="swapped"):
        buffer.margins(dict(tt_records, **{key: -0.02}), TT_DEVICES)


def test_bias_off_its_working_point_fails(tt_records):
    buffer.check_bias(tt_records, VDD)
    with pytest.raises(LewtauError, match="not at its working point"):
        buffer.check_bias(dict(tt_records, **{"v(vbn)": 0.01}), VDD)
    with pytest.raises(LewtauError, match="not at its working point"):
        buffer.check_bias(dict(tt_records, **{"v(bgood)": 0.2}), VDD)
    with pytest.raises(LewtauError, match="spurious"):
        buffer.check_bias(dict(tt_records, **{"v(vref)": -4e5}), VDD)
    with pytest.raises(LewtauError, match="no value for v\\(vref\\)"):
        buffer.check_bias({"v(vbn)": 0.86, "v(bgood)": 1.8}, VDD)


def test_full_swing_edges_by_hand():
    period, edge = 10e-9, 1e-9
    time = np.linspace(0, 100e-9, 20001)
    out = trapezoid(time, 3e-9, period, 4.7e-9, edge)
    rises, falls = buffer.full_swing_edges(time, out, VDD)

    # A rise is dated at 90%, 0.4 edge after its middle, and a fall at 10%
    assert len(rises) == 10 and len(falls) == 10
    assert rises[2] == pytest.approx(3e-9 + 2 * period + 0.4 * edge, abs=1e-12)
    assert falls[2] == pytest.approx(3e-9 + 2 * period + 4.7e-9 + 0.4 * edge, abs=1e-12)
    assert buffer.toggles(time, out, VDD, 20e-9, 100e-9) == (8, 8)


def test_partial_swing_is_no_toggle():
    time = np.linspace(0, 100e-9, 20001)
    out = trapezoid(time, 3e-9, 10e-9, 5e-9, 1e-9, vdd=0.85 * VDD, low=0.2 * VDD)
    assert buffer.toggles(time, out, VDD, 0.0, 100e-9) == (0, 0)

    # Only completed swings count: a dip that turns back above 10% is no fall
    shallow = np.where(out > 0.5 * VDD, VDD, 0.12 * VDD)
    assert buffer.toggles(time, shallow, VDD, 0.0, 100e-9) == (0, 0)


def test_buffer_figures_by_hand(tt_records):
    period = 10e-9
    time = np.linspace(0, 10 * period, 40001)
    out = trapezoid(time, 3e-9, period, 0.47 * period, 0.2e-9)
    row = buffer.figures(tt_records, TT_DEVICES, time, out, VDD, period)
    assert (row["rises"], row["falls"]) == (8, 8)

    # A swapped edge would give 53%
    assert row["duty_pct"] == pytest.approx(47.0, abs=0.01)
    assert row["worst_margin"] == pytest.approx(5.258238e-01 - 2.424856e-01, rel=1e-9, abs=0)
    assert buffer.failures(row, (45.0, 55.0)) == []


def test_buffer_that_stops_fails(tt_records):
    period = 10e-9
    time = np.linspace(0, 10 * period, 40001)
    out = np.where(time < 4 * period, trapezoid(time, 3e-9, period, 0.5 * period, 0.2e-9), 0.0)
    row = buffer.figures(tt_records, TT_DEVICES, time, out, VDD, period)
    found = buffer.failures(row, (45.0, 55.0))
    assert row["duty_pct"] is None and any("no duty cycle" in item for item in found)
    assert any("OUT rises 2 times" in item for item in found)


def test_missing_and_garbled_buffer_waves_fail(tmp_path):
    with pytest.raises(LewtauError, match="does not exist"):
        enable.read_waves(tmp_path / buffer.WAVES, {"out": "v(out)"})
    path = write_transient(tmp_path / buffer.WAVES, [0.0, 1e-9, 2e-9], {"v(out)": [0.0, 1.8, 0.0]})
    with pytest.raises(LewtauError, match="holds no trace v\\(inp\\)"):
        enable.read_waves(path, {"inp": "v(inp)"})
    with pytest.raises(LewtauError, match="garbled"):
        enable.read_waves(truncate(path), {"out": "v(out)"})


def test_buffer_case_names():
    failure = f"{buffer_study.label('ff', 125.0, 1.98)}: xmpd0 margin -0.035 V < 0.15 V"
    assert buffer_study.case_name(failure) == "buffer_ff_p125_198"
    assert buffer_study.case_name(f"{buffer_study.label('ss', -40.0, 1.62)}: x") == "buffer_ss_m40_162"
    assert buffer_study.case_name("declared period at ff: x") is None


def margin_rows(order):
    rows = [{"corner": "tt", "temp": 27.0, "vdd": 1.8, "margins": {"xma0": 0.4, "xmpd0": 0.28}},
            {"corner": "ff", "temp": 125.0, "vdd": 1.98, "margins": {"xma0": 0.55, "xmpd0": -0.04}}]
    return rows[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_margin_table_keeps_each_point(order):
    lines = buffer_study.margin_table(margin_rows(order)).splitlines()
    assert lines[0].split()[-2:] == ["xma0", "xmpd0"]
    ff = next(line for line in lines if line.startswith("ff"))
    assert ff.split()[-1] == "-0.040"


def test_margin_table_refuses_unequal_devices():
    rows = margin_rows(1)
    rows[1]["margins"] = {"xma0": 0.5}
    with pytest.raises(LewtauError, match="same converter devices"):
        buffer_study.margin_table(rows)


# ------------------------------------------------------------------------------
# Enable sequence
# ------------------------------------------------------------------------------

PERIOD = 10e-9
TAIL_A = 35e-6


def enable_waves(first_dip=-12e-3, second_dip=-10e-3, bump=0.0, delay=6e-9):
    """EN high, low for 1 us and high again, with OUT, VBN and a tail current written in the test."""
    points, stop = enable.enable_sequence(VDD, PERIOD)
    time = np.arange(0, stop, 0.02e-9)
    en = np.interp(time, *zip(*points))
    rises = [points[1][0] + enable.EDGE_S / 2, points[5][0] + enable.EDGE_S / 2]
    fall = points[3][0] + enable.EDGE_S / 2

    # OUT starts delay after each EN crossing and stops 2 ns after the fall
    out = np.zeros_like(time)
    for rise, end in ((rises[0], fall + 2e-9), (rises[1], time[-1] + 1)):
        gate = (time >= rise) & (time < end)
        out[gate] = trapezoid(time, rise + delay, PERIOD, 0.5 * PERIOD, 0.2e-9)[gate]
    out += bump * ((time > fall + 500e-9) & (time < fall + 510e-9))

    # VBN dips after each rise and lifts after the fall
    vbn = np.full_like(time, 0.865)
    for centre, height in ((rises[0] + 2e-9, first_dip), (rises[1] + 2e-9, second_dip), (fall + 2e-9, 9e-3)):
        vbn += height * np.clip(1 - np.abs(time - centre) / 3e-9, 0, None)

    # The tail conducts from each rise and settles linearly in 20 ns
    tail = np.zeros_like(time)
    for rise, end in ((rises[0], fall), (rises[1], time[-1] + 1)):
        gate = (time >= rise) & (time < end)
        tail[gate] = TAIL_A * np.minimum(1, 0.85 + 0.15 * (time[gate] - rise) / 20e-9)
    return time, {"en": en, "out": out, "vbn": vbn, "tail": tail}, rises


def test_enable_figures_by_hand():
    time, waves, rises = enable_waves()
    row = enable.enable_figures(time, waves, VDD, PERIOD)
    assert row["vbn"] == pytest.approx(0.865, abs=1e-12)
    # The peak of each dip falls between two samples
    assert row["droop_mv"] == pytest.approx(-12.0, abs=0.05)
    assert row["droop_ns"] == pytest.approx((rises[0] + 2e-9) * 1e9, abs=0.02)
    assert len(row["rises"]) == 2
    for rise, found in zip(rises, row["rises"]):
        assert found["enable_ns"] == pytest.approx(rise * 1e9, abs=1e-6)
        assert found["start_ns"] == pytest.approx(6.0, abs=1e-3)
        assert found["period_ns"] == pytest.approx(10.0, abs=1e-6)
        assert found["settled_ua"] == pytest.approx(35.0, rel=1e-9, abs=0)

        # 10 ns into the 20 ns ramp from 0.85 of the current
        assert found["tail_ua"] == pytest.approx(35.0 * 0.925, rel=1e-6, abs=0)
        assert found["tail_share"] == pytest.approx(-0.075, abs=1e-6)
    assert row["out_low"] == pytest.approx(0.0, abs=1e-12)
    assert enable.enable_failures(row, VDD, 50e-9) == []


@pytest.mark.parametrize("dips, expected", [((-12e-3, -13e-3), -13.0), ((-13e-3, -12e-3), -13.0),
                                            ((-8e-3, -7e-3), 9.0)])
def test_droop_picks_the_largest_deviation_in_either_order(dips, expected):
    time, waves, _ = enable_waves(*dips)
    assert enable.droop(time, waves["vbn"])[0] * 1e3 == pytest.approx(expected, abs=0.05)


def test_droop_by_hand():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    vbn = np.array([0.870, 0.868, 0.853, 0.879, 0.870])
    deviation, when = enable.droop(time, vbn)
    assert deviation == pytest.approx(-0.017, abs=1e-12) and when == 2.0
    deviation, when = enable.droop(time, vbn, reference=0.860)
    assert deviation == pytest.approx(0.019, abs=1e-12) and when == 3.0


def enable_row(**changes):
    rise = {"start_ns": 6.3, "tail_share": -0.065, "tail_ua": 32.6, "settled_ua": 34.9}
    row = {"droop_mv": -11.0, "droop_ns": 9.8, "rises": [dict(rise), dict(rise)], "out_low": 0.0}
    for key, value in changes.items():
        if key in rise:
            row["rises"][1][key] = value
        else:
            row[key] = value
    return row


def test_enable_bounds_just_past_each():
    limit = 50e-9
    assert enable.enable_failures(enable_row(droop_mv=-14.99), VDD, limit) == []
    assert enable.enable_failures(enable_row(droop_mv=14.99), VDD, limit) == []
    assert "droops -15.01 mV" in enable.enable_failures(enable_row(droop_mv=-15.01), VDD, limit)[0]
    assert "droops +15.01 mV" in enable.enable_failures(enable_row(droop_mv=15.01), VDD, limit)[0]
    assert enable.enable_failures(enable_row(start_ns=49.99), VDD, limit) == []
    assert "after EN rise 2 takes 50.01 ns" in enable.enable_failures(enable_row(start_ns=50.01), VDD, limit)[0]
    assert enable.enable_failures(enable_row(tail_share=-0.0999), VDD, limit) == []
    assert enable.enable_failures(enable_row(tail_share=0.0999), VDD, limit) == []
    assert "-10.0% from" in enable.enable_failures(enable_row(tail_share=-0.1001), VDD, limit)[0]
    assert "+10.0% from" in enable.enable_failures(enable_row(tail_share=0.1001), VDD, limit)[0]
    assert enable.enable_failures(enable_row(out_low=0.1 * VDD - 1e-3), VDD, limit) == []
    assert "OUT reaches" in enable.enable_failures(enable_row(out_low=0.1 * VDD + 1e-3), VDD, limit)[0]
    assert "never falls" in enable.enable_failures(enable_row(out_low=None), VDD, limit)[0]


def test_out_not_held_low_is_found():
    time, waves, _ = enable_waves(bump=0.3)
    row = enable.enable_figures(time, waves, VDD, PERIOD)
    assert row["out_low"] == pytest.approx(0.3, abs=1e-9)
    assert any("OUT reaches 0.300 V" in item for item in enable.enable_failures(row, VDD, 50e-9))


def test_enable_that_never_rises_fails():
    time, waves, _ = enable_waves()
    with pytest.raises(LewtauError, match="never rises"):
        enable.enable_figures(time, dict(waves, en=np.zeros_like(time)), VDD, PERIOD)


def test_ring_that_never_starts_fails():
    time, waves, _ = enable_waves()
    with pytest.raises(LewtauError, match="no oscillation"):
        enable.enable_figures(time, dict(waves, out=np.zeros_like(time)), VDD, PERIOD)


def test_tail_device_from_the_netlist():
    text = enable.CELLS["delay_cell"].read_text()
    assert enable.tail_device(text) == "@m.xdut.x1.xmt.msky130_fd_pr__nfet_01v8[id]"
    doubled = text.replace("XMS SRC EN", "XMT2 SRC VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1\nXMS SRC EN")
    with pytest.raises(LewtauError, match="2 devices with the gate on VBN"):
        enable.tail_device(doubled)


def test_enable_sequence_lengths():
    points, stop = enable.enable_sequence(VDD, PERIOD)
    rises = [points[1][0], points[5][0]]
    assert points[5][0] - points[4][0] == pytest.approx(enable.LOW_S, rel=1e-12, abs=0)
    assert stop - (rises[1] + enable.EDGE_S) == pytest.approx(enable.HIGH_PERIODS * PERIOD, rel=1e-12, abs=0)
    points, stop = enable.single_rise(VDD, PERIOD)
    assert points[1] == (enable.ENABLE_AT_S, 0)
    assert stop == pytest.approx(enable.ENABLE_AT_S + enable.EDGE_S + enable.RELTOL_PERIODS * PERIOD, rel=1e-12, abs=0)


def test_missing_and_garbled_enable_waves_fail(tmp_path):
    names = {"en": "v(en)", "out": "v(out)"}
    with pytest.raises(LewtauError, match="does not exist"):
        enable.read_waves(tmp_path / enable.ENABLE_WAVES, names)
    path = write_transient(tmp_path / enable.ENABLE_WAVES, [0.0, 1e-9, 2e-9],
                           {"v(en)": [0.0, 1.8, 1.8], "v(out)": [0.0, 0.0, 1.8]})
    with pytest.raises(LewtauError, match="holds no trace v\\(xdut.vbn\\)"):
        enable.read_waves(path, dict(names, vbn="v(xdut.vbn)"))
    with pytest.raises(LewtauError, match="garbled"):
        enable.read_waves(truncate(path), names)


# ------------------------------------------------------------------------------
# Power-up
# ------------------------------------------------------------------------------

def power_waves(bgood_edges=(1.6e-6,), vdd=1.62):
    """Supply ramp to 1 us, BGOOD at 1.6 us, VBN rising from 1.7 us to 2.0 us, OUT at VDD until 1.9 us and
    the ring from 2.05 us."""
    time = np.arange(0, 2.6e-6, 0.05e-9)
    supply = np.interp(time, [0, 1e-6], [0, vdd])
    bgood = np.zeros_like(time)
    for index, edge in enumerate(bgood_edges):
        level = np.interp(time, [edge, edge + 10e-9], [0, vdd])
        bgood = np.maximum(bgood, level) if index % 2 == 0 else np.minimum(bgood, vdd - level)
    vbn = np.interp(time, [0, 1.7e-6, 2.0e-6], [0.012, 0.012, 0.87])
    out = np.where(time < 1.9e-6, supply, 0.0)
    ring = trapezoid(time, 2.05e-6, 9e-9, 4.5e-9, 0.2e-9, vdd=vdd)
    out = np.where(time >= 2.04e-6, ring, out)
    return time, {"out": out, "vbn": vbn, "bgood": bgood}


def test_power_figures_by_hand():
    time, waves = power_waves()
    row = enable.power_figures(time, waves, 1.62)
    release = 1.6e-6 + 5e-9
    assert row["bgood_rises"] == 1 and row["bgood_us"] == pytest.approx(release * 1e6, abs=1e-6)
    assert row["launch_ns"] == pytest.approx((2.05e-6 - release) * 1e9, abs=1e-3)
    assert row["first_rise_ns"] == pytest.approx((2.05e-6 - release) * 1e9, abs=1e-3)
    assert row["period_ns"] == pytest.approx(9.0, abs=1e-6)
    assert row["vbn"] == pytest.approx(0.87, abs=1e-9)

    # 90% of 0.87 V on the ramp from 12 mV at 1.7 us to 0.87 V at 2.0 us
    crossing = 1.7e-6 + 0.3e-6 * (0.9 * 0.87 - 0.012) / (0.87 - 0.012)
    assert row["vbn_late_ns"] == pytest.approx((crossing - release) * 1e9, abs=1e-3)

    # OUT follows the ramp through VDD / 2 at 0.5 us and stays high until BGOOD
    assert row["out_high_us"] == pytest.approx((release - 0.5e-6) * 1e6, abs=1e-4)
    assert enable.power_failures(row, 50e-9) == ["the ring settles 445.0 ns after BGOOD rises, over 50 ns"]


@pytest.mark.parametrize("edges, count", [((), 0), ((1.2e-6, 1.3e-6, 1.6e-6), 2)])
def test_bgood_must_rise_once(edges, count):
    time, waves = power_waves(edges)
    row = enable.power_figures(time, waves, 1.62)
    assert row["bgood_rises"] == count and "launch_ns" not in row
    assert enable.power_failures(row, 50e-9) == [f"BGOOD rises {count} times through VDD / 2, not once"]


def test_launch_just_past_the_bound():
    row = {"bgood_rises": 1, "launch_ns": 49.99}
    assert enable.power_failures(row, 50e-9) == []
    assert enable.power_failures(dict(row, launch_ns=50.01), 50e-9)


def test_ring_that_never_launches_fails():
    time, waves = power_waves()
    with pytest.raises(LewtauError, match="no oscillation"):
        enable.power_figures(time, dict(waves, out=np.where(time < 1.9e-6, waves["out"], 0.0)), 1.62)


def test_settle_time_by_hand():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.5, 0.95, 0.85, 1.0])
    assert enable.settle_time(time, signal, 0.9, 0.0) == pytest.approx(3 + 1 / 3, abs=1e-12)
    assert enable.settle_time(time, np.ones(5), 0.9, 1.0) == 1.0
    with pytest.raises(LewtauError, match="still under"):
        enable.settle_time(time, signal[::-1] * 0.5, 0.9, 0.0)


# ------------------------------------------------------------------------------
# Reltol check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_reltol_move_just_past_one_period(sign):
    row = enable.reltol_figures(6.3, 6.3 + sign * 8.99, 9.0)
    assert row["move_ns"] == pytest.approx(sign * 8.99, abs=1e-9)
    assert enable.reltol_failures(row) == []
    row = enable.reltol_figures(6.3, 6.3 + sign * 9.01, 9.0)
    assert "not less than one period" in enable.reltol_failures(row)[0]
    assert enable.reltol_failures(enable.reltol_figures(6.3, 15.3, 9.0))


def test_reltol_without_figures_fails():
    assert enable.reltol_failures(enable.reltol_figures(6.3, math.nan, 9.0))
    assert enable.reltol_failures(enable.reltol_figures(6.3, 6.4, 0.0))


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_enable_table_lists_each_rise():
    time, waves, _ = enable_waves()
    row = dict(enable.enable_figures(time, waves, VDD, PERIOD), corner="tt", temp=27.0, vdd=VDD)
    lines = enable_study.enable_table([row]).splitlines()
    assert len(lines) == 3 and lines[1].split()[:5] == ["tt", "27", "1.80", "0.865", "-11.96"]
    assert lines[2].split()[0] == "2" and lines[2].split()[-1] == "-7.5"


def test_power_table_marks_each_run():
    time, waves = power_waves()
    row = dict(enable.power_figures(time, waves, 1.62), temp=-40.0, vdd=1.62, ramp_us=1.0, seed=None)
    broken = dict(enable.power_figures(time, power_waves(())[1], 1.62), temp=125.0, vdd=1.62, ramp_us=1.0,
                  seed=None)
    lines = enable_study.power_table([row, broken], 50e-9).splitlines()
    assert lines[1].split()[6:8] == ["445.0", "445.0"] and lines[1].endswith("failed")
    assert lines[2].split()[4:] == ["0", "-", "failed"]
    reltol = enable_study.reltol_table([dict(enable.reltol_figures(6.324, 6.316, 8.993), corner="tt")])
    assert reltol.splitlines()[1].split() == ["tt", "6.324", "6.316", "-0.008", "8.993"]


# ------------------------------------------------------------------------------
# Case names and listed misses
# ------------------------------------------------------------------------------

def test_enable_case_names():
    assert enable_study.case_name(f"{enable_study.enable_label('ss')}: x") == "enable_ss"
    assert enable_study.case_name(f"{enable_study.power_label(-40.0, 1.62)}: x") == "power_up_launch_m40_162"
    assert enable_study.case_name(f"{enable_study.power_label(125.0, 1.62, 100e-6, 33)}: x") == \
        "power_up_launch_p125_162_100us_seed33"
    assert enable_study.case_name(f"{enable_study.reltol_label('tt')}: x") == "reltol_tt"
    assert enable_study.case_name("declared period at tt: x") is None


def test_listed_launch_miss_does_not_fail_and_a_new_one_does():
    failures = [f"{enable_study.power_label(-40.0, 1.62)}: late", f"{enable_study.power_label(125.0, 1.98)}: late"]
    cases = {"power_up_launch_m40_162", "power_up_launch_p125_198"}
    new, listed = misses.sort_failures(failures, {"power_up_launch_m40_162"}, cases, enable_study.case_name)
    assert listed == failures[:1] and new == failures[1:]


# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

# The buffer alone, driven by sines, against OUT of the whole ring at ss, the
# corner nearest the duty bound. A swapped edge would put them 9 points apart.
def test_buffer_duty_against_the_whole_ring(tmp_path):
    corner = kit.corner("ss")
    period = declared_period(files.read_design(RING_DESIGN), corner, tmp_path / "period")
    design = files.read_design("designs/bias.toml")
    alone = buffer.run(design, "ss", corner.temp, corner.vdd, period, tmp_path / "buffer")
    points, stop = enable.single_rise(corner.vdd, period)
    deck, tail = enable.enable_deck(design, corner, points, stop, period)
    time, waves = enable.run_enable_deck(deck, tail, tmp_path / "ring")
    assert alone["duty_pct"] == pytest.approx(100 * osc.duty(time, waves["out"], corner.vdd), abs=1.5)


# ------------------------------------------------------------------------------
# Launch at power-up, simulated
# ------------------------------------------------------------------------------

# BGOOD waits for VBN, so the hold's sink conducts before it is released and
# the ring settles within the start-up row of BGOOD rising.
def test_power_up_launches_at_bgood(tmp_path):
    period = declared_period(files.read_design(RING_DESIGN), kit.corner("tt"), tmp_path / "period")
    row = enable.power_run(files.read_design("designs/bias.toml"), -40.0, 1.98, period, tmp_path / "run")
    assert enable.power_failures(row, enable.start_limit()) == []
    assert 0 < row["first_rise_ns"] < enable.start_limit() * 1e9


# ------------------------------------------------------------------------------
# Listed misses, simulated
# ------------------------------------------------------------------------------

# The lvt mirror diode sits at VDS = VGS, so its margin is about |VT|, near
# 0.04 V at ff and 125 C; the mirror output copies it at the balanced point.
# Any other failure raises LewtauError, which the xfail does not accept.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed misses lewtau:miss:buffer_ff_p125_162 and _198: the pfet_01v8_lvt mirror keeps "
                          "about -0.04 V over saturation at ff, 125 C")
@pytest.mark.parametrize("vdd", [1.62, 1.98])
def test_buffer_mirror_margin_at_ff_misses(tmp_path, vdd):
    period = declared_period(files.read_design(RING_DESIGN), kit.corner("ff"), tmp_path / "period")
    row = buffer.run(files.read_design("designs/bias.toml"), "ff", 125.0, vdd, period, tmp_path / "run")
    found = buffer.failures(row, buffer.duty_bounds())
    others = [item for item in found if not item.startswith(("xmpd", "xmpo"))]
    if others:
        raise LewtauError(f"the ff point fails beyond its listed miss: {'; '.join(others)}")
    assert found == []

