import importlib.util
import json
import re

import pytest

from jetlvf import catalogue, constraint, corners, kitlib, playback

CELL = "sky130_fd_sc_hd__dfrtp_4"
CASES = catalogue.ROOT / "tests" / "cases"
OURS = CASES / "kit_constraints_ours.lib"
KIT = CASES / "kit_constraints_kit.lib"
spec = importlib.util.spec_from_file_location("kit_constraints", catalogue.ROOT / "bench" / "kit_constraints.py")
kit_constraints = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_constraints)


@pytest.fixture
def kit(monkeypatch):
    """Stand the small kit library in for the kit's own; a test may point it at another file."""
    chosen = {"path": KIT}
    monkeypatch.setattr(kitlib, "for_use", lambda use: kitlib.KitLib(chosen["path"]))
    return chosen


def library_folder(tmp_path, text=None, use="typ"):
    folder = tmp_path / "lib"
    folder.mkdir(exist_ok=True)
    (folder / f"{use}.lib").write_text(OURS.read_text() if text is None else text)
    return folder


def tables(kit_path=KIT):
    return {table.name: table
            for table in constraint.constraints_of(catalogue.load(CELL), kitlib.KitLib(kit_path))}


def point_at(points, x, y):
    return next(point for point in points if point["related_ns"] == x and point["constrained_ns"] == y)


# ONE TABLE BY HAND
def test_setup_table_at_a_kit_point_off_our_grid_by_hand():
    table = tables()["D_CLK_setup_rising_rise_constraint"]
    ours = playback.written_table(playback.open_library(OURS), 1.0, table)
    reference = playback.written_table(playback.open_library(KIT), 1.0, table)
    points = kit_constraints.distances(ours, reference)
    assert len(points) == 9

    # Kit point (0.5, 0.6) lies in our last related interval (0.4 to 1.5) and our middle constrained
    # interval (0.1 to 0.7), so it is off our grid in both axes. The kit gives 0.250 ns there.
    u = (0.5 - 0.4) / (1.5 - 0.4)
    v = (0.6 - 0.1) / (0.7 - 0.1)
    ours_ns = (1 - u) * (1 - v) * 0.146 + u * (1 - v) * 0.214 + (1 - u) * v * 0.221 + u * v * 0.292
    expected_ps = (ours_ns - 0.250) * 1e3
    assert expected_ps == pytest.approx(-35.091, abs=1e-3)
    found = point_at(points, 0.5, 0.6)
    assert found["distance_ps"] == pytest.approx(expected_ps, abs=1e-6)
    assert found["distance_pct"] == pytest.approx(100 * expected_ps / 250, abs=1e-6)

    # swapped axes would be off by some 6 ps
    assert abs(ours.interpolate(0.6, 0.5) - ours_ns) * 1e3 > 5


def test_pulse_width_row_by_hand(tmp_path, kit):
    rows = kit_constraints.compare_use(library_folder(tmp_path), "typ")
    row = next(row for row in rows if row["table"] == "CLK_CLK_min_pulse_width_rise_constraint")

    # ours at the kit points: 0.150 at 0.01, 0.230 + (0.5 - 0.3) / 0.6 * 0.100 at 0.5, 0.440 at 1.5
    # against the kit's 0.170, 0.262 and 0.430
    middle = (0.230 + 0.2 / 0.6 * 0.100 - 0.262) * 1e3
    assert row["points"] == 3
    assert row["median_ps"] == pytest.approx(10.0, abs=1e-9)
    assert (row["worst_ps"], row["worst_related_ns"], row["worst_constrained_ns"]) == (pytest.approx(-20.0), 0.01, None)
    assert row["median_pct"] == pytest.approx(100 * 10 / 430)
    assert row["worst_pct"] == pytest.approx(-100 * 20 / 170)
    assert middle == pytest.approx(1.333333, abs=1e-6)
    assert row["pct_left_out"] == 0 and not row["flagged"]


# MEDIAN AND WORST
def points_of(values_ps):
    return [{"related_ns": 0.01 * (number + 1), "constrained_ns": 0.5, "distance_ps": value,
             "distance_pct": value / 2} for number, value in enumerate(values_ps)]


@pytest.mark.parametrize("values, median, worst", [
    ([30.0, -50.0, 10.0], 30.0, -50.0),
    ([10.0, -50.0, 30.0], 30.0, -50.0),
    ([-30.0, 50.0, -10.0], 30.0, 50.0),
    ([-10.0, 50.0, -30.0], 30.0, 50.0),
])
def test_median_and_worst_in_either_order(values, median, worst):
    figures = kit_constraints.summary(points_of(values))
    assert figures["points"] == 3
    assert figures["median_ps"] == median
    assert figures["worst_ps"] == worst
    assert figures["worst_related_ns"] == 0.01 * (values.index(worst) + 1)
    assert figures["median_pct"] == median / 2
    assert figures["worst_pct"] == worst / 2


def test_kit_value_under_one_ps_is_left_out_of_the_percent():
    ours = playback.Written([0.01, 1.5], None, [[0.010, 0.040]])
    reference = playback.Written([0.01, 0.5, 1.5], None, [[-0.0009, 0.015, 0.030]])
    points = kit_constraints.distances(ours, reference)
    assert [point["distance_pct"] is None for point in points] == [True, False, False]
    middle = 100 * (0.010 + (0.5 - 0.01) / (1.5 - 0.01) * 0.030 - 0.015) / 0.015

    # the first point would give 1211 %, and still counts in ps
    figures = kit_constraints.summary(points)
    assert figures["pct_left_out"] == 1
    assert figures["worst_ps"] == pytest.approx(10.9)
    assert figures["worst_pct"] == pytest.approx(100 * 10 / 30)
    assert figures["median_pct"] == pytest.approx((middle + 100 * 10 / 30) / 2)


