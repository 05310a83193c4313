import json
import math

import pytest

from jetlvf import catalogue, char, cli, constraint, corners, extract, kitlib, playback

CELL = "sky130_fd_sc_hd__dfrtp_4"
CASES = catalogue.ROOT / "tests" / "cases"
SMALL = CASES / "playback_small.lib"
INDEX = [0.01, 0.5, 1.5]
SETUP_RISE = [[0.101, 0.152, 0.233], [0.124, 0.178, 0.265], [0.187, 0.239, 0.341]]
CLOCK_HIGH = [0.161, 0.243, 0.412]


def catalogue_tables():
    return constraint.constraints_of(catalogue.load(CELL), kitlib.for_use(corners.load("typ")))


def table_named(name):
    return next(table for table in catalogue_tables() if table.name == name)


def point(table, table_ns, direct_ns, cell=CELL):
    return {"cell": cell, "table": table, "related_ns": 0.866, "constrained_ns": 0.866,
            "direct_ns": direct_ns, "table_ns": table_ns, **playback.compare(table_ns, direct_ns)}


def results(tmp_path, points, problems=(), tables=None, use="typ"):
    names = tables if tables is not None else sorted({(p["cell"], p["table"]) for p in points})
    report = {"use": use, "tables": [{"cell": cell, "table": table} for cell, table in names],
              "points": list(points), "problems": list(problems), "left_out": [], "cost": [], "seconds": 0.0}
    path = tmp_path / f"{use}.playback.json"
    path.write_text(json.dumps(report))
    return path


# BOUND
@pytest.mark.parametrize("table_ns, passed", [
    (0.10501, False), (0.10499, True), (0.09499, False), (0.09501, True),     # 5 % of 100 ps
    (0.02201, False), (0.02199, True), (0.01799, False), (0.01801, True),     # 2 ps floor above 5 % of 20 ps
])
def test_bound_is_five_percent_or_two_ps(table_ns, passed):
    direct = 0.1 if table_ns > 0.05 else 0.02
    row = playback.compare(table_ns, direct)
    assert row["pass"] is passed
    assert row["bound_ps"] == pytest.approx(5.0 if direct == 0.1 else 2.0)
    assert row["error_ps"] == pytest.approx(abs(table_ns - direct) * 1e3)


def test_floor_holds_for_a_negative_or_zero_direct_value():
    assert playback.compare(-0.0019, 0.0)["pass"]
    assert playback.compare(-0.0019, 0.0)["error_pct"] is None
    assert not playback.compare(-0.0121, -0.01)["pass"]
    assert playback.compare(-0.0119, -0.01)["pass"]
    assert playback.compare(-0.0119, -0.01)["error_pct"] == pytest.approx(19.0)


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("lesser, greater", [
    ((0.1030, 0.1), (0.1040, 0.1)),         # 3 and 4 ps of 5
    ((0.1040, 0.1), (0.0218, 0.02)),        # 4 ps of 5 against 1.8 ps of 2, so the smaller error is the worse
])
def test_worst_is_the_point_nearest_its_bound_in_either_order(order, lesser, greater):
    small = point("D_CLK_setup_rising_rise_constraint", *lesser)
    large = point("D_CLK_setup_rising_rise_constraint", *greater)
    pair = [small, large] if order == 0 else [large, small]
    assert playback.worst(pair) is large


@pytest.mark.parametrize("order", [0, 1])
def test_table_figure_is_its_worst_point_in_either_order(tmp_path, order):
    good = point("D_CLK_setup_rising_rise_constraint", 0.101, 0.1)
    bad = point("D_CLK_setup_rising_rise_constraint", 0.212, 0.2)
    path = results(tmp_path, [good, bad] if order == 0 else [bad, good])
    figures, failures = playback.judge(path, "typ")
    assert len(figures) == 1
    assert figures[0]["table_ns"] == pytest.approx(0.212)
    assert len(failures) == 1
    assert f"typ: {CELL} D_CLK_setup_rising_rise_constraint misses" in failures[0]


def test_passing_results_pass(tmp_path):
    path = results(tmp_path, [point("D_CLK_setup_rising_rise_constraint", 0.101, 0.1),
                              point("CLK_CLK_min_pulse_width_rise_constraint", 0.302, 0.3)])
    figures, failures = playback.judge(path, "typ")
    assert failures == []
    assert [figure["table"] for figure in figures] == ["CLK_CLK_min_pulse_width_rise_constraint",
                                                       "D_CLK_setup_rising_rise_constraint"]


