# ==============================================================================
# test_predictor_table.py    ring table of make predict
# ==============================================================================

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from lewtau import LewtauError, files, kit, ring
from lewtau.measure import waveform
from lewtau.schematic.ring_core import RING_STAGES, ring_stages
from lewtau.study import delay_cell as study
from lewtau.study import predict
from waves import truncate, write_transient

CASES = Path(__file__).parent / "cases"
I_T = 35e-6
STOP = 200e-9
DONE = f"some lines\n{predict.RING_DONE}\n"


def write_run(path, time, outputs, current):
    """Raw file of a ring run: P and N of every stage, then i(VDDR), as ngspice names them."""
    traces = {}
    for index, output in enumerate(outputs, start=1):
        traces[f"v(p{index})"] = 1.6 + output / 2
        traces[f"v(n{index})"] = 1.6 - output / 2
    traces["i(vddr)"] = -current * np.ones_like(time)
    return write_transient(path, time, traces)


def ring_wave(stages, frequency=100e6, amplitude=0.3, time=None, shifts=None):
    time = np.linspace(0, STOP, 40001) if time is None else time
    shifts = shifts or [0.0] * stages
    return time, [amplitude * np.sin(2 * np.pi * frequency * (1 + shift) * time - index * np.pi / stages)
                  for index, shift in enumerate(shifts)]


def prediction(verdict, declared=None, stages=3):
    return ring.Prediction(stages=stages, gain=3.0, margin=1.5, tau=1.6e-9, verdict=verdict,
                           small_signal=declared, factor=None if declared is None else 1.0, declared=declared)


# ------------------------------------------------------------------------------
# Parser of the ring run
# ------------------------------------------------------------------------------

def test_oscillating_run(tmp_path):
    time, outputs = ring_wave(3)
    run = predict.read_ring(DONE, write_run(tmp_path / "waves.raw", time, outputs, 3 * I_T), 3, STOP, I_T)
    assert run.oscillates
    assert run.frequency == pytest.approx(100e6, rel=1e-6, abs=0)
    assert run.current == pytest.approx(3 * I_T, rel=1e-9, abs=0)


def test_run_at_rest(tmp_path):
    time, outputs = ring_wave(2)
    outputs = [output * np.exp(-time / 5e-9) for output in outputs]
    run = predict.read_ring(DONE, write_run(tmp_path / "waves.raw", time, outputs, 2 * I_T), 2, STOP, I_T)
    assert not run.oscillates and run.frequency is None


@pytest.mark.parametrize("log", ["", "Circuit: ring\ntran 1p 100n\n", "\x00\x17garbled ngspice output\n",
                                 predict.RING_DONE.upper()])
def test_garbled_log_fails(tmp_path, log):
    time, outputs = ring_wave(3)
    data = write_run(tmp_path / "waves.raw", time, outputs, 3 * I_T)
    with pytest.raises(LewtauError, match="did not finish"):
        predict.read_ring(log, data, 3, STOP, I_T)


@pytest.mark.parametrize("text", [None, "0.0 1.6 0.0 1.6\n1e-9 1.6 %%% x\n"])
def test_garbled_waveform_fails(tmp_path, text):
    time, outputs = ring_wave(3)
    data = truncate(write_run(tmp_path / "waves.raw", time, outputs, 3 * I_T))
    if text is not None:
        data.write_text(text)
    with pytest.raises(LewtauError, match="garbled"):
        predict.read_ring(DONE, data, 3, STOP, I_T)


def test_waveform_without_a_stage_fails(tmp_path):
    time, outputs = ring_wave(2)
    with pytest.raises(LewtauError, match="no trace v\\(P3\\), v\\(N3\\)"):
        predict.read_ring(DONE, write_run(tmp_path / "waves.raw", time, outputs, 3 * I_T), 3, STOP, I_T)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(LewtauError, match="does not exist"):
        predict.read_ring(DONE, tmp_path / "waves.raw", 3, STOP, I_T)


def test_short_waveform_is_incomplete(tmp_path):
    time, outputs = ring_wave(3, time=np.linspace(0, 0.8 * STOP, 32001))
    with pytest.raises(LewtauError, match="incomplete"):
        predict.read_ring(DONE, write_run(tmp_path / "waves.raw", time, outputs, 3 * I_T), 3, STOP, I_T)


