# ==============================================================================
# test_spec_tables.py    schematic specification tables of the ring document
# ==============================================================================

import csv
import importlib.util
import statistics
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("spec_tables", Path("doc/figures/spec_tables.py"))
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)


def write(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(rows)
    return path


def test_mismatch_sigma_by_hand(tmp_path):
    swings = [390.0, 400.0, 410.0, 420.0]
    currents = [80.0, 82.0, 84.0, 90.0]
    rows = [("bias_swing_mismatch", f"tt sample {n + 1}", value, "mV", "schematic") for n, value in enumerate(swings)]
    rows += [("standby_current_mismatch", f"tt sample {n + 1}", value, "uA", "schematic")
             for n, value in enumerate(currents)]
    rows.append(("mc_sigma", "tt, sigma/mean of 30 samples", 0.0125, "", "schematic"))
    text = tables.mismatch_table(tables.read_values(write(tmp_path / "values.csv", rows)))
    assert f"{statistics.stdev(swings):.2f}" == "12.91" and "     - 12.91" in text
    assert "     - 4.32" in text and "     - 1.25%" in text
    assert "     - 390.0" in text and "     - 420.0" in text


def test_missing_value_fails(tmp_path):
    values = tables.read_values(write(tmp_path / "values.csv", [("start_up", "tt temp=-40 vdd=1.62", 6.0, "ns",
                                                                 "schematic")]))
    with pytest.raises(SystemExit, match="no value of"):
        tables.condition_table(values)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(SystemExit, match="unparsed value"):
        tables.read_values(write(tmp_path / "values.csv", [("start_up", "tt", "six", "ns", "schematic")]))
    (tmp_path / "other.csv").write_text("name,value\nx,1\n")
    with pytest.raises(SystemExit, match="not a signoff values.csv"):
        tables.read_values(tmp_path / "other.csv")
    with pytest.raises(SystemExit, match="does not exist"):
        tables.read_values(tmp_path / "absent.csv")


def test_values_of_the_other_netlist_fail(tmp_path):
    path = write(tmp_path / "values.csv", [("start_up", "tt temp=-40 vdd=1.62", 6.1, "ns", "layout")])
    with pytest.raises(SystemExit, match="of the layout netlist, not the schematic"):
        tables.read_values(path)
    assert tables.read_values(path, "layout") == {"start_up": {"tt temp=-40 vdd=1.62": 6.1}}
