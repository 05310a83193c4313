import itertools
import re
import shutil

import pytest

from jetlvf import catalogue, kitlib
from jetlvf.logic import Expression

LIBRARIES = sorted((catalogue.ROOT / "lib").glob("*.lib")) + sorted((catalogue.ROOT / "lib" / "ci").glob("*.lib"))
CASES = catalogue.ROOT / "tests" / "cases" / "cells"
STORAGE_KEYS = ("clocked_on", "next_state", "clear", "preset", "enable", "data_in",
                "clear_preset_var1", "clear_preset_var2")


def written_cells():
    found = []
    for path in LIBRARIES:
        text = path.read_text()
        for name in re.findall(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', text, re.M):
            found.append((path, name))
    return found


def states(names):
    for levels in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, levels))


def same_function(written, described, names, where):
    left, right = Expression(written, where), Expression(described, where)
    for levels in states(names):
        assert left.value(levels) == right.value(levels), f"{where}: {written!r} and {described!r} differ at {levels}"


# READ BACK
@pytest.mark.parametrize("path, cell", written_cells(), ids=lambda item: getattr(item, "name", item))
def test_written_functions_and_storage_evaluate_as_the_catalogue_says(path, cell):
    entry = catalogue.load(cell)
    library = kitlib.KitLib(path)
    group = library.cell(cell)
    names = [pin["name"] for pin in entry.pins]
    if entry.storage:
        names += entry.storage["names"]

    storage = [g for kind in ("ff", "latch") for g in group.get_groups(kind)]
    if entry.storage is None:
        assert not storage
    else:
        (written,) = storage
        assert written.group_name == entry.storage["group"]
        assert [kitlib.text_of(arg) for arg in written.args] == entry.storage["names"]
        for key in STORAGE_KEYS:
            text = kitlib.text_of(written.get(key))
            assert (text is None) == (key not in entry.storage), f"{cell} {key}"
            if text is not None:
                same_function(text, entry.storage[key], names, f"{path.name} {cell} {key}")

    for pin in entry.pins:
        written = library.pin(cell, pin["name"])
        for key in ("function", "state_function"):
            text = kitlib.text_of(written.get(key))
            assert (text is None) == (key not in pin), f"{cell} {pin['name']} {key}"
            if text is not None:
                same_function(text, pin[key], names, f"{path.name} {cell} {pin['name']} {key}")

    if entry.clock_gating:
        assert kitlib.text_of(group.get("clock_gating_integrated_cell")) == entry.clock_gating
        for pin in entry.pins:
            for key in catalogue.CLOCK_GATE_PINS:
                assert (written := library.pin(cell, pin["name"]).get(key)) is None or str(written) == "true"
                assert (library.pin(cell, pin["name"]).get(key) is not None) == bool(pin.get(key))


def test_every_built_cell_is_read_back():
    built = {cell for _, cell in written_cells()}
    assert "sky130_fd_sc_hd__dfrtp_4" in built


# CATALOGUE FAULTS
@pytest.fixture
def cells_dir(tmp_path, monkeypatch):
    folder = tmp_path / "cells"
    folder.mkdir()
    monkeypatch.setattr(catalogue, "CELL_DIR", folder)
    monkeypatch.setattr(catalogue, "ROOT", tmp_path)
    return folder


@pytest.mark.parametrize("case, message", [
    ("missing_pin", r"sky130_fd_sc_hd__dlclkp_2: ports and pins disagree on GATE"),
    ("garbled_function", r"sky130_fd_sc_hd__dlclkp_2: garbled function string 'CLK&&IQ'"),
    ("unknown_name", r"sky130_fd_sc_hd__dlclkp_2: function string 'CLK&IQN' names IQN"),
    ("two_enable_pins", r"sky130_fd_sc_hd__dlclkp_2: a clock gate needs one input pin with clock_gate_clock_pin, has 0"),
    ("gate_role_without_kind", r"sky130_fd_sc_hd__dlclkp_2: pins CLK, GATE, GCLK carry a clock_gate role"),
])
def test_faulty_catalogue_entry_fails_with_the_cell_named(cells_dir, case, message):
    name = "sky130_fd_sc_hd__dlclkp_2"
    shutil.copy(CASES / f"dlclkp_2_{case}.toml", cells_dir / f"{name}.toml")
    with pytest.raises(catalogue.CatalogueError, match=message):
        catalogue.load(name)
