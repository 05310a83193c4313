import json
import os
import subprocess
from pathlib import Path

import pytest

from jetlvf import catalogue, mapping
from jetlvf.errors import JetlvfError

USES = ["typ", "hot125", "cold-40"]
LIB_DIR = Path(os.environ.get("JETLVF_LIB_DIR", mapping.ROOT / "build" / "lib"))
CELL = mapping.CELL
SCL_WARNINGS = ("Warning: ABC: failed to rename /tmp/jy1/yosys-liberty-scl-cache-0/yosys_merged_5f8b.scl.15855.tmp "
                "to /tmp/jy1/yosys-liberty-scl-cache-0/yosys_merged_5f8b.scl, falling back to liberty format\n"
                "Warning: ABC: Merged scl conversion failed, using liberty format\n")


def written_library(use):
    path = LIB_DIR / f"{use}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing; build the library with 'jetlvf char' before the slow tests")
    return path


def stat(cells):
    return {"num_cells": sum(cells.values()), "num_cells_by_type": dict(cells)}


def log(*parts):
    return "\n".join(["2.22. Executing ABC pass", mapping.NOTHING_TO_MAP, *parts]) + "\n"


AFTER_ABC = (mapping.ABC_MARK, "4. Executing ABC pass", mapping.NOTHING_TO_MAP)
SYNTH = stat({"$_DFF_PN0_": 4})
MAPPED = stat({CELL: 4})


# VERDICT
def test_every_flop_mapped_passes():
    passed, faults, notes = mapping.judge(log(*AFTER_ABC), SYNTH, MAPPED, MAPPED)
    assert passed and not faults and not notes


def test_abc_library_warnings_pass_only_when_abc_has_nothing_to_map():
    passed, faults, notes = mapping.judge(log(mapping.ABC_MARK, SCL_WARNINGS, mapping.NOTHING_TO_MAP),
                                          SYNTH, MAPPED, MAPPED)
    assert passed and not faults
    assert len(notes) == 2
    passed, faults, notes = mapping.judge(log(mapping.ABC_MARK, SCL_WARNINGS, "ABC: netlist has 3 gates"),
                                          SYNTH, MAPPED, MAPPED)
    assert not passed and len(faults) == 2 and not notes


def test_warning_summary_line_is_no_fault():
    passed, faults, _ = mapping.judge(log(*AFTER_ABC, "Warnings: 2 unique messages, 2 total"), SYNTH, MAPPED, MAPPED)
    assert passed and not faults


@pytest.mark.parametrize("line", ["Warning: Replacing memory \\stages with list of registers.",
                                  "ERROR: Can't open liberty file `nokit.lib' for reading"])
def test_other_warning_or_error_fails(line):
    passed, faults, _ = mapping.judge(log(*AFTER_ABC, line), SYNTH, MAPPED, MAPPED)
    assert not passed
    assert faults == [line]


@pytest.mark.parametrize("before, mapped, words", [
    (stat({"$_DFF_PN0_": 4}), stat({"$_DFF_PN0_": 4}), "unmapped"),
    (stat({CELL: 3, "$_DFF_PN0_": 1}), stat({CELL: 3, "$_DFF_PN0_": 1}), "unmapped"),
    (MAPPED, stat({CELL: 3, "$_NOT_": 1}), "unmapped $_NOT_"),
    (stat({"sky130_fd_sc_hd__dfrtp_1": 4}), stat({"sky130_fd_sc_hd__dfrtp_1": 4}), "only"),
    (stat({CELL: 3}), stat({CELL: 3}), "4 registers but 3"),
    (stat({CELL: 5}), stat({CELL: 5}), "4 registers but 5"),
])
def test_unmapped_or_other_cells_fail(before, mapped, words):
    passed, faults, _ = mapping.judge(log(*AFTER_ABC), SYNTH, before, mapped)
    assert not passed
    assert any(words in fault for fault in faults), faults


@pytest.mark.parametrize("synth, words", [(stat({}), "no register"),
                                          (stat({"$_DFF_PN0_": 4, "$_AND_": 1}), "logic besides registers")])
def test_unexpected_synthesis_result_fails(synth, words):
    passed, faults, _ = mapping.judge(log(*AFTER_ABC), synth, MAPPED, MAPPED)
    assert not passed
    assert any(words in fault for fault in faults), faults


@pytest.mark.parametrize("name, register", [("$_DFF_PN0_", True), ("$_DFFE_PP_", True), ("$_SDFF_PP0_", True),
                                            ("$_DLATCH_P_", True), ("$adff", True), ("$_SR_PP_", True),
                                            ("$_AND_", False), ("$_MUX_", False), (CELL, False)])
def test_register_names(name, register):
    assert mapping.is_register(name) is register


