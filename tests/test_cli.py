import subprocess

import pytest

from jetlvf import catalogue, char, cli, rows

CASES = catalogue.ROOT / "tests" / "cases"


@pytest.fixture
def calls(monkeypatch):
    recorded = []

    def characterise(*args, **kwargs):
        recorded.append((args, kwargs))

    monkeypatch.setattr(char, "characterise", characterise)
    return recorded


@pytest.fixture
def no_simulation(monkeypatch):
    def never(*args, **kwargs):
        raise AssertionError("jetlvf char started characterisation or a process")
    monkeypatch.setattr(char, "characterise", never)
    monkeypatch.setattr(subprocess, "Popen", never)


# LVF OPTIONS
@pytest.mark.parametrize("option", [["--method", "sensitivity"], ["--method", "mc"], ["--mc", "100"],
                                    ["--seed", "7"]])
def test_lvf_option_is_refused(option, no_simulation, capsys):
    assert cli.main(["char", *option]) == 2
    error = capsys.readouterr().err
    assert f"jetlvf: {option[0]}: LVF is not built yet" in error
    assert "plan:lvf:monte-carlo" in error
    assert "plan:lvf:sensitivity" in error


def test_every_given_lvf_option_is_named(no_simulation, capsys):
    assert cli.main(["char", "--method", "sensitivity", "--mc", "100", "--seed", "7"]) == 2
    assert "jetlvf: --method, --mc, --seed: LVF is not built yet" in capsys.readouterr().err


def test_garbled_lvf_value_is_a_usage_error(no_simulation, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["char", "--mc", "abc"])
    assert stop.value.code == 2
    assert "invalid int value: 'abc'" in capsys.readouterr().err


# PLAIN RUNS
def test_default_char_reaches_characterise_with_the_ci_rows_at_typ(calls):
    assert cli.main(["char"]) == 0
    (selections,), options = calls[0]
    assert options == {"use": "typ", "netlist": "extracted", "out": "build/lib", "jobs": None, "corners_file": None}
    sample = rows.selections(rows.read(rows.CI_ROWS), "typ")
    assert selections == sample and list(selections) == ["sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dlclkp_2"]


def test_cell_list_and_rows_together_are_refused(no_simulation, capsys):
    assert cli.main(["char", str(CASES / "cells_dfrtp_4.txt"), "--rows", str(rows.CI_ROWS)]) == 2
    assert "give a cell list or --rows, not both" in capsys.readouterr().err


def test_char_options_reach_characterise(calls, tmp_path):
    corners = str(CASES / "corners_user.toml")
    assert cli.main(["char", str(CASES / "cells_dfrtp_4.txt"), "--use", "cold-40", "--netlist", "plain",
                     "--corners", corners, "-o", str(tmp_path), "-j", "3"]) == 0
    assert calls == [((["sky130_fd_sc_hd__dfrtp_4"],),
                      {"use": "cold-40", "netlist": "plain", "out": str(tmp_path), "jobs": 3, "corners_file": corners})]
