# ==============================================================================
# test_cli.py    commands, their help texts and their errors
# ==============================================================================

import argparse

import pytest

from lewtau import cli


class Captured(Exception):
    pass


def parser_of(target, monkeypatch):
    """The argument parser that a command builds, caught before it parses."""
    found = []

    def capture(self, args=None, namespace=None):
        found.append(self)
        raise Captured

    monkeypatch.setattr(argparse.ArgumentParser, "parse_args", capture)
    monkeypatch.setattr(argparse.ArgumentParser, "parse_known_args", capture)
    with pytest.raises(Captured):
        cli.entry(target)([])
    return found[0]


def targets():
    for name, (_, cells) in cli.COMMANDS.items():
        if isinstance(cells, dict):
            for cell, (target, _) in cells.items():
                yield f"{name} {cell}", target
        else:
            yield name, cells


def undocumented(parser):
    return [action.dest for action in parser._actions
            if not isinstance(action, argparse._HelpAction) and not (action.help or "").strip()]


@pytest.mark.parametrize("command, target", list(targets()))
def test_every_option_has_help(monkeypatch, command, target):
    parser = parser_of(target, monkeypatch)
    assert parser.prog == f"lewtau {command}"
    assert parser.description
    assert undocumented(parser) == []


def test_every_command_and_cell_has_help():
    for name, (text, cells) in cli.COMMANDS.items():
        assert text
        if isinstance(cells, dict):
            assert all(cell_text for _, cell_text in cells.values())


def test_an_option_without_help_is_found():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", help="run folder")
    parser.add_argument("stages")
    assert undocumented(parser) == ["stages"]


def test_top_level_help_lists_the_steps(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--help"])
    assert stop.value.code == 0
    text = capsys.readouterr().out
    assert all(name in text for name in cli.COMMANDS)


def test_cell_help_lists_the_cells(capsys):
    with pytest.raises(SystemExit):
        cli.main(["netlist", "--help"])
    text = capsys.readouterr().out
    assert "delay-cell" in text and "ring-core" in text and "bias" in text


@pytest.mark.parametrize("argv", [["server"], ["netlist"], ["netlist", "nokit"], []])
def test_unknown_command_or_cell_fails(capsys, argv):
    with pytest.raises(SystemExit) as stop:
        cli.main(argv)
    assert stop.value.code == (0 if argv == [] else 2)


def test_command_help_runs(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["netlist", "ring-core", "--help"])
    assert stop.value.code == 0
    assert "a whole number from 2 to 6" in capsys.readouterr().out