# RESULTS FILE
def test_missing_results_file_fails(tmp_path):
    figures, failures = playback.judge(tmp_path / "typ.playback.json", "typ")
    assert figures == [] and len(failures) == 1
    assert failures[0].startswith("typ: no playback results")


@pytest.mark.parametrize("text, words", [
    ("", "garbled"),
    ("{\"use\": \"typ\", \"tables\": [", "garbled"),
    ("[]", "no table of fields"),
    ("{\"use\": \"typ\", \"tables\": [], \"points\": [], \"problems\": [], \"left_out\": []}", "no constraint table"),
    ("{\"use\": \"typ\", \"tables\": [], \"points\": [], \"problems\": []}", "no list of left_out"),
    ("{\"use\": \"typ\", \"points\": [], \"problems\": []}", "no list of tables"),
    ("{\"use\": \"hot125\", \"tables\": [], \"points\": [], \"problems\": []}", "not typ"),
])
def test_empty_or_garbled_results_file_fails(tmp_path, text, words):
    path = tmp_path / "typ.playback.json"
    path.write_text(text)
    figures, failures = playback.judge(path, "typ")
    assert figures == []
    assert len(failures) == 1 and words in failures[0] and failures[0].startswith("typ: ")


@pytest.mark.parametrize("field", sorted(playback.POINT_FIELDS))
def test_point_with_a_missing_field_fails(tmp_path, field):
    row = point("D_CLK_setup_rising_rise_constraint", 0.101, 0.1)
    del row[field]
    path = results(tmp_path, [row], tables=[(CELL, "D_CLK_setup_rising_rise_constraint")])
    figures, failures = playback.judge(path, "typ")
    assert figures == []
    assert any(f"no field {field}" in message for message in failures)


@pytest.mark.parametrize("field, value", [("direct_ns", None), ("direct_ns", "0.1"), ("table_ns", None),
                                          ("pass", 1), ("error_ps", float("nan"))])
def test_point_with_a_garbled_field_fails(tmp_path, field, value):
    row = point("D_CLK_setup_rising_rise_constraint", 0.101, 0.1)
    row[field] = value
    path = results(tmp_path, [row])
    figures, failures = playback.judge(path, "typ")
    assert figures == []
    assert any(f"garbled field {field}" in message for message in failures)


def test_recorded_verdict_that_does_not_follow_fails(tmp_path):
    row = point("D_CLK_setup_rising_rise_constraint", 0.2, 0.1)
    row["pass"] = True
    figures, failures = playback.judge(results(tmp_path, [row]), "typ")
    assert figures == [] and "does not follow" in failures[0]


def test_table_without_a_result_fails(tmp_path):
    path = results(tmp_path, [point("D_CLK_setup_rising_rise_constraint", 0.101, 0.1)],
                   tables=[(CELL, "D_CLK_setup_rising_rise_constraint"), (CELL, "D_CLK_hold_rising_fall_constraint")])
    figures, failures = playback.judge(path, "typ")
    assert failures == [f"typ: {CELL} D_CLK_hold_rising_fall_constraint: no playback result"]


def test_failed_direct_search_fails(tmp_path):
    problem = {"cell": CELL, "table": "D_CLK_hold_rising_rise_constraint",
               "reason": f"{CELL} D_CLK_hold_rising_rise_constraint: the direct search at related 0.866 ns, "
                         f"constrained 0.866 ns failed: {constraint.STATUS[4]}"}
    path = results(tmp_path, [point("D_CLK_setup_rising_rise_constraint", 0.101, 0.1)], [problem],
                   tables=[(CELL, "D_CLK_setup_rising_rise_constraint"), (CELL, "D_CLK_hold_rising_rise_constraint")])
    figures, failures = playback.judge(path, "typ")
    assert len(figures) == 1
    assert failures == [f"typ: {problem['reason']}"]


# WRITTEN TABLES
def test_table_absent_from_the_library_fails_with_its_name():
    library = playback.open_library(SMALL)
    with pytest.raises(playback.PlaybackError, match=f"{CELL} D_CLK_hold_rising_fall_constraint in .* is missing"):
        playback.written_table(library, 1.0, table_named("D_CLK_hold_rising_fall_constraint"))


