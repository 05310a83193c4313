import dataclasses
from pathlib import Path

import pytest

from jetlvf import corners
from jetlvf.errors import JetlvfError

CASES = Path(__file__).parent / "cases"
USER = CASES / "corners_user.toml"


# PROJECT USES
@pytest.mark.parametrize("name, section, process, vdd, temp, kit", [
    ("typ", "tt_mm", "tt", 1.80, 25, "tt_025C_1v80"),
    ("hot125", "ss_mm", "ss", 1.60, 125, "ss_100C_1v60"),
    ("cold-40", "ss_mm", "ss", 1.60, -40, "ss_n40C_1v60"),
])
def test_project_use(name, section, process, vdd, temp, kit):
    use = corners.load(name)
    assert (use.name, use.section, use.process, use.vdd, use.temp, use.kit_corner) == \
        (name, section, process, vdd, temp, kit)
    assert use.kit_lib.name == f"sky130_fd_sc_hd__{kit}.lib"
    assert use.kit_lib.is_file()
    assert not use.outside_models
    assert corners.flag_message(use) is None


def test_project_uses_are_listed():
    assert corners.names() == ["cold-40", "hot125", "typ"]


def test_unknown_use_is_named_with_known_uses():
    with pytest.raises(JetlvfError) as error:
        corners.load("nokit")
    message = str(error.value)
    assert "nokit" in message
    for known in ("typ", "hot125", "cold-40"):
        assert known in message


def test_unknown_use_lists_user_uses_too():
    with pytest.raises(JetlvfError, match="hot150"):
        corners.load("nokit", path=USER)


# TEMPERATURE FLAG
@pytest.mark.parametrize("temp, flagged", [
    (125, False), (126, True), (150, True), (-40, False), (-41, True), (25, False),
])
def test_temperature_flag(temp, flagged):
    use = dataclasses.replace(corners.load("hot125"), temp=float(temp))
    assert use.outside_models is flagged
    message = corners.flag_message(use)
    if flagged:
        assert f"{temp} C" in message and "-40 C" in message and "125 C" in message
    else:
        assert message is None


def test_user_file_adds_150C_use():
    use = corners.load("hot150", path=USER)
    assert (use.section, use.process, use.vdd, use.temp, use.kit_corner) == ("ss_mm", "ss", 1.60, 150, "ss_100C_1v60")
    assert use.outside_models
    assert "hot150" in corners.flag_message(use) and "150 C" in corners.flag_message(use)


def test_user_file_keeps_project_uses():
    assert corners.load("cold-40", path=USER).temp == -40


# FAULTS
def test_wrong_kit_corner_is_named():
    with pytest.raises(JetlvfError, match="nokit"):
        corners.load("wrongkit", path=USER)


@pytest.mark.parametrize("name, field", [
    ("textvdd", "vdd"), ("notemp", "temp"), ("crossed", "models"), ("extra", "vth_shift"),
])
def test_bad_use_field_is_named(name, field):
    with pytest.raises(JetlvfError) as error:
        corners.load(name, path=USER)
    assert field in str(error.value) and name in str(error.value)


def test_user_file_cannot_redefine_project_use():
    with pytest.raises(JetlvfError, match="hot125"):
        corners.load("hot125", path=CASES / "corners_redefine.toml")


def test_user_file_cannot_widen_model_range():
    with pytest.raises(JetlvfError, match="corners.toml"):
        corners.load("hot150", path=CASES / "corners_range.toml")


def test_garbled_user_file_fails():
    with pytest.raises(JetlvfError, match="corners_garbled.toml"):
        corners.load("hot150", path=CASES / "corners_garbled.toml")


def test_missing_user_file_fails(tmp_path):
    with pytest.raises(JetlvfError, match="absent.toml"):
        corners.load("hot150", path=tmp_path / "absent.toml")


def test_missing_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(JetlvfError, match="PDK_ROOT"):
        corners.load("hot125")