# LIBRARIES
def test_unwritten_tables_are_listed_and_foreign_cells_skipped(tmp_path, kit, capsys):
    folder = library_folder(tmp_path)
    assert kit_constraints.main(["--lib", str(folder), "--uses", "typ"]) == 0
    text = capsys.readouterr().out
    rows = kit_constraints.compare_use(folder, "typ")
    assert {row["cell"] for row in rows} == {CELL}
    assert sorted(row["table"] for row in rows if row["written"]) == [
        "CLK_CLK_min_pulse_width_rise_constraint", "D_CLK_setup_rising_rise_constraint"]
    assert len(rows) == 9
    assert text.count("not written") == 7
    assert "made_up_cell" not in text


def test_kit_in_picoseconds_gives_the_same_figures(tmp_path, kit):
    folder = library_folder(tmp_path)
    before = kit_constraints.compare_use(folder, "typ")

    head, cell = KIT.read_text().split("    cell (", 1)
    scaled = re.sub(r'"(-?[0-9.]+(?:, -?[0-9.]+)*)"',
                    lambda match: '"' + ", ".join(f"{float(value) * 1e3:.6g}" for value in match.group(1).split(","))
                    + '"', cell)
    kit["path"] = tmp_path / "kit_ps.lib"
    kit["path"].write_text(head.replace('time_unit : "1ns"', 'time_unit : "1ps"') + "    cell (" + scaled)
    after = kit_constraints.compare_use(folder, "typ")
    assert len(after) == len(before)
    for old, new in zip(before, after):
        assert new.keys() == old.keys()
        for name, value in old.items():
            assert new[name] == (pytest.approx(value) if isinstance(value, float) else value)


def test_kit_lacking_the_table_fails_naming_the_arc(tmp_path, kit, capsys):
    text = KIT.read_text()
    start = text.index("fall_constraint", text.index('timing_type : "hold_rising"'))
    end = text.index("}", start) + 1
    kit["path"] = tmp_path / "kit_short.lib"
    kit["path"].write_text(text[:start] + text[end:])
    out = tmp_path / "out.json"
    assert kit_constraints.main(["--lib", str(library_folder(tmp_path)), "--uses", "typ", "--json", str(out)]) == 1
    message = capsys.readouterr().err
    assert re.search(rf"{CELL} pin D .*timing_type hold_rising fall_constraint", message)
    assert not out.exists()


GARBLED = [
    ("missing", None),
    ("header", 'library ("ours") {\n    time_unit : "1ns"\n    delay_model : ;\n'),
    ("cell", OURS.read_text().replace('area : 25.000000000;', 'area : 25.000000000;\n        pin ("D" {', 1)),
    ("table", OURS.read_text().replace('"0.118, 0.131, 0.205, 0.284"', '"0.118, 0.1x1, 0.205, 0.284"', 1)),
    ("time unit", OURS.read_text().replace('time_unit : "1ns"', 'time_unit : "1 lightyear"', 1)),
]


@pytest.mark.parametrize("case, text", GARBLED, ids=[case for case, _ in GARBLED])
def test_missing_or_garbled_library_fails_naming_the_file(tmp_path, kit, capsys, case, text):
    folder = tmp_path / "lib"
    folder.mkdir()
    if text is not None:
        (folder / "typ.lib").write_text(text)
    out, rst = tmp_path / "out.json", tmp_path / "out.rst"
    assert kit_constraints.main(["--lib", str(folder), "--uses", "typ", "--json", str(out), "--rst", str(rst)]) == 1
    assert str(folder / "typ.lib") in capsys.readouterr().err
    assert not out.exists() and not rst.exists()


def test_unknown_use_fails(tmp_path, kit, capsys):
    assert kit_constraints.main(["--lib", str(library_folder(tmp_path, use="warm")), "--uses", "warm"]) == 1
    assert "warm" in capsys.readouterr().err


# OUTPUT
def test_outputs_are_written_whole(tmp_path, kit, capsys):
    folder = library_folder(tmp_path)
    out, rst = tmp_path / "out.json", tmp_path / "out.rst"
    assert kit_constraints.main(["--lib", str(folder), "--uses", "typ", "--json", str(out), "--rst", str(rst)]) == 0
    assert capsys.readouterr().out == ""
    assert sorted(path.name for path in tmp_path.iterdir()) == ["lib", "out.json", "out.rst"]
    record = json.loads(out.read_text())
    assert record["uses"] == ["typ"] and len(record["tables"]) == 9
    text = rst.read_text()
    assert text.startswith(".. list-table::\n   :header-rows: 1\n")
    assert "     - -20.0 (0.01)" in text


def test_table_over_the_flag_is_marked():
    row = {"use": "typ", "cell": CELL, "table": "D_CLK_setup_rising_rise_constraint", "written": True, "points": 9,
           "median_ps": 150.0, "worst_ps": -210.0, "worst_related_ns": 1.5, "worst_constrained_ns": 0.01,
           "median_pct": 40.0, "worst_pct": -55.0, "pct_left_out": 2, "flagged": True}
    calm = dict(row, median_ps=50.0, pct_left_out=0, flagged=False)
    text = kit_constraints.rst_table([row, calm])
    assert "     - **150.0**\n     - -210.0 (1.5, 0.01)\n     - 40.0 (2 under 1 ps)\n" in text
    assert "     - 50.0\n" in text
    assert "1 of the 2 tables written have a median over 100 ps" in text
