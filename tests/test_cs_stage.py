# ==============================================================================
# test_cs_stage.py    common-source predictor against ngspice
# ==============================================================================

import tomllib
from pathlib import Path

import pytest

from lewtau import LewtauError, analysis, kit
from lewtau.study import predict

CASES = Path(__file__).parent / "cases"


def saved_case():
    case = tomllib.loads((CASES / "cs_stage_tt.toml").read_text())
    stage = analysis.common_source(case["device"], case["r_source"], case["r_load"], case["inputs"],
                                   case["outputs"])
    return predict.Proof(stage, case["ngspice"]["gain"], case["ngspice"]["f3db"])


@pytest.fixture(scope="module")
def live(tmp_path_factory):
    return predict.run("tt", tmp_path_factory.mktemp("cs_stage"))


def assert_prediction(proof):
    frequencies = proof.frequencies()
    exact = predict.error(frequencies["exact two-pole"], proof.f3db)
    oct_ = predict.error(frequencies["OCT 1 / b1"], proof.f3db)
    assert abs(exact) <= predict.EXACT_LIMIT, f"exact -3 dB frequency misses ngspice by {exact:+.1%}"
    assert abs(oct_) <= predict.OCT_LIMIT, f"OCT -3 dB frequency misses ngspice by {oct_:+.1%}"


# ------------------------------------------------------------------------------
# Predictor on the proof stage
# ------------------------------------------------------------------------------

def test_saved_stage_prediction():
    assert_prediction(saved_case())


def test_saved_stage_miller_move():
    # M6: the stage meets Rs >= 100 kOhm and gm RL' >= 10, and the prediction
    # must move by more than a factor of two without the Miller factor.
    proof = saved_case()
    assert proof.stage.rs >= predict.SOURCE_FLOOR and proof.stage.gain >= predict.GAIN_FLOOR
    assert proof.move() > predict.MILLER_MOVE, f"Miller factor dropped moves the OCT only {proof.move():.2f}x"


def test_saved_stage_by_hand():
    # RL' = 147.24k || (1 / 1.9388 uS = 515.8k) = 114.54 kOhm, gm RL' = 16.108
    # Cgd sees 257.94k (1 + 16.108) + 114.54k = 4527.4 kOhm, 4355 ps of b1
    # C_M = 6.894 + 0.578 + 0.962 x 17.108 = 23.93 fF
    stage = saved_case().stage
    assert stage.rl == pytest.approx(114.54e3, rel=1e-3, abs=0)
    assert stage.gain == pytest.approx(16.108, rel=1e-3, abs=0)
    assert stage.oct_terms()["gate_drain"] == pytest.approx(4355e-12, rel=1e-3, abs=0)
    assert stage.miller_capacitance() == pytest.approx(23.93e-15, rel=1e-3, abs=0)


def test_live_stage_prediction(live):
    assert_prediction(live)
    assert live.failures() == []


def test_live_passives_by_hand(live):
    # res_xhigh_po w 0.35: weff 0.294 um, less 0.0672 (0.69 - 0.35) for crowding = 0.27115 um
    # body 2000 x (35 - 0.0592) / 0.27115 = 257.72 kOhm, heads 2 x 188.2 / 1.6812 = 0.224 kOhm
    # parasitic half at each end: 0.5 x 0.294 um x (l + 2.08) um x 1.06e-4 F/m2,
    # 0.5778 fF at l = 35 and 0.3441 fF at l = 20
    # R_L at l = 20 is 147.31 kOhm, and RL' = 147.31k || (1 / 1.9388 uS) = 114.58 kOhm
    stage = live.stage
    assert stage.rs == pytest.approx(257.94e3, rel=1e-3, abs=0)
    assert stage.inputs["source_resistor"] == pytest.approx(0.5778e-15, rel=1e-3, abs=0)
    assert stage.outputs["load_resistor"] == pytest.approx(0.3441e-15, rel=1e-3, abs=0)
    assert stage.rl == pytest.approx(114.58e3, rel=2e-3, abs=0)


def test_live_run_is_the_saved_case(live):
    saved = saved_case()
    assert live.f3db == pytest.approx(saved.f3db, rel=1e-3, abs=0)
    assert live.stage.oct_tau() == pytest.approx(saved.stage.oct_tau(), rel=1e-3, abs=0)
    assert live.stage.gain == pytest.approx(live.gain, rel=predict.GAIN_LIMIT, abs=0)


