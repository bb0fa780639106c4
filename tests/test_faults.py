# ==============================================================================
# test_faults.py    planted fault patches apply to the clean tree
# ==============================================================================

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "ring.toml"
CASES = Path(__file__).resolve().parent / "cases"

# Files that each layout and bias fault may touch
LAYOUT_ONLY = {"lewtau/layout/delay_cell.py"}
PNP_FILES = {"lewtau/templates/bias.spice.j2", "lewtau/layout/bias.py", "lewtau/layout/groups.py"}
TOUCHED = {
    "resistor_half_length.patch": LAYOUT_ONLY,
    "mim_plate_open.patch":       LAYOUT_ONLY,
    "pair_poly_spacing.patch":    LAYOUT_ONLY,
    "guard_ring_deleted.patch":   LAYOUT_ONLY,
    "pnp_ratio_one.patch":        PNP_FILES,
}


def faults():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle).get("fault", [])


def patched_files(path):
    """Files that a patch changes, from its +++ lines."""
    names = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+++ "):
            name = line[4:].split("\t")[0].strip()
            if not name.startswith("b/"):
                raise ValueError(f"{path}: '{line}' is not a -p1 path")
            names.append(name[2:])
    if not names:
        raise ValueError(f"{path}: no file is patched")
    return names


def applies(path, root=ROOT):
    """True when the patch applies to root with patch -p1, dry run."""
    if not Path(path).is_file():
        raise FileNotFoundError(path)
    result = subprocess.run(["patch", "--dry-run", "--batch", "--force", "-p1", "-i", str(Path(path).resolve())],
                            cwd=root, capture_output=True, text=True)
    return result.returncode == 0


# ------------------------------------------------------------------------------
# Entries
# ------------------------------------------------------------------------------

PATCHED = [fault for fault in faults() if "patch" in fault]


@pytest.mark.parametrize("fault", PATCHED, ids=[fault["name"] for fault in PATCHED])
def test_patch_applies_to_clean_tree(fault):
    path = ROOT / fault["patch"]
    assert "deliberate test bug" in path.read_text().splitlines()[0].lower()
    assert applies(path)


def test_every_entry_names_one_thing_to_fail():
    for fault in faults():
        assert ("fails" in fault) != ("command" in fault), fault["name"]


# Patches whose entries stand out of the configuration, on a tool: row of
# signoff/pending, because their spec entries would run past CI's time
OUT_OF_CONFIG = {"pnp_ratio_one.patch"}


@pytest.mark.parametrize("name", sorted(TOUCHED))
def test_fault_touches_only_its_generator(name):
    path = ROOT / "tests" / "faults" / name
    assert set(patched_files(path)) == TOUCHED[name]
    entered = any(fault.get("patch") == f"tests/faults/{name}" for fault in faults())
    assert entered == (name not in OUT_OF_CONFIG)


@pytest.mark.parametrize("name", sorted(OUT_OF_CONFIG))
def test_patch_out_of_the_configuration_still_applies(name):
    path = ROOT / "tests" / "faults" / name
    assert "deliberate test bug" in path.read_text().splitlines()[0].lower()
    assert applies(path)
    pending = (ROOT / "signoff" / "pending").read_text()
    assert "tool: signoff's faults check reruns the whole spec group" in pending


# ------------------------------------------------------------------------------
# Helpers on bad input
# ------------------------------------------------------------------------------

def test_garbled_patch_does_not_apply():
    assert not applies(CASES / "fault_garbled.patch")


def test_missing_patch_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        applies(tmp_path / "none.patch")


def test_patch_without_files_fails(tmp_path):
    path = tmp_path / "empty.patch"
    path.write_text("Deliberate test bug: nothing.\n")
    with pytest.raises(ValueError):
        patched_files(path)