def test_missing_table_and_failed_search_reach_the_judge_with_their_names(tmp_path, monkeypatch):
    ran = []

    def searches(entry, use, kit, netlist, jobs, wanted, records, at=None, starts=None):
        ran.append(wanted)
        return {name: [(0.866, None if "pulse" in name else 0.866,
                        None if "recovery" in name else (0.3, 0.4, 17), constraint.STATUS[4], None)]
                for name in wanted}

    monkeypatch.setattr(playback, "direct_searches", searches)
    (tmp_path / "pending").write_text("plan:x  not built yet\n")
    monkeypatch.setattr(playback, "PENDING", tmp_path / "pending")
    out = playback.play(SMALL, "typ", out=tmp_path / "typ.playback.json")
    figures, failures = playback.judge(out, "typ")
    assert "D_CLK_hold_rising_fall_constraint" not in ran[0] and len(ran[0]) == 8
    assert any(message.startswith(f"typ: {CELL} D_CLK_hold_rising_fall_constraint in ")
               and "is missing" in message and f"left:arc:{CELL}/D/hold_rising" in message for message in failures)
    assert f"typ: {CELL} RESET_B_CLK_recovery_rising_rise_constraint: the direct search at related 0.866 ns, " \
           f"constrained 0.866 ns failed: {constraint.STATUS[4]}" in failures
    assert len(figures) == 7


def test_direct_searches_start_at_zero_in_playback_blocks(monkeypatch):
    def calibrate(run):
        run.bench.settle, run.bench.quiet = {}, 0.5
        run.bench.slews = [(0.0005, 0.04), (0.551157, 0.6)]
        run.bench.response = [(0.0005, 0.3), (0.551157, 2.0)]

    blocks = []

    def run_blocks(bench, named, jobs, records=None):
        blocks.extend(block for block in named if block[1] and not block[0].startswith("cstate"))
        values = {}
        for _, items in named:
            for item, _ in items:
                if item.kind == "state":
                    values.update({f"{item.key}_node{number}": 0.9 for number in range(len(bench.state_nodes))})
                    continue
                failed = "hold" in item.constraint.name
                values.update({f"{item.key}_status": 4.0 if failed else 0.0, f"{item.key}_value": 1.25e-10,
                               f"{item.key}_reference": 3.7e-10, f"{item.key}_runs": 17.0})
        return values

    monkeypatch.setattr(char.CellRun, "calibrate", calibrate)
    monkeypatch.setattr(char.CellRun, "study_items", lambda run: [])
    monkeypatch.setattr(char.CellRun, "read_study", lambda run, items, values: None)
    monkeypatch.setattr(char, "run_blocks", run_blocks)
    use = corners.load("typ")
    wanted = {"D_CLK_setup_rising_rise_constraint", "D_CLK_hold_rising_rise_constraint",
              "CLK_CLK_min_pulse_width_fall_constraint"}
    found = playback.direct_searches(catalogue.load(CELL), use, kitlib.for_use(use), "extracted", 1, wanted, [])

    assert [name for name, _ in blocks] == ["playback0", "playback2", "playback7"]
    for _, items in blocks:
        table = items[0][0].constraint
        assert [(point.slew, point.load) for point, _ in items] == constraint.validation_points(table)
        for point, text in items:
            assert point.key == constraint.point_key("v", table.name, point.slew, point.load)
            assert "let s_centre = 0\n" in text and "s_neighbour" not in text.split("let s_centre")[0]
            # the whole transient at 1 ps with reltol 1e-4, and no finer window
            assert text.startswith("option reltol=0.0001\n") and text.endswith("\noption reltol=1e-3")
            assert "tran 0.001n $&s_stop 0 0.001n" in text and "vstep1" not in text
    assert found["D_CLK_setup_rising_rise_constraint"][0][2] == (pytest.approx(0.125), pytest.approx(0.37), 17)
    assert found["D_CLK_hold_rising_rise_constraint"][0][2:] == (None, constraint.STATUS[4], None)
    assert found["CLK_CLK_min_pulse_width_fall_constraint"][0][1] is None


def test_missing_library_fails_and_no_results_are_left(tmp_path):
    out = tmp_path / "typ.playback.json"
    out.write_text("stale")
    with pytest.raises(playback.PlaybackError, match="missing"):
        playback.play(tmp_path / "none.lib", "typ", out=out)
    assert not out.exists()


