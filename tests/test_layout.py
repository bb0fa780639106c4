# ==============================================================================
# test_layout.py    delay cell layout script and its GDS
# ==============================================================================

import os
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from lewtau import LewtauError, files
from lewtau.layout import delay_cell as leaf

DESIGN = "designs/delay_cell.toml"
PORTS = ["VDD", "VSS", "EN", "VBN", "INP", "INN", "OUTP", "OUTN"]

# sky130 GDS layers of the pins
PIN_LAYERS = {(68, 20), (68, 5), (69, 20), (69, 5), (68, 16), (69, 16)}


def write_design(tmp_path, **changes):
    design = files.read_design(DESIGN)
    for key, value in changes.items():
        section, name = key.split("__")
        design[section][name] = value
    lines = []
    for section, values in design.items():
        if not isinstance(values, dict) or section in ("prediction", "headroom", "load_drift"):
            continue
        lines.append(f"[{section}]")
        lines += [f"{name} = {value!r}".replace("'", '"') for name, value in values.items()]
    path = tmp_path / "design.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_script_uses_kit_generators(tmp_path):
    script = tmp_path / "delay_cell.tcl"
    leaf.write_delay_cell(DESIGN, script, tmp_path / "delay_cell.gds")
    text = script.read_text()
    assert "sky130::${kind}_draw" in text and "sky130::subconn_guard_draw" in text
    design = files.read_design(DESIGN)
    for kind, size in (("sky130_fd_pr__nfet_01v8", f"w {design['pair']['finger_w']} l {design['pair']['l']}"),
                       ("sky130_fd_pr__res_xhigh_po_0p69", f"l {design['load']['xhigh_l']}"),
                       ("sky130_fd_pr__res_high_po_0p69", f"l {design['load']['high_l']}"),
                       ("sky130_fd_pr__cap_mim_m3_1", f"w {design['cap']['w']} l {design['cap']['l']}")):
        assert any(line.startswith("device ") and f" {kind} " in line and size in line
                   for line in text.splitlines()), kind
    for port in PORTS:
        assert f"pin {port} " in text


@pytest.mark.parametrize("changes, message", [
    ({"pair__finger_w": 4.5}, "finger_w"),
    ({"load__xhigh_w": 0.5}, "kit widths"),
    ({"pair__l": 0.2}, "staggered"),
])
def test_sizes_past_the_frame_fail(tmp_path, changes, message):
    script = tmp_path / "delay_cell.tcl"
    with pytest.raises(LewtauError, match=message):
        leaf.write_delay_cell(write_design(tmp_path, **changes), script, tmp_path / "delay_cell.gds")
    assert not script.exists()


def test_missing_design_fails(tmp_path):
    with pytest.raises(LewtauError, match="does not exist"):
        leaf.write_delay_cell(tmp_path / "absent.toml", tmp_path / "x.tcl", tmp_path / "x.gds")


def test_gds_frame_and_pins(tmp_path):
    script = tmp_path / "delay_cell.tcl"
    gds = tmp_path / "delay_cell.gds"
    leaf.write_delay_cell(DESIGN, script, gds)
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd=tmp_path,
                   stdin=subprocess.DEVNULL, capture_output=True, check=True)
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "delay_cell"
    assert top.dbbox().height() == pytest.approx(leaf.CELL_HEIGHT, rel=1e-6, abs=0)

    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in PIN_LAYERS:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text_string, set()).add(info.layer)
    assert set(PORTS) <= set(labels)
    assert labels["OUTP"] == {69} and labels["VDD"] == {68}