@pytest.mark.parametrize("dead", [0, 2])
def test_stage_that_never_moved_fails(tmp_path, dead):
    time, outputs = ring_wave(3)
    outputs[dead] = np.zeros_like(time)
    with pytest.raises(LewtauError, match=f"stage {dead + 1} moved only"):
        predict.read_ring(DONE, write_run(tmp_path / "waves.raw", time, outputs, 3 * I_T), 3, STOP, I_T)


@pytest.mark.parametrize("current", [0.0, 0.79 * 3 * I_T, 1.21 * 3 * I_T])
def test_current_far_from_the_tails_fails(tmp_path, current):
    time, outputs = ring_wave(3)
    with pytest.raises(LewtauError, match="draws"):
        predict.read_ring(DONE, write_run(tmp_path / "waves.raw", time, outputs, current), 3, STOP, I_T)


@pytest.mark.parametrize("latched", [0, 1])
def test_latched_stage_neither_oscillates_nor_rests(tmp_path, latched):
    time, outputs = ring_wave(2)
    outputs = [output * np.exp(-time / 5e-9) for output in outputs]
    outputs[latched] = outputs[latched] + 0.05
    with pytest.raises(LewtauError, match="neither oscillates nor rests"):
        predict.read_ring(DONE, write_run(tmp_path / "waves.raw", time, outputs, 2 * I_T), 2, STOP, I_T)


def test_drifting_frequency_has_not_settled(tmp_path):
    time = np.linspace(0, STOP, 80001)
    phase = 2 * np.pi * 100e6 * time * (1 + 0.2 * time / STOP)
    outputs = [0.3 * np.sin(phase - index * np.pi / 3) for index in range(3)]
    with pytest.raises(LewtauError, match="not settled"):
        predict.read_ring(DONE, write_run(tmp_path / "waves.raw", time, outputs, 3 * I_T), 3, STOP, I_T)


@pytest.mark.parametrize("shifts", [[0, 0.01, 0], [0, 0, 0.01]])
def test_stages_at_different_frequencies_fail(tmp_path, shifts):
    time, outputs = ring_wave(3, shifts=shifts)
    with pytest.raises(LewtauError, match="differ in frequency by up to 1.0"):
        predict.read_ring(DONE, write_run(tmp_path / "waves.raw", time, outputs, 3 * I_T), 3, STOP, I_T)


# ------------------------------------------------------------------------------
# Rows and outcomes
# ------------------------------------------------------------------------------

def test_completed_run_at_rest_agrees_and_failed_run_is_an_error():
    # M10: a failed run never counts as a ring that does not oscillate
    rest = predict.RingRun(2, None, 2 * I_T)
    agrees = predict.RingRow(prediction(ring.DOES_NOT, stages=2), rest)
    failed = predict.RingRow(prediction(ring.DOES_NOT, stages=2), failure="ngspice failed")
    assert agrees.outcome == "agrees"
    assert failed.outcome == "error"
    assert predict.ring_failures([agrees, failed]) == ["ring2 error"]
    assert predict.ring_failures([failed, agrees]) == ["ring2 error"]
    assert "failed" in predict.ring_table([failed]).splitlines()[1]


def test_verdicts_that_disagree_fail():
    rest = predict.RingRun(3, None, 3 * I_T)
    running = predict.RingRun(3, 100e6, 3 * I_T)
    assert predict.RingRow(prediction(ring.OSCILLATES, 100e6), rest).outcome == "disagrees"
    assert predict.RingRow(prediction(ring.DOES_NOT), running).outcome == "disagrees"


@pytest.mark.parametrize("sign", [1, -1])
def test_target_on_both_sides(sign):
    running = predict.RingRun(3, 100e6, 3 * I_T)
    inside = predict.RingRow(prediction(ring.OSCILLATES, 100e6 * (1 + sign * 0.1999)), running)
    outside = predict.RingRow(prediction(ring.OSCILLATES, 100e6 * (1 + sign * 0.2001)), running)
    assert inside.outcome == "pass"
    assert outside.outcome == "miss"
    assert predict.ring_failures([inside, outside]) == ["ring3 miss"]


def test_worst_row_in_both_orders():
    running = predict.RingRun(3, 100e6, 3 * I_T)
    small = predict.RingRow(prediction(ring.OSCILLATES, 95e6, stages=3), running)
    large = predict.RingRow(prediction(ring.OSCILLATES, 111e6, stages=4), running)
    rest = predict.RingRow(prediction(ring.DOES_NOT, stages=2), predict.RingRun(2, None, 2 * I_T))
    assert predict.worst_ring([small, large, rest]) is large
    assert predict.worst_ring([rest, large, small]) is large
    assert predict.worst_ring([rest]) is None


