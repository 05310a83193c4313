import copy
import importlib.util
import json

import pytest

from jetlvf import catalogue

CASES = catalogue.ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("cost", catalogue.ROOT / "bench" / "cost.py")
cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cost)


@pytest.fixture
def fixture():
    return json.loads((CASES / "bench_records.json").read_text())


def by_kind(records):
    return {row["kind"]: row for row in cost.kind_figures(records)}


def test_figures_by_block_kind(fixture):
    rows = by_kind(fixture["records"])
    assert list(rows) == ["calibration", "grid", "refinement"]
    grid = rows["grid"]
    assert (grid["blocks"], grid["runs"], grid["points"]) == (2, 6, 3)
    assert grid["sim_ns_run"] == pytest.approx(42.0 / 6)
    assert grid["cpu_s_run"] == pytest.approx(6.0 / 6)
    assert grid["cpu_s_point"] == pytest.approx(6.0 / 3)
    assert grid["time_points_point"] == pytest.approx(9000 / 3)
    assert rows["calibration"]["cpu_s_point"] == pytest.approx(4.0)


def test_constraint_and_power_blocks_are_kinds_of_their_own(fixture):
    records = copy.deepcopy(fixture["records"])
    for name, kind in (("crefine1_0_0", "constraint refinement"), ("leakage0", "leakage"), ("power1", "power")):
        records.append(dict(copy.deepcopy(records[1]), block=name, kind=kind))
    rows = by_kind(records)
    assert {"constraint refinement", "leakage", "power"} <= set(rows)
    assert rows["constraint refinement"]["runs"] == len(records[1]["runs"])


def test_slowest_block_in_both_orders(fixture):
    records = fixture["records"]
    assert cost.slowest_block(records) == ("refine1_0", 9.0)
    assert cost.slowest_block(list(reversed(records))) == ("refine1_0", 9.0)
    heavier = copy.deepcopy(records)
    heavier[0]["runs"][1]["cpu_s"] = 6.5
    assert cost.slowest_block(heavier) == ("calibration", 9.5)
    assert cost.slowest_block(list(reversed(heavier))) == ("calibration", 9.5)


def test_sample_against_the_flow(fixture):
    ratio = cost.sample_ratio(fixture["records"], fixture["alone"])
    assert ratio["flow_cpu_s"] == pytest.approx(1.0)
    assert ratio["alone_cpu_s"] == pytest.approx(1.0)
    assert ratio["deck_ratio"] == pytest.approx(9.0)


def test_sample_point_missing_from_the_flow_fails(fixture):
    with pytest.raises(cost.BenchError, match="p99"):
        cost.sample_ratio(fixture["records"], [{"key": "p99", "cpu_s": 1.0, "process_cpu_s": 8.0}])
    with pytest.raises(cost.BenchError, match="no sample"):
        cost.sample_ratio(fixture["records"], [])


@pytest.mark.parametrize("damage", [
    lambda records: records[1]["runs"][0].pop("cpu_s"),
    lambda records: records[1].pop("points"),
    lambda records: records[1].update(kind="grids"),
    lambda records: records[1].update(runs=[]),
    lambda records: records[1].pop("time_points"),
])
def test_garbled_record_fails(fixture, damage):
    records = fixture["records"]
    damage(records)
    with pytest.raises(cost.BenchError):
        cost.kind_figures(records)


def test_time_points_counted_by_block():
    class Run:
        @staticmethod
        def split_log(text):
            return {None: "", "grid0": text, "probe0": "No. of Data Rows : 5"}
    run = Run()
    rows = cost.count_time_points(run)
    run.split_log("No. of Data Rows : 4044\nx\nNo. of Data Rows : 10\n")
    run.split_log("No. of Data Rows : 6\n")
    assert rows == {"grid0": 4060, "probe0": 10}


def test_no_records_fails():
    with pytest.raises(cost.BenchError):
        cost.slowest_block([])


def test_constraint_minutes_add_every_constraint_kind_and_nothing_else():
    figures = [{"kind": "grid", "cpu_s": 600.0}, {"kind": "constraint lines", "cpu_s": 120.0},
               {"kind": "constraint refinement", "cpu_s": 60.0}, {"kind": "constraint", "cpu_s": 30.0}]
    assert cost.constraint_minutes(figures) == pytest.approx(3.5)
    assert cost.constraint_minutes([]) == 0


def test_the_constraint_cost_table_gives_each_use_and_the_ratio_of_all(capsys):
    this = {"typ": [{"kind": "constraint lines", "cpu_s": 600.0}], "hot125": [{"kind": "constraint grid", "cpu_s": 1200.0}]}
    against = {"typ": [{"kind": "constraint", "cpu_s": 3000.0}], "hot125": [{"kind": "constraint", "cpu_s": 6000.0}]}
    cost.print_constraint_cost(this, against, "5e9bf4e")
    out = capsys.readouterr().out
    assert "| typ | 10.0 | 50.0 | 0.20 |" in out and "| all | 30.0 | 150.0 | 0.20 |" in out