# STATISTICS FILES
def test_statistics_are_read(tmp_path):
    path = tmp_path / "stat.json"
    path.write_text(json.dumps({"modules": {"\\shift_reset": {"num_cells_by_type": {CELL: 4}, "area": 115.1}}}))
    assert mapping.read_stat(path, "shift_reset")["num_cells_by_type"] == {CELL: 4}


@pytest.mark.parametrize("text, words", [(None, "no statistics"), ('{"modules": {', "garbled"),
                                         ('{"modules": {"\\\\other": {"num_cells_by_type": {}}}}', "no cell counts"),
                                         ('{"modules": {"\\\\shift_reset": {"num_cells": 4}}}', "no cell counts")])
def test_missing_or_garbled_statistics_fail(tmp_path, text, words):
    path = tmp_path / "stat.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(JetlvfError, match=words):
        mapping.read_stat(path, "shift_reset")


# RUNS
def test_missing_library_or_design_fails(tmp_path):
    with pytest.raises(JetlvfError, match="library .* is missing"):
        mapping.check_mapping(tmp_path / "none.lib", tmp_path / "out")
    library = tmp_path / "x.lib"
    library.write_text("library (x) { }\n")
    with pytest.raises(JetlvfError, match="design .* is missing"):
        mapping.check_mapping(library, tmp_path / "out", design=tmp_path / "none.v")


class FakeProcess:
    def __init__(self, stdout="", returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, "", returncode


def test_yosys_exit_code_fails(tmp_path, monkeypatch):
    library = tmp_path / "x.lib"
    library.write_text("library (x) { }\n")
    monkeypatch.setattr(mapping.subprocess, "run",
                        lambda *args, **kwargs: FakeProcess("ERROR: Failed to parse liberty file.\n", 1))
    with pytest.raises(JetlvfError, match="exited with 1: ERROR: Failed to parse"):
        mapping.check_mapping(library, tmp_path / "out")


def test_yosys_without_statistics_fails(tmp_path, monkeypatch):
    library = tmp_path / "x.lib"
    library.write_text("library (x) { }\n")
    out = tmp_path / "out"
    out.mkdir()
    (out / "synth.json").write_text("stale")
    monkeypatch.setattr(mapping.subprocess, "run", lambda *args, **kwargs: FakeProcess())
    with pytest.raises(JetlvfError, match="no statistics"):
        mapping.check_mapping(library, out)


def test_command_returns_nonzero_on_a_failed_map(monkeypatch, capsys):
    report = {"library": "x.lib", "top": "shift_reset", "synth_cells": {"$_DFF_PN0_": 4},
              "mapped_cells": {"$_DFF_PN0_": 4}, "area": None, "notes": [], "faults": ["4 unmapped"],
              "passed": False}
    monkeypatch.setattr(mapping, "check_mapping", lambda *args, **kwargs: report)
    assert mapping.main(["x.lib"]) == 1
    assert "FAIL" in capsys.readouterr().out


# YOSYS
def without_cell(text, cell):
    start = text.index(f'cell ("{cell}")') if f'cell ("{cell}")' in text else text.index(f"cell ({cell})")
    depth, position = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[:start] + text[position + 1:]
        position += 1


@pytest.mark.slow
@pytest.mark.parametrize("use", USES)
def test_written_library_maps_the_shift_register(tmp_path, use):
    report = mapping.check_mapping(written_library(use), tmp_path / use)
    print(mapping.table(report))
    assert report["passed"], mapping.table(report)
    assert report["synth_cells"] == {"$_DFF_PN0_": 4}
    assert report["mapped_cells"] == {CELL: 4}


@pytest.mark.slow
def test_library_without_the_reset_flop_fails(tmp_path):
    library = tmp_path / "no_dfrtp.lib"
    library.write_text(without_cell(written_library("typ").read_text(), CELL))
    try:
        report = mapping.check_mapping(library, tmp_path / "out")
    except JetlvfError:
        return
    assert not report["passed"]
    assert report["mapped_cells"].get(CELL, 0) == 0


@pytest.mark.slow
def test_library_with_a_smaller_reset_flop_fails(tmp_path):
    kit = catalogue.kit_root() / "libs.ref" / catalogue.LIBRARY / "lib" / f"{catalogue.LIBRARY}__tt_025C_1v80.lib"
    report = mapping.check_mapping(kit, tmp_path / "out")
    assert not report["passed"]
    assert any("where only" in fault for fault in report["faults"])


@pytest.mark.slow
def test_truncated_library_fails(tmp_path):
    library = tmp_path / "truncated.lib"
    text = written_library("typ").read_text()
    library.write_text(text[:len(text) // 2])
    with pytest.raises(JetlvfError):
        mapping.check_mapping(library, tmp_path / "out")