def by_hand(values, x, y):
    """Bilinear interpolation on the 3 by 3 case, worked without the project's code."""
    i = 0 if x < INDEX[1] else 1
    j = 0 if y < INDEX[1] else 1
    u = (x - INDEX[i]) / (INDEX[i + 1] - INDEX[i])
    v = (y - INDEX[j]) / (INDEX[j + 1] - INDEX[j])
    return (values[i][j] * (1 - u) * (1 - v) + values[i + 1][j] * u * (1 - v)
            + values[i][j + 1] * (1 - u) * v + values[i + 1][j + 1] * u * v)


@pytest.mark.parametrize("x, y", [(math.sqrt(0.5 * 1.5), math.sqrt(0.5 * 1.5)), (0.2, 1.2), (1.2, 0.2), (0.3, 0.07)])
def test_written_table_is_interpolated_off_the_grid(x, y):
    library = playback.open_library(SMALL)
    written = playback.written_table(library, 1.0, table_named("D_CLK_setup_rising_rise_constraint"))
    assert written.values == SETUP_RISE
    assert written.interpolate(x, y) == pytest.approx(by_hand(SETUP_RISE, x, y), abs=1e-12)
    # the corners all differ, so a swapped axis would show
    assert written.interpolate(y, x) != pytest.approx(written.interpolate(x, y), abs=1e-6) or x == y


def test_validation_point_lies_in_the_last_interval_of_both_axes():
    table = table_named("D_CLK_setup_rising_rise_constraint")
    x, y = constraint.validation_points(table)[0]
    assert INDEX[1] < x < INDEX[2] and INDEX[1] < y < INDEX[2]
    written = playback.written_table(playback.open_library(SMALL), 1.0, table)
    u = (x - 0.5) / 1.0
    expected = (0.178 * (1 - u) * (1 - u) + 0.239 * u * (1 - u) + 0.265 * (1 - u) * u + 0.341 * u * u)
    assert written.interpolate(x, y) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("x", [0.2, math.sqrt(0.5 * 1.5), 1.4])
def test_pulse_width_table_is_linear_in_its_one_axis(x):
    written = playback.written_table(playback.open_library(SMALL), 1.0,
                                     table_named("CLK_CLK_min_pulse_width_rise_constraint"))
    assert written.index_2 is None
    k = 0 if x < INDEX[1] else 1
    expected = CLOCK_HIGH[k] + (x - INDEX[k]) / (INDEX[k + 1] - INDEX[k]) * (CLOCK_HIGH[k + 1] - CLOCK_HIGH[k])
    assert written.interpolate(x, None) == pytest.approx(expected, abs=1e-12)


