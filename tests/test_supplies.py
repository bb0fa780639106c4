# ==============================================================================
# test_supplies.py    extracted netlist with ideal supply nets
# ==============================================================================

from pathlib import Path

import pytest

from lewtau import LewtauError
from lewtau.layout import supplies

CASE = Path("tests/cases/extracted_supplies.spice")


def elements(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "XRC"}


def test_supply_pieces_join_their_ports():
    text, resistors, capacitors = supplies.join_supplies(CASE.read_text())
    found = elements(text)
    assert (resistors, capacitors) == (3, 1)
    assert set(found) == {"X0", "X1", "X2", "Rw3", "Cw0", "Cw2"}
    assert found["X0"][1:6] == ["OUT__a_1_2t0", "IN", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert found["X0"][6:] == ["ad=0.29", "pd=2.29", "as=0.29", "ps=2.29", "w=1", "l=0.15"]
    assert found["X2"][1:] == ["VSS", "VSS", "VDD", "sky130_fd_pr__pnp_05v5_W3p40L3p40"]
    assert found["Cw0"][1:] == ["OUT", "VSS", "1.5e-15"]
    assert found["Rw3"][1:] == ["OUT", "OUT__a_1_2t0", "41.5"]


def test_signal_capacitance_is_kept_whole():
    after, _, _ = supplies.join_supplies(CASE.read_text())
    total = sum(float(words[3]) for words in elements(after).values() if words[0][0] == "C")
    # Cw0 and Cw2 of the case; Cw1 ran from VSS to VSS
    assert total * 1e15 == pytest.approx(1.5 + 0.3, abs=1e-9)


def test_resistor_from_a_supply_to_a_signal_fails():
    text = CASE.read_text().replace("Rw3 OUT OUT__a_1_2t0", "Rw3 OUT VSS__label1xn2")
    with pytest.raises(LewtauError, match="Rw3 joins supply VSS to another net"):
        supplies.join_supplies(text)


def test_netlist_without_a_supply_port_fails():
    text = CASE.read_text().replace(".subckt cell VDD VSS IN OUT", ".subckt cell VDD IN OUT")
    with pytest.raises(LewtauError, match="no port VSS"):
        supplies.join_supplies(text)


def test_netlist_without_a_subcircuit_fails():
    with pytest.raises(LewtauError, match="no .subckt"):
        supplies.join_supplies("* empty\n")


def test_garbled_element_line_fails():
    with pytest.raises(LewtauError, match="cannot read the element line"):
        supplies.join_supplies(CASE.read_text().replace("Cw2 IN OUT 3e-16", "Cw2 IN"))


def test_command_writes_the_netlist(tmp_path, capsys):
    output = tmp_path / "cell_sim.spice"
    assert supplies.main([str(CASE), str(output)]) == 0
    assert output.read_text().startswith("* Written by lewtau layout ideal-supplies")
    assert "3 resistors and 1 capacitors" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LewtauError, match="does not exist"):
        supplies.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
