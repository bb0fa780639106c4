# ==============================================================================
# test_capacitance.py    reader capacitances against Y parameters
# ==============================================================================

import pytest

from lewtau import LewtauError
from lewtau import kit
from lewtau.study import capacitance


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return capacitance.measure("tt", tmp_path_factory.mktemp("capacitance"))


# ------------------------------------------------------------------------------
# Comparison rule
# ------------------------------------------------------------------------------

def test_compare_rule():
    y = {"cgs": 2.0e-15, "cgd": 0.5e-15, "cdg": 1.4e-15, "cdb": 1.3e-15}
    assert capacitance.compare(dict(y), y) == []
    assert capacitance.compare({**y, "cgd": 0.54e-15}, y) == []
    failures = capacitance.compare({**y, "cgd": 0.56e-15}, y)
    assert len(failures) == 1 and failures[0].startswith("cgd:")
    assert capacitance.compare({key: y[key] for key in ("cgs", "cgd", "cdg")}, y) == ["cdb: no value"]


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def test_full_reader_passes_at_both_bias_points(measured):
    assert [bias for bias, _, _ in measured] == list(capacitance.BIAS)
    for bias, device, y_values in measured:
        assert capacitance.compare(capacitance.totals(device), y_values) == [], bias


def test_intrinsic_values_alone_fail(measured):
    for bias, device, y_values in measured:
        failures = capacitance.compare(capacitance.intrinsic(device), y_values)
        assert {entry.split(":")[0] for entry in failures} >= {"cgd", "cdb"}, bias


def test_cdg_differs_from_cgd(measured):
    for bias, device, y_values in measured:
        assert y_values["cdg"] > 2 * y_values["cgd"], bias


def test_main_prints_table(tmp_path, capsys):
    assert capacitance.main(["--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 + len(capacitance.BIAS) * len(capacitance.SHOWN)
    assert not any(line.endswith("FAIL") for line in lines)


def test_unfilled_bench_field(tmp_path, monkeypatch):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n${models}\n${unknown}\n.end\n")
    monkeypatch.setattr(capacitance, "BENCH", bench)
    with pytest.raises(LewtauError, match="cannot be filled"):
        capacitance.y_parameters(kit.corner("tt"), 0.7, 0.6, tmp_path / "run")