def test_time_unit_scales_the_written_table(tmp_path):
    path = tmp_path / "ps.lib"
    path.write_text(SMALL.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    library = playback.open_library(path)
    assert playback.time_scale(library) == pytest.approx(1e-3)
    written = playback.written_table(library, playback.time_scale(library),
                                     table_named("D_CLK_setup_rising_rise_constraint"))
    assert written.index_1 == pytest.approx([value * 1e-3 for value in INDEX])
    assert written.values[2][2] == pytest.approx(0.341e-3)


@pytest.mark.parametrize("old, new, words", [
    ('"0.187, 0.239, 0.341");\n                }\n                fall', '"0.187, 0.239");\n                }\n                fall',
     "rows of"),
    ('"0.124, 0.178, 0.265"', '"0.124, 0.1x8, 0.265"', "garbled number"),
])
def test_garbled_written_table_fails(tmp_path, old, new, words):
    path = tmp_path / "garbled.lib"
    text = SMALL.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(playback.PlaybackError, match=words):
        playback.written_table(playback.open_library(path), 1.0, table_named("D_CLK_setup_rising_rise_constraint"))


def test_validation_point_on_a_written_grid_line_or_outside_fails():
    table = table_named("D_CLK_setup_rising_rise_constraint")
    x, y = constraint.validation_points(table)[0]
    inside = playback.Written([0.01, 0.5, 1.5], [0.01, 0.5, 1.5], SETUP_RISE)
    playback.check_point(inside, table, x, y)
    with pytest.raises(playback.PlaybackError, match="holds the validation point"):
        playback.check_point(playback.Written([0.01, x, 1.5], [0.01, 0.5, 1.5], SETUP_RISE), table, x, y)
    with pytest.raises(playback.PlaybackError, match="outside"):
        playback.check_point(playback.Written([0.01, 0.5, 0.8], [0.01, 0.5, 1.5], SETUP_RISE), table, x, y)


# COMMAND
def test_command_exits_one_when_the_run_fails(tmp_path, capsys):
    out = tmp_path / "typ.playback.json"
    assert cli.main(["playback", str(tmp_path / "none.lib"), "--use", "typ", "-o", str(out)]) == 1
    error = capsys.readouterr().err
    assert "typ: library" in error and "no playback results" in error


@pytest.mark.parametrize("passed", [True, False])
def test_command_exit_follows_the_judge(tmp_path, monkeypatch, capsys, passed):
    out = tmp_path / "typ.playback.json"
    row = point("D_CLK_setup_rising_rise_constraint", 0.101 if passed else 0.12, 0.1)
    monkeypatch.setattr(playback, "play", lambda *args, **kwargs: results(tmp_path, [row]))
    assert cli.main(["playback", str(SMALL), "--use", "typ", "-j", "2", "-o", str(out)]) == (0 if passed else 1)
    output = capsys.readouterr()
    assert "D_CLK_setup_rising_rise_constraint" in output.out
    assert ("misses" in output.err) is not passed


@pytest.mark.parametrize("row, left", [
    (f"left:arc:{CELL}/D/hold_rising  left out at typ: misses its centre probe by 2.02 ps", True),
    (f"left:arc:{CELL}/D/hold_rising  left out at cold-40: misses its centre probe by 2.02 ps", False),
    ("plan:x  not built yet", False),
])
def test_a_missing_table_passes_only_when_pending_lists_it_at_the_use(tmp_path, monkeypatch, row, left):
    listed = tmp_path / "pending"
    listed.write_text(row + "\n")
    monkeypatch.setattr(playback, "PENDING", listed)
    monkeypatch.setattr(playback, "direct_searches", lambda entry, use, kit, netlist, jobs, wanted, records, at=None, starts=None: {
        name: [(0.866, None if "pulse" in name else 0.866, (0.3, 0.4, 17), None, None)] for name in wanted})
    out = playback.play(SMALL, "typ", out=tmp_path / "typ.playback.json")
    figures, failures = playback.judge(out, "typ")
    missing = [message for message in failures if "D_CLK_hold_rising_fall_constraint" in message]
    assert bool(missing) is not left
    report = json.loads(out.read_text())
    assert [entry["table"] for entry in report["left_out"]] == (["D_CLK_hold_rising_fall_constraint"] if left else [])


# REFERENCE NETLISTS
def test_reference_searches_run_on_the_fresh_extraction_and_a_drifted_netlist_is_named(tmp_path, monkeypatch):
    committed = (char.NETLISTS / "extracted" / f"{CELL}.spice").read_text()
    drifted = committed.replace("l=0.15", "l=0.3", 1)
    seen = []

    def extract_all(cells, jobs=None, scratch=None):
        (scratch / CELL).mkdir(parents=True, exist_ok=True)
        (scratch / CELL / f"{CELL}.spice").write_text(drifted)
        return [extract.Result(CELL, drifted, 0, 0, 0.0, 0.0)]

    def searches(entry, use, kit, netlist, jobs, wanted, records, at=None, starts=None):
        seen.append(netlist)
        return {name: [(0.866, 0.866, (0.3, 0.4, 17), None, None)] for name in wanted}

    monkeypatch.setattr(playback.extract, "extract_all", extract_all)
    monkeypatch.setattr(playback.extract, "SCRATCH", tmp_path / "extract")
    monkeypatch.setattr(playback, "direct_searches", searches)
    out = playback.play(SMALL, "typ", out=tmp_path / "typ.playback.json")

    assert seen == [tmp_path / "extract" / "playback-typ" / CELL / f"{CELL}.spice"]
    report = json.loads(out.read_text())
    assert report["reference"][CELL]["equals_committed"] is False


def test_reference_extraction_that_fails_stops_the_playback(tmp_path, monkeypatch):
    def extract_all(cells, jobs=None, scratch=None):
        raise extract.ExtractError(f"{CELL}: Magic failed")

    monkeypatch.setattr(playback.extract, "extract_all", extract_all)
    with pytest.raises(playback.PlaybackError, match="reference netlists could not be extracted"):
        playback.play(SMALL, "typ", out=tmp_path / "typ.playback.json")


def fresh_in_process(use):
    found = playback.fresh_netlists([CELL], use)
    return found[CELL][1]


@pytest.mark.slow
def test_three_uses_extract_the_same_layout_side_by_side():
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(3) as pool:
        assert list(pool.map(fresh_in_process, ["typ", "hot125", "cold-40"])) == [True, True, True]
