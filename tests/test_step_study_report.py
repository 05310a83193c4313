import json
import sys

import pytest

from jetlvf import catalogue

sys.path.insert(0, str(catalogue.ROOT / "bench"))
import step_study  # noqa: E402

TABLE = "D_CLK_setup_rising_rise_constraint"


def study_row(x, y, error_ps, tolerance_ps, step=None, role="kit corner"):
    return {"table": TABLE, "related": x, "constrained": y, "role": role, "step_ps": 10.0, "edge_step_ps": step,
            "coarse_ns": 0.1, "fine_ns": 0.1, "error_ps": error_ps, "tolerance_ps": tolerance_ps,
            "pass": error_ps <= tolerance_ps}


def report(tmp_path, study, edge_step=None, failed=()):
    noise = [{"table": row["table"], "related": row["related"], "constrained": row["constrained"],
              "edge_step_ps": row["edge_step_ps"], "spread_ps": 0.01 * number} for number, row in enumerate(study)]
    cell = {"cell": "sky130_fd_sc_hd__dfrtp_4", "constraint_study": study, "noise_study": noise,
            "constraints": [{"table": TABLE, "edge_step_ps": edge_step, "failed": list(failed)}]}
    path = tmp_path / "typ.report.json"
    path.write_text(json.dumps({"use": "typ", "cells": [cell]}))
    return path


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_point_is_the_largest_share_of_its_tolerance_in_either_order(tmp_path, order):
    rows = [study_row(0.01, 0.01, 0.40, 0.5), study_row(1.5, 1.5, 0.90, 2.0)]   # 0.8 and 0.45 of the tolerance
    row, = step_study.rows_of(report(tmp_path, rows if order == 0 else rows[::-1]))
    assert row["worst_at"] == (0.01, 0.01) and row["worst_ps"] == 0.40 and row["step_ps"] == 10.0


def test_a_table_sized_finer_gives_its_step_and_the_worst_there(tmp_path):
    rows = [study_row(0.01, 0.01, 0.70, 0.5), study_row(0.01, 0.01, 0.10, 0.5, step=5.0),
            study_row(1.5, 1.5, 0.20, 0.5, step=5.0)]
    row, = step_study.rows_of(report(tmp_path, rows, edge_step=5.0))
    assert row["step_ps"] == 5.0 and row["at_step_ps"] == 0.20 and row["worst_ps"] == 0.70 and row["points"] == 1
    assert "5 |" not in step_study.rst([row]) and "     - 5\n" in step_study.rst([row])


def test_a_written_table_without_its_study_fails(tmp_path):
    with pytest.raises(step_study.StudyError, match="has no step study"):
        step_study.rows_of(report(tmp_path, []))


@pytest.mark.parametrize("text", [None, "{garbled"])
def test_a_missing_or_garbled_report_fails(tmp_path, text):
    path = tmp_path / "typ.report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(step_study.StudyError, match="cannot be read"):
        step_study.rows_of(path)
    assert step_study.main([str(path)]) == 1