def test_error_sign_in_the_table():
    row = predict.RingRow(prediction(ring.OSCILLATES, 90e6), predict.RingRun(3, 100e6, 3 * I_T))
    assert "-10.0%" in predict.ring_table([row]).splitlines()[1]


def test_run_length_counts_periods():
    step, stop = predict.run_length(prediction(ring.OSCILLATES, 100e6))
    assert stop == pytest.approx(predict.RUN_PERIODS * 10e-9, rel=1e-6, abs=0)
    assert step == pytest.approx(10e-9 / predict.STEPS_PER_PERIOD, rel=1e-6, abs=0)
    _, stop = predict.run_length(prediction(ring.DOES_NOT, stages=2))
    assert stop == pytest.approx(predict.RUN_PERIODS * 2 * math.pi * 1.6e-9, rel=1e-6, abs=0)


def test_deck_fields():
    deck = predict.ring_deck(3, 25e-12, 1e-7)
    assert "XRING VDDR 0 EN VBN P1 N1 P2 N2 P3 N3 ring_core_3" in deck
    assert f"write {predict.RING_WAVES} v(P1) v(N1) v(P2) v(N2) v(P3) v(N3) i(VDDR)" in deck
    assert '.include "ring_core_3.spice"' in deck and "tran 2.5e-11 1e-07" in deck
    assert "$" not in deck


def test_jobs_are_limited():
    with pytest.raises(LewtauError, match="ring jobs"):
        predict.ring_proof(jobs=4)


# ------------------------------------------------------------------------------
# Live table at tt
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def live(tmp_path_factory):
    return predict.ring_proof("tt", tmp_path_factory.mktemp("rings"))


def test_live_table_meets_the_target(live):
    assert [row.prediction.stages for row in live.rows] == list(ring.STAGES)
    assert predict.ring_failures(live.rows) == []
    assert live.rows[0].outcome == "agrees"
    assert abs(predict.worst_ring(live.rows).error) <= predict.RING_TARGET


def test_live_ring4_against_the_four_stage_study(live):
    # Delay cell, section 7: the four-stage study deck ran the schematic at
    # 127.2 MHz at tt with a 10 ps step.
    assert live.rows[2].simulated == pytest.approx(127.2e6, rel=3e-3, abs=0)


def test_live_table_is_the_saved_run(live):
    saved = tomllib.loads((CASES / "ring_table_tt.toml").read_text())
    assert live.tail_current == pytest.approx(saved["tail_ua"] * 1e-6, rel=1e-3, abs=0)
    for row in live.rows:
        figures = saved[f"ring{row.prediction.stages}"]
        assert row.prediction.verdict == figures["verdict"]
        if "declared_mhz" in figures:
            assert row.prediction.declared == pytest.approx(figures["declared_mhz"] * 1e6, rel=2e-3, abs=0)
            assert row.simulated == pytest.approx(figures["simulated_mhz"] * 1e6, rel=2e-3, abs=0)
        else:
            assert row.outcome == "agrees"


def broken_cell(folder, edit):
    cell = folder / "delay_cell.spice"
    cell.write_text(edit((predict.CELLS / "delay_cell.spice").read_text()))
    return cell


def live_job(live, folder, cell, stages=2):
    design = files.read_design(predict.RING_DESIGN)
    header = study.ring_header(kit.corner("tt"), design, live.tail_current)
    row = next(row for row in live.rows if row.prediction.stages == stages)
    step, stop = predict.run_length(row.prediction)
    return predict._ring_job(stages, header, live.tail_current, step, stop, folder / "ring", cell)


def test_ring2_on_a_cell_without_tail_current_is_an_error(live, tmp_path):
    # M10: with the tail switch held open ring2 stays still, which must not
    # pass as a ring that does not oscillate. The kick reaches no second stage.
    cell = broken_cell(tmp_path, lambda text: text.replace("XMS SRC EN VSS", "XMS SRC VSS VSS"))
    run, failure = live_job(live, tmp_path, cell)
    assert run is None and "is not connected" in failure
    assert predict.RingRow(live.rows[0].prediction, run, failure).outcome == "error"


def test_ring_on_a_cell_that_ngspice_rejects_is_an_error(live, tmp_path):
    cell = broken_cell(tmp_path, lambda text: text.replace("sky130_fd_pr__cap_mim_m3_1", "no_such_capacitor"))
    run, failure = live_job(live, tmp_path, cell, stages=3)
    assert run is None and "ngspice" in failure
    assert predict.RingRow(live.rows[1].prediction, run, failure).outcome == "error"
