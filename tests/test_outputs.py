# ==============================================================================
# test_outputs.py    output paths, design keys, headers and stale layouts
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from lewtau import LewtauError, cli, files
from lewtau.netlist import bias as bias_netlist
from lewtau.netlist import delay_cell as delay_netlist
from lewtau.netlist import ring_core as ring_netlist
from lewtau.schematic import bias as bias_schematic

ROOT = Path(__file__).resolve().parents[1]
DELAY = ROOT / "designs" / "delay_cell.toml"
BIAS = ROOT / "designs" / "bias.toml"

# Each command that writes a file, with its arguments around the output path
WRITERS = {
    "delay cell netlist": lambda out: ["netlist", "delay-cell", str(DELAY), out],
    "ring core netlist":  lambda out: ["netlist", "ring-core", str(DELAY), "4", out],
    "bias netlist":       lambda out: ["netlist", "bias", str(BIAS), out],
    "delay cell layout":  lambda out: ["layout", "delay-cell", str(DELAY), out, "--gds", out + ".gds"],
    "bias layout":        lambda out: ["layout", "bias", str(BIAS), out, "--gds", out + ".gds",
                                       "--schematic", str(ROOT / "cells" / "bias.spice")],
}


def tree(folder):
    return sorted(path.relative_to(folder).as_posix() for path in folder.rglob("*"))


# ------------------------------------------------------------------------------
# Checked writes
# ------------------------------------------------------------------------------

def test_write_text_writes_the_whole_file(tmp_path):
    path = files.write_text(tmp_path / "new" / "file.txt", "text\n")
    assert path.read_text() == "text\n"
    assert tree(tmp_path) == ["new", "new/file.txt"]


def test_write_text_under_a_file_fails(tmp_path):
    (tmp_path / "plain").write_text("x")
    with pytest.raises(LewtauError, match="plain is a file"):
        files.write_text(tmp_path / "plain" / "deeper" / "file.txt", "text\n")
    assert tree(tmp_path) == ["plain"]


def test_write_text_onto_a_folder_fails(tmp_path):
    (tmp_path / "taken").mkdir()
    with pytest.raises(LewtauError, match="it is a folder"):
        files.write_text(tmp_path / "taken", "text\n")
    assert tree(tmp_path) == ["taken"]


def test_folder_under_a_file_fails(tmp_path):
    (tmp_path / "plain").write_text("x")
    with pytest.raises(LewtauError, match="is a file"):
        files.folder(tmp_path / "plain" / "runs")


@pytest.mark.parametrize("writer", list(WRITERS))
@pytest.mark.parametrize("kind", ["parent is a file", "path is a folder"])
def test_bad_output_gives_one_line_and_no_file(tmp_path, capsys, writer, kind):
    work = tmp_path / "work"
    work.mkdir()
    if kind == "parent is a file":
        (work / "plain").write_text("x")
        output = work / "plain" / "out.txt"
    else:
        output = work / "taken"
        output.mkdir()
    before = tree(work)
    assert cli.main(WRITERS[writer](str(output))) == 1
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("lewtau: error: cannot write")
    assert "Traceback" not in captured.err
    assert tree(work) == before


@pytest.mark.parametrize("command", [["size", "delay-cell", str(ROOT / "designs" / "delay_cell.start.toml")],
                                     ["size", "bias", "--output"]])
def test_sizing_refuses_a_bad_output_before_it_runs(tmp_path, capsys, command):
    (tmp_path / "plain").write_text("x")
    runs = tmp_path / "runs"
    assert cli.main([*command, str(tmp_path / "plain" / "design.toml"), "--folder", str(runs)]) == 1
    assert capsys.readouterr().err.startswith("lewtau: error: cannot write")
    assert not runs.exists()


# ------------------------------------------------------------------------------
# Design keys and headers
# ------------------------------------------------------------------------------

def test_missing_bias_key_is_named():
    design = files.read_design(BIAS)
    del design["core_amp"]["pair_w"]
    with pytest.raises(LewtauError, match=r"bias design has no pair_w in \[core_amp\]"):
        bias_schematic.render(design)


def test_missing_resistor_key_is_named():
    design = files.read_design(BIAS)
    del design["resistors"]["r1"]["segments"]
    with pytest.raises(LewtauError, match=r"bias design has no segments in \[resistors.r1\]"):
        bias_schematic.render(design)


@pytest.mark.parametrize("writer, source", [
    (lambda design, out: delay_netlist.write(design, out), DELAY),
    (lambda design, out: ring_netlist.write(design, 3, out), DELAY),
    (lambda design, out: bias_netlist.write(design, out), BIAS),
])
def test_header_names_the_design_that_was_read(tmp_path, writer, source):
    design = tmp_path / "elsewhere" / source.name
    design.parent.mkdir()
    shutil.copyfile(source, design)
    text = writer(design, tmp_path / "out.spice").read_text()
    assert text.splitlines()[3].endswith(f" from {design.resolve().as_posix()}; do not edit.")


def test_header_of_a_design_in_the_repository_is_relative(tmp_path):
    text = delay_netlist.write(DELAY, tmp_path / "out.spice").read_text()
    assert text.splitlines()[3] == "* Generated by lewtau.netlist from designs/delay_cell.toml; do not edit."


# ------------------------------------------------------------------------------
# Stale layout
# ------------------------------------------------------------------------------

def project_copy(folder):
    """The project's sources in folder, with a stale delay cell GDS."""
    copy = folder / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__",
                                                                ".pytest_cache", "*.egg-info"))
    gds = copy / "build" / "gds" / "delay_cell.gds"
    gds.parent.mkdir(parents=True)
    gds.write_bytes(b"stale layout")
    os.utime(gds, (1, 1))
    return copy, gds


def make(copy, environment):
    return subprocess.run(["make", "-o", ".venv/.installed", f"PYTHON={ROOT / '.venv' / 'bin' / 'python'}",
                           "build/gds/delay_cell.gds"], cwd=copy, env=environment, capture_output=True, text=True)


def test_make_without_pdk_root_fails(tmp_path):
    copy, gds = project_copy(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = make(copy, environment)
    assert result.returncode != 0
    assert "make: PDK_ROOT is not set" in result.stdout + result.stderr


def test_make_with_a_kit_that_lacks_models_fails(tmp_path):
    copy, gds = project_copy(tmp_path)
    result = make(copy, dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert result.returncode != 0
    assert "sky130.lib.spice does not exist" in result.stdout + result.stderr


def test_failed_magic_run_leaves_no_stale_layout(tmp_path):
    copy, gds = project_copy(tmp_path)
    kit = tmp_path / "broken" / "sky130A" / "libs.tech"
    (kit / "combined").mkdir(parents=True)
    (kit / "combined" / "sky130.lib.spice").write_text("* empty\n")
    (kit / "magic").mkdir()
    (kit / "magic" / "sky130A.magicrc").write_text("# no technology\n")
    result = make(copy, dict(os.environ, PDK_ROOT=str(tmp_path / "broken")))
    assert result.returncode != 0
    assert "make: magic" in result.stdout + result.stderr
    assert not gds.exists()