def test_main_prints_the_table(tmp_path, capsys):
    assert predict.main(["--folder", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    for name in ("ngspice .ac", "exact two-pole", "OCT 1 / b1", "Miller, input pole", "gate_drain"):
        assert name in text
    assert "FAIL" not in text


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def with_f3db(proof, method, error):
    """The proof with the ngspice figure moved so that method misses it by error."""
    predicted = proof.frequencies()[method]
    return predict.Proof(proof.stage, proof.gain, predicted / (1 + error))


@pytest.mark.parametrize("method, limit", [
    ("exact two-pole", predict.EXACT_LIMIT),
    ("OCT 1 / b1", predict.OCT_LIMIT),
])
def test_frequency_limits(method, limit):
    proof = saved_case()
    for sign in (1, -1):
        assert method not in with_f3db(proof, method, sign * (limit - 1e-4)).failures()
        assert method in with_f3db(proof, method, sign * (limit + 1e-4)).failures()


def test_gain_limit():
    proof = saved_case()
    for sign in (1, -1):
        inside = predict.Proof(proof.stage, proof.stage.gain / (1 + sign * 0.0199), proof.f3db)
        outside = predict.Proof(proof.stage, proof.stage.gain / (1 + sign * 0.0201), proof.f3db)
        assert "gm RL' against ngspice" not in inside.failures()
        assert "gm RL' against ngspice" in outside.failures()


def bare_stage(c_gs=8.9e-15, rs=100e3, gm=1e-3):
    # Miller part Rs Cgd gm RL' = 1 ns, the rest Rs (Cgs + Cgd) + RL' Cgd, so
    # the move is exactly 2 at Cgs = 8.9 fF.
    stage = analysis.CommonSource(rs=rs, rl=10e3, gm=gm, c_gs=c_gs, c_gd=1e-15, c_dg=1e-15, c_drain=0.0)
    return predict.Proof(stage, stage.gain, stage.oct_frequency())


def test_miller_move_limit():
    assert "Miller factor dropped" not in bare_stage(c_gs=8.89e-15).failures()
    assert "Miller factor dropped" in bare_stage(c_gs=8.91e-15).failures()


def test_stage_floors():
    assert "source resistance" not in bare_stage(rs=100e3).failures()
    assert "source resistance" in bare_stage(rs=99.9e3).failures()
    assert "gm RL'" not in bare_stage(gm=1e-3).failures()
    assert "gm RL'" in bare_stage(gm=0.999e-3).failures()


# ------------------------------------------------------------------------------
# Bench errors
# ------------------------------------------------------------------------------

def test_stage_circuit_of_the_bench():
    circuit = predict.stage_circuit(predict.bench_text(kit.corner("tt"), header=False))
    lines = circuit.splitlines()
    assert not lines[0].startswith("Common-source")
    assert not any(line.startswith((".control", ".end")) for line in lines)
    assert predict.resistor_card(circuit, "xrs") == ("sky130_fd_pr__res_xhigh_po", "w=0.35  l=35")


def test_missing_resistor_fails():
    with pytest.raises(LewtauError, match="no resistor xq"):
        predict.resistor_card("xrs in g 0 sky130_fd_pr__res_xhigh_po w=1 l=2\n", "xq")


def test_bench_without_crossing_fails(tmp_path, monkeypatch):
    # The .ac stops a decade under the pole, so the -3 dB measurement cannot run
    bench = tmp_path / "cs_stage_ac.sp"
    bench.write_text(predict.BENCH.read_text().replace("ac dec 400 1e5 1e11", "ac dec 400 1e5 1e6"))
    monkeypatch.setattr(predict, "BENCH", bench)
    with pytest.raises(LewtauError, match="f3db"):
        predict.simulate(kit.corner("tt"), tmp_path / "ac")


def test_bench_with_unknown_field_fails(tmp_path, monkeypatch):
    bench = tmp_path / "cs_stage_ac.sp"
    bench.write_text("title\n${header}\n${unknown}\n.end\n")
    monkeypatch.setattr(predict, "BENCH", bench)
    with pytest.raises(LewtauError, match="cannot be filled"):
        predict.bench_text(kit.corner("tt"))


def test_bench_without_control_fails():
    with pytest.raises(LewtauError, match="no .control"):
        predict.stage_circuit("title\nvdd vdd 0 1.8\n.end\n")


def test_nokit_fails(tmp_path):
    with pytest.raises(LewtauError, match="nokit"):
        predict.run("tt", tmp_path, kit="nokit")
