import json
import pytest

from jetlvf import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_plan_rows_pass(tmp_path, capsys):
    path = write(tmp_path, "# open items\nplan:cell:sky130_fd_sc_hd__sdfxtp_1  not built yet\n\n"
                           "plan:gate:compare  the cold-40 median by compare is not built yet\n")
    assert pending.main([str(path)]) == 0
    assert "2 open rows" in capsys.readouterr().out


@pytest.mark.parametrize("key", ["jetlvf:reference", "jetlvf:arcs:sky130_fd_sc_hd__dfrtp_4/typ/cell_rise",
                                 "project:paths:cold-40", "project:playback"])
def test_accuracy_rows_fail(tmp_path, key):
    path = write(tmp_path, f"plan:cell:x  not built yet\n{key}  missed by 3 %\n")
    assert pending.main([str(path)]) == 1
    assert [row[1] for row in pending.accuracy_rows(pending.read(path))] == [key]


def test_tool_rows_pass(tmp_path):
    path = write(tmp_path, "jetlvf:arcs:x  tool: the command cannot simulate this arc\n")
    assert pending.main([str(path)]) == 0


@pytest.mark.parametrize("text", ["plan:cell:x\n", "no key here at all\n", "plan:cell:x,y reason\n"])
def test_garbled_rows_fail(tmp_path, text):
    with pytest.raises(pending.PendingError, match=":1:"):
        pending.read(write(tmp_path, text))
    assert pending.main([str(tmp_path / "pending")]) == 2


def test_missing_list_fails(tmp_path):
    assert pending.main([str(tmp_path / "absent")]) == 2


CELL = "sky130_fd_sc_hd__dfrtp_4"
ITEM = f"{CELL}/CLK/min_pulse_width"


def report(tmp_path, use, items, sampled=("CLK/min_pulse_width",)):
    path = tmp_path / f"{use}.report.json"
    cells = [{"cell": CELL, "left_out": [{"arc": item, "item": item, "reasons": ["misses"]} for item in items],
              "sampled": {"delay": [], "constraint": list(sampled), "power": True}}]
    path.write_text(json.dumps({"use": use, "cells": cells}))
    return str(path)


def test_a_left_out_arc_needs_its_row(tmp_path):
    reports = [report(tmp_path, "typ", [ITEM]), report(tmp_path, "hot125", [])]
    path = write(tmp_path, "plan:x  not built yet\n")
    assert pending.main([str(path), "--reports", *reports]) == 1
    path = write(tmp_path, f"left:arc:{ITEM}  left out at typ: misses its centre probe by 11 ps\n")
    assert pending.main([str(path), "--reports", *reports]) == 0


def test_a_row_must_name_every_use_that_leaves_the_arc_out(tmp_path):
    reports = [report(tmp_path, "typ", [ITEM]), report(tmp_path, "cold-40", [ITEM])]
    path = write(tmp_path, f"left:arc:{ITEM}  left out at typ: misses its centre probe by 11 ps\n")
    assert pending.main([str(path), "--reports", *reports]) == 1


def test_a_row_whose_arc_is_written_must_go(tmp_path):
    reports = [report(tmp_path, "typ", [])]
    path = write(tmp_path, f"left:arc:{ITEM}  left out at typ\n")
    assert pending.main([str(path), "--reports", *reports]) == 1


def test_a_row_stands_while_a_reported_use_does_not_sample_its_arc(tmp_path):
    path = write(tmp_path, f"left:arc:{ITEM}  left out at hot125\n")
    reports = [report(tmp_path, "typ", []), report(tmp_path, "hot125", [], sampled=())]
    assert pending.main([str(path), "--reports", *reports]) == 0
    reports = [report(tmp_path, "typ", []), report(tmp_path, "hot125", [])]
    assert pending.main([str(path), "--reports", *reports]) == 1


def test_a_row_sampled_only_at_a_use_that_writes_it_must_go_whatever_else_is_left_out(tmp_path):
    setup = f"{CELL}/D/setup_rising"
    path = write(tmp_path, f"left:arc:{setup}  left out at hot125\nleft:arc:{ITEM}  left out at typ\n")
    reports = [report(tmp_path, "typ", [ITEM], sampled=("D/setup_rising", "CLK/min_pulse_width"))]
    assert pending.main([str(path), "--reports", *reports]) == 1


@pytest.mark.parametrize("text", ["", "{", '{"use": "typ"}', '{"use": "typ", "cells": [{}]}'])
def test_a_garbled_report_fails(tmp_path, text):
    (tmp_path / "typ.report.json").write_text(text)
    path = write(tmp_path, "plan:x  not built yet\n")
    assert pending.main([str(path), "--reports", str(tmp_path / "typ.report.json")]) == 2
    assert pending.main([str(path), "--reports", str(tmp_path / "missing.report.json")]) == 2
