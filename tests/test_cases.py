import pytest

from jetlvf import catalogue, char, corners, kitlib, pending, playback

CELL = "sky130_fd_sc_hd__dfrtp_4"
PENDING = catalogue.ROOT / "signoff" / "pending"

# Points where a written constraint table once missed a direct search, each as use, table, related
# and constrained slew (ns). hot125 removal missed here by 35.4 ps (5.02 %) on 5e9bf4e, where the
# curve along RESET_B slew dips and bends up between index values 0.01 and 1.255 ns.
MISSES = [("hot125", "RESET_B_CLK_removal_rising_rise_constraint", 0.436, 0.279)]


@pytest.mark.slow
@pytest.mark.parametrize("use_name, table_name, x, y", MISSES)
def test_a_point_that_once_missed_is_within_the_bound_or_its_arc_is_left_out_and_listed(use_name, table_name, x, y):
    """The release library under lib/ against a direct search in ngspice at the point."""
    library = playback.open_library(catalogue.ROOT / "lib" / f"{use_name}.lib")
    use = corners.load(use_name)
    kit = kitlib.for_use(use)
    entry = catalogue.load(CELL)
    table = next(table for table in char.constraint.constraints_of(entry, kit) if table.name == table_name)
    item = f"{CELL}/{table.arc['pin']}/{table.arc['timing_type']}"
    try:
        written = playback.written_table(library, playback.time_scale(library), table)
    except playback.MissingTable:
        rows = {key: reason for _, key, reason in pending.read(PENDING)}
        assert use_name in rows.get(f"left:arc:{item}", ""), f"{item} is not written and not listed at {use_name}"
        return
    found = playback.direct_searches(entry, use, kit, "extracted", None, {table_name}, [], {table_name: [(x, y)]})
    [(_, _, got, reason, _)] = found[table_name]
    assert got is not None, reason
    verdict = playback.compare(written.interpolate(x, y), got[0])
    print(f"{use_name} {table_name} at ({x}, {y}): table {written.interpolate(x, y):.5f} ns, "
          f"direct {got[0]:.5f} ns, {verdict['error_ps']:.2f} ps against {verdict['bound_ps']:.2f} ps")
    assert verdict["pass"]
