import pytest

from jetlvf import catalogue, rows

CASES = catalogue.ROOT / "tests" / "cases" / "rows"
CELL = "sky130_fd_sc_hd__dfrtp_4"


# READING
def test_rows_are_read_in_order_with_their_lines():
    found = rows.read(CASES / "good.rows")
    assert [(row.use, row.kind, row.arc, row.line) for row in found] == [
        ("typ", "delay", "Q/rising_edge", 2), ("typ", "constraint", "D/hold_rising", 3),
        ("typ", "power", "*", 4), ("hot125", "delay", "*", 5)]


@pytest.mark.parametrize("case, message", [
    ("unknown_cell.rows", ":2: unknown cell sky130_fd_sc_hd__nokit_1"),
    ("unknown_use.rows", ":1: unknown use warm85"),
    ("unknown_kind.rows", ":1: unknown table kind noise"),
    ("unknown_method.rows", ":1: delay tables have no method ccs"),
    ("unknown_arc.rows", ":1: sky130_fd_sc_hd__dfrtp_4 has no constraint arc D/setup_falling"),
    ("garbled_short.rows", ":1: garbled row"),
    ("garbled_commas.rows", ":1: garbled row"),
    ("duplicate.rows", ":2: the row is listed twice (first on line 1)"),
    ("sigma.rows", ":1: sigma tables are not built yet"),
    ("undescribed.rows", ":1: sky130_fd_sc_hd__sdfxtp_1 has no delay arc Q/rising_edge; it has none"),
    ("empty.rows", "no rows"),
])
def test_a_bad_row_stops_the_read_and_is_named(case, message):
    with pytest.raises(rows.RowsError) as error:
        rows.read(CASES / case)
    assert message in str(error.value)
    assert case in str(error.value)


def test_a_missing_file_fails():
    with pytest.raises(rows.RowsError, match="No such file"):
        rows.read(CASES / "absent.rows")


# SELECTION
def test_selection_at_a_use_takes_only_its_rows():
    found = rows.read(CASES / "good.rows")
    typ = rows.selections(found, "typ")[CELL]
    assert typ.delay == {"Q/rising_edge"} and typ.constraint == {"D/hold_rising"} and typ.power
    hot = rows.selections(found, "hot125")[CELL]
    assert hot.delay == {"Q/rising_edge", "Q/clear"} and not hot.constraint and not hot.power
    with pytest.raises(rows.RowsError, match="no row is at use cold-40"):
        rows.selections(found, "cold-40")
    assert rows.selections(found, "cold-40", empty=True) == {}


def test_the_ci_sample_reads_and_gives_every_sampled_cell_all_three_uses():
    found = rows.read(rows.CI_ROWS)
    for cell in rows.cells_of(found):
        assert {row.use for row in found if row.cell == cell} == {"typ", "hot125", "cold-40"}


# WRITTEN TABLES
def test_a_row_whose_table_is_written_passes_and_one_that_is_not_fails(tmp_path):
    sample = tmp_path / "sample.rows"
    sample.write_text(f"{CELL} typ delay Q/rising_edge nominal\n{CELL} typ constraint D/hold_rising nominal\n"
                      f"{CELL} typ delay Q/clear nominal\n{CELL} typ power * nominal\n")
    faults = rows.check_written(rows.read(sample), {"typ": CASES / "written.lib"})
    assert faults == [f"line 3: {CELL} typ delay Q/clear nominal: not written (no tables of Q/clear)",
                      f"line 4: {CELL} typ power * nominal: not written (no internal_power on RESET_B)"]


def test_a_left_out_arc_passes_only_where_pending_lists_it_at_that_use(tmp_path):
    sample = tmp_path / "sample.rows"
    sample.write_text(f"{CELL} typ delay Q/clear nominal\n")
    found = rows.read(sample)
    libraries = {"typ": CASES / "written.lib"}
    assert rows.check_written(found, libraries, {f"{CELL}/Q/clear": "left out at typ: misses by 3 ps"}) == []
    assert len(rows.check_written(found, libraries, {f"{CELL}/Q/clear": "left out at hot125"})) == 1
    assert len(rows.check_written(found, libraries, {})) == 1


def test_a_row_at_a_use_without_its_library_fails(tmp_path):
    sample = tmp_path / "sample.rows"
    sample.write_text(f"{CELL} cold-40 delay Q/rising_edge nominal\n")
    faults = rows.check_written(rows.read(sample), {"cold-40": tmp_path / "cold-40.lib"})
    assert len(faults) == 1 and "the library of cold-40 is missing" in faults[0]


def test_the_stage_fails_on_a_row_that_is_not_written(tmp_path):
    (tmp_path / "typ.lib").write_text((CASES / "written.lib").read_text())
    sample = tmp_path / "sample.rows"
    sample.write_text(f"{CELL} typ delay Q/rising_edge nominal\n")
    assert rows.main([str(sample), "--libs", str(tmp_path)]) == 0
    sample.write_text(f"{CELL} typ delay * nominal\n")
    assert rows.main([str(sample), "--libs", str(tmp_path)]) == 1


# CONFIGURATION
def test_the_configuration_must_judge_exactly_the_sampled_cells(tmp_path):
    found = rows.read(CASES / "good.rows")
    config = tmp_path / "sample.toml"
    config.write_text(f'[library]\ncells = ["{CELL}"]\n')
    assert rows.check_config(found, config) == []
    config.write_text(f'[library]\ncells = ["{CELL}", "sky130_fd_sc_hd__dlxtn_1"]\n')
    assert rows.check_config(found, config) == [f"{config} judges sky130_fd_sc_hd__dlxtn_1, which no row samples"]
    config.write_text('[library]\ncells = []\n')
    assert rows.check_config(found, config) == [f"{config} does not judge {CELL}, which the rows sample"]
    config.write_text('[library\n')
    assert len(rows.check_config(found, config)) == 1
