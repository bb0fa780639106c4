# ==============================================================================
# test_budget.py    ring4 supply current by block
# ==============================================================================

from pathlib import Path

import pytest

from lewtau import LewtauError
from lewtau.study import budget

RING = Path("cells/ring4.spice").read_text()


def test_split_ring_moves_only_the_bias_and_the_buffer():
    text = budget.split_ring(RING)
    assert text.startswith(".subckt ring4_budget VDD VSS EN OUT VDDB VDDO\n")
    cards = [line.split() for line in text.splitlines() if line.startswith("X")]
    supplies = {card[-1]: card[1] for card in cards}
    assert supplies["bias"] == "VDDB" and supplies["out_buffer"] == "VDDO"
    assert all(card[1] == "VDD" for card in cards if card[-1] in ("delay_cell", "out_buffer_dummy"))
    assert len(cards) == len([line for line in RING.splitlines() if line.startswith("X")])


def test_split_ring_refuses_a_ring_without_its_blocks():
    with pytest.raises(LewtauError, match="one bias and one out_buffer"):
        budget.split_ring(RING.replace(" out_buffer\n", " out_buffer_probe\n"))
    with pytest.raises(LewtauError, match="no .subckt ring4"):
        budget.split_ring(RING.replace(".subckt ring4 ", ".subckt ring5 "))


def measured(**changes):
    values = {"tails": 136.8, "bias": 46.9, "buffer": 28.6}
    values.update(changes)
    values["total"] = sum(values[block] for block in ("tails", "bias", "buffer"))
    return values


def test_over_budget_just_past_each_side():
    assert budget.over_budget(measured(), 0) == []
    assert budget.over_budget(measured(bias=47.01), 0) == ["bias"]
    assert budget.over_budget(measured(buffer=30.01, tails=139.99), 0) == ["buffer"]
    assert budget.over_budget(measured(tails=165.01, bias=50.0, buffer=39.0), 1) == ["tails"]
    assert budget.over_budget(measured(tails=164.0, bias=56.9, buffer=41.2), 1) == ["buffer", "total"]


def test_over_budget_needs_every_block():
    values = measured()
    del values["buffer"]
    with pytest.raises(LewtauError, match="buffer"):
        budget.over_budget(values, 0)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(LewtauError, match="does not exist"):
        budget.figures(tmp_path / "budget_waves.raw", 1.8)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: budget\nNo. Variables: 4\n")
    with pytest.raises(LewtauError):
        budget.figures(garbled, 1.8)


@pytest.mark.parametrize("hold, fails", [(0.69 * 35.0, True), (0.71 * 35.0, False), (1.29 * 35.0, False),
                                         (1.31 * 35.0, True)])
def test_hold_against_one_tail_either_side(hold, fails):
    values = measured(tails=140.0)
    values["hold"] = hold
    assert bool(budget.hold_failures(values)) == fails


def test_hold_needs_its_figure():
    with pytest.raises(LewtauError, match="hold"):
        budget.hold_failures(measured())
