"""One-off constraint searches with today's criteria beside the release library's table and the kit's.

Run from the project's root: python3 bench/criteria.py [-j 8] [--record tests/cases/criteria_points.json]
"""
import argparse
import json
import sys

from jetlvf import catalogue, char, constraint, corners, kitlib, playback
from jetlvf.errors import JetlvfError
from jetlvf.run import progress

RECORD = catalogue.ROOT / "tests" / "cases" / "criteria_points.json"

# use, cell, table, related and constrained slew (ns); the latch holds and clock pulses at their first
# kit point, and the two points where sign-off's arcs check and the old criterion disagreed most
POINTS = [
    ("hot125", "sky130_fd_sc_hd__dlclkp_2", "GATE_CLK_hold_rising_rise_constraint", 0.996055, 0.337166),
    ("typ", "sky130_fd_sc_hd__dfsbp_1", "SET_B_CLK_removal_rising_rise_constraint", 0.5, 1.0),
    ("typ", "sky130_fd_sc_hd__dfrtp_4", "RESET_B_CLK_removal_rising_rise_constraint", 0.01, 0.01),
    ("typ", "sky130_fd_sc_hd__dlclkp_2", "GATE_CLK_hold_rising_rise_constraint", 0.01, 0.01),
    ("typ", "sky130_fd_sc_hd__dlclkp_2", "GATE_CLK_hold_rising_fall_constraint", 0.01, 0.01),
    ("typ", "sky130_fd_sc_hd__dlxtn_1", "D_GATE_N_hold_rising_rise_constraint", 0.01, 0.01),
    ("typ", "sky130_fd_sc_hd__dlxtn_1", "D_GATE_N_hold_rising_fall_constraint", 0.01, 0.01),
    ("typ", "sky130_fd_sc_hd__dfrtp_4", "CLK_CLK_min_pulse_width_rise_constraint", 0.01, None),
    ("typ", "sky130_fd_sc_hd__dfrtp_4", "CLK_CLK_min_pulse_width_fall_constraint", 0.01, None),
    ("typ", "sky130_fd_sc_hd__dfsbp_1", "CLK_CLK_min_pulse_width_rise_constraint", 0.01, None),
    ("typ", "sky130_fd_sc_hd__dfsbp_1", "CLK_CLK_min_pulse_width_fall_constraint", 0.01, None),
    ("typ", "sky130_fd_sc_hd__dlclkp_2", "CLK_CLK_min_pulse_width_fall_constraint", 0.01, None),
    ("typ", "sky130_fd_sc_hd__dlxtn_1", "GATE_N_GATE_N_min_pulse_width_fall_constraint", 0.01, None),
]


def table_value(path, table, x, y):
    """A table of the named Liberty interpolated at (x, y) in ns, or None where it is not written."""
    library = playback.open_library(path)
    try:
        written = playback.written_table(library, playback.time_scale(library), table)
    except playback.MissingTable:
        return None
    return written.interpolate(x, y)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=None)
    parser.add_argument("--record", default=str(RECORD), help="JSON record of the points (default: %(default)s)")
    args = parser.parse_args(argv)

    groups = {}
    for use_name, cell, name, x, y in POINTS:
        groups.setdefault((use_name, cell), {}).setdefault(name, []).append((x, y))
    rows, records, failed = [], [], False
    try:
        for (use_name, cell), wanted in groups.items():
            use = corners.load(use_name)
            kit = kitlib.for_use(use)
            entry = catalogue.load(cell)
            tables = {table.name: table for table in constraint.constraints_of(entry, kit)}
            progress(f"{cell} at {use_name}: {', '.join(wanted)}")
            found = playback.direct_searches(entry, use, kit, "extracted", args.jobs, set(wanted), records, wanted)
            for name, results in found.items():
                for x, y, got, reason, captures in results:
                    old = table_value(char.ROOT / "lib" / f"{use_name}.lib", tables[name], x, y)
                    kit_value = table_value(kit.path, tables[name], x, y)
                    if got is None:
                        failed = True
                        print(f"bench: {cell} {name} at {use_name} ({x}, {y}) failed: {reason}", file=sys.stderr)
                    rows.append({"use": use_name, "cell": cell, "table": name, "related_ns": x, "constrained_ns": y,
                                 "value_ns": None if got is None else got[0], "old_table_ns": old,
                                 "kit_ns": kit_value, "runs": None if got is None else got[2],
                                 "binds": None if captures is None else captures[0],
                                 "captures_ns": None if captures is None else captures[1]})
    except JetlvfError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 2

    def ps(value):
        return "not written" if value is None else f"{value * 1e3:.2f}"

    print("| use | cell | table | related (ns) | constrained (ns) | today's criteria (ps) | release library (ps) | "
          "kit (ps) | capture that binds | each capture (ps) |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    for row in rows:
        each = "-" if row["captures_ns"] is None else \
            ", ".join(f"taking a {capture} {value * 1e3:.2f}" for capture, value in row["captures_ns"].items())
        print(f"| {row['use']} | {row['cell'].split('__')[1]} | {row['table']} | {row['related_ns']:g} | "
              f"{'-' if row['constrained_ns'] is None else format(row['constrained_ns'], 'g')} | "
              f"{'failed' if row['value_ns'] is None else ps(row['value_ns'])} | {ps(row['old_table_ns'])} | "
              f"{ps(row['kit_ns'])} | {row['binds'] or '-'} | {each} |")
    cpu = sum(cost[3] for cost in char.block_costs(records).values())
    print(f"ngspice CPU {cpu / 60:.1f} min in the blocks run here (blocks found in build/cache not counted)")
    if not failed:
        record = {"generator": "bench/criteria.py; generated, do not edit by hand", "points": rows}
        with open(args.record, "w") as handle:
            handle.write(json.dumps(record, indent=1) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
