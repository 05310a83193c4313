import json
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path
from string import Template

import pytest
from liberty.parser import parse_liberty

from jetlvf import catalogue, corners
from jetlvf.deck import parse_assignment

ROOT = catalogue.ROOT
CASES = ROOT / "tests" / "cases"
RECORD = CASES / "criteria_points.json"
USE = "typ"
SLEW_NS = 0.01                  # first grid point of the written tables, and every prepare step
EDGE_NS = 6.0                   # 50 % point of the first edge after the start levels
GAP_NS = 5.0                    # after each prepare step, before the next edge
WINDOW_NS = 5.0                 # simulated after the later searched edge
REFERENCE_NS = 3.0              # offset of a push-out's reference run, far past both ramps
PUSH_OUT = 1.10
BAND = 0.10

# Constraint runs keep the largest step of the characterisation's searches, because the written
# values were found at it.
STEP_PS = 10.0

# "30 % short" moves the offset by 30 % of its size towards the failing side, which is the smaller
# offset for setup, hold, removal and pulse width alike. For a positive value that is 70 % of it,
# and for a negative one 130 %.
SHORT = 0.30

SOURCES = {"CLK": "clk", "D": "data", "GATE": "gate", "GATE_N": "gate", "RESET_B": "reset",
           "SET_B": "set"}      # deck template field of each input's PWL


def short_of(value):
    return value - SHORT * abs(value)


# WRITTEN LIBRARIES
@dataclass
class WrittenLibrary:
    path: Path
    make: str                   # how the library is made, for the failure messages

    def parse(self, cell):
        if not self.path.is_file():
            pytest.fail(f"{self.path} is missing; {self.make}")
        parsed = parse_liberty(self.path.read_text())
        assert str(parsed["time_unit"]).strip('"') == "1ns"
        names = [str(group.args[0]).strip('"') for group in parsed.get_groups("cell")]
        if cell not in names:
            pytest.fail(f"{self.path} has no {cell}; {self.make}")
        return parsed

    def timing(self, parsed, cell, pin, related_pin, timing_type):
        timings = [timing for timing in parsed.get_group("cell", cell).get_group("pin", pin).get_groups("timing")
                   if str(timing["related_pin"]).strip('"') == related_pin
                   and str(timing["timing_type"]).strip('"') == timing_type]
        assert len(timings) == 1, \
            f"{self.path} has {len(timings)} {cell} {pin} {timing_type} groups, not one; {self.make}"
        return timings[0]

    def constraint_value(self, parsed, cell, pin, related_pin, timing_type):
        """The written rise_constraint with both pins at 0.01 ns, in ns."""
        table = self.timing(parsed, cell, pin, related_pin, timing_type).get_group("rise_constraint")
        index_1 = list(table.get_array("index_1")[0])
        index_2 = list(table.get_array("index_2")[0])
        assert SLEW_NS in index_1 and SLEW_NS in index_2, f"{pin} {timing_type}: 0.01 ns is no grid point"
        return float(table.get_array("values")[index_1.index(SLEW_NS)][index_2.index(SLEW_NS)])

    def first_load(self, parsed, cell):
        """Least load of the cell's written delay tables, pF, which the constraint searches put on every output."""
        loads = [float(table.get_array("index_2")[0][0]) for pin in parsed.get_group("cell", cell).get_groups("pin")
                 for timing in pin.get_groups("timing") for table in timing.get_groups("cell_rise")]
        assert loads, f"{self.path} has no cell_rise table of {cell}; {self.make}"
        return min(loads)

    def first_point(self, parsed, cell, pin, related_pin, timing_type, table_name):
        """Slew, load and value of the first grid point of a written delay table."""
        table = self.timing(parsed, cell, pin, related_pin, timing_type).get_group(table_name)
        return (float(table.get_array("index_1")[0][0]), float(table.get_array("index_2")[0][0]),
                float(table.get_array("values")[0][0]))


# JETLVF_RELEASE_LIB_DIR names another folder holding a typ.lib, and a library of a single cell
# serves for that cell's tests, so that the output folder of a 'jetlvf char' run of one cell can
# be checked before the release run lands.
RELEASE = WrittenLibrary(Path(os.environ.get("JETLVF_RELEASE_LIB_DIR", ROOT / "lib")) / "typ.lib",
                         "make it with 'bash tools/release.sh' and commit build/release/typ.lib as lib/typ.lib")


def thresholds(parsed):
    fields = {f"{name}_{direction}": float(parsed[f"{name}_{direction}"])
              for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                           "slew_upper_threshold_pct") for direction in ("rise", "fall")}
    assert float(parsed["slew_derate_from_library"]) == 1.0
    return fields


# CRITERIA RECORD
def recorded(cell, table, related_ns, constrained_ns=None):
    """The typ point of bench/criteria.py's record, which must hold a value."""
    make = "make it with 'python3 bench/criteria.py'"
    if not RECORD.is_file():
        pytest.fail(f"{RECORD} is missing; {make}")
    wanted = (USE, cell, table, related_ns, constrained_ns)
    points = [point for point in json.loads(RECORD.read_text())["points"]
              if (point["use"], point["cell"], point["table"], point["related_ns"], point["constrained_ns"]) == wanted]
    if len(points) != 1 or points[0]["value_ns"] is None:
        pytest.fail(f"{RECORD} has no value for {cell} {table} at {USE} ({related_ns}, {constrained_ns}); {make}")
    return points[0]


# CATALOGUE EDGES
@dataclass
class Stimulus:
    """One catalogue edge of a constraint table, as cells/*.toml gives it."""
    inputs: list
    related_pin: str
    criterion: str
    start: dict
    prepare: list               # (pin, level) steps
    first: tuple
    second: tuple
    output: tuple
    timed: int                  # 1 or 2, the edge a push-out delay is timed from
    nodes: list


def catalogue_edges(cell, table):
    """Every catalogue edge of a table named as the record names it, such as D_GATE_N_hold_rising_rise_constraint."""
    entry = catalogue.load(cell)
    found = []
    for arc in entry.constraints:
        for spec in arc.get("edge", []):
            if f"{arc['pin']}_{arc['related_pin']}_{arc['timing_type']}_{spec['table']}" != table:
                continue
            found.append(Stimulus(
                entry.inputs, arc["related_pin"], spec["criterion"], dict(spec["start"]),
                [parse_assignment(step, cell) for step in spec.get("prepare", [])],
                parse_assignment(spec["first"], cell), parse_assignment(spec["second"], cell),
                parse_assignment(spec["output"], cell), {"first": 1, "second": 2}[spec.get("timed", "second")],
                list(spec.get("nodes", []))))
    assert found, f"{entry.source} has no edge of {table}"
    return found


# DECK
def ramp_ends(centre, fields, direction, slew=SLEW_NS):
    """Start and end of an input ramp whose 50 % point is at 'centre', ns."""
    ramp = slew * 100 / (fields[f"slew_upper_threshold_pct_{direction}"] - fields[f"slew_lower_threshold_pct_{direction}"])
    level = fields[f"input_threshold_pct_{direction}"] / 100
    before = level if direction == "rise" else 1 - level
    return centre - before * ramp, centre + (1 - before) * ramp


def edge(vdd, centre, fields, direction, later="", slew=SLEW_NS):
    """PWL corners of an edge whose 50 % point is at 'centre' ns, moved by 'later', an expression in s."""
    start, end = (f"{time * 1e-9:.6e}" for time in ramp_ends(centre, fields, direction, slew))
    if later:
        start, end = f"{{{start} {later}}}", f"{{{end} {later}}}"
    low, high = (0, vdd) if direction == "rise" else (vdd, 0)
    return f"{start} {low} {end} {high}"


def direction_of(level):
    return "rise" if level else "fall"


def run_deck(tmp_path, cell, deck, load, stimulus, runs, probes):
    """'runs' holds (offset ns, largest step ps, stop ns) for each transient."""
    use = corners.load(USE)
    kit = catalogue.kit_root()
    lines = []
    for number, (offset, step, stop) in enumerate(runs):
        lines += [f"alterparam offset={offset * 1e-9:.6e}", "reset",
                  f"tran {step}p {stop}n 0 {step}p",
                  f"wrdata run{number}.txt {' '.join(probes)}", "destroy all"]
    fields = {"models": kit / "libs.tech" / "combined" / "sky130.lib.spice", "section": use.section,
              "netlist": ROOT / "netlists" / "extracted" / f"{cell}.spice", "temp": f"{use.temp:g}",
              "vdd": use.vdd, "load": f"{load}p", "runs": "\n".join(lines), **stimulus}
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "deck.sp").write_text(Template(deck.read_text()).substitute(fields))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                             env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), stdin=subprocess.DEVNULL)
    output = process.stdout + process.stderr
    (tmp_path / "ngspice.log").write_text(output)
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    assert process.returncode == 0 and not errors, f"ngspice failed in {tmp_path}: {errors[:3]}"
    return [waveforms(tmp_path / f"run{number}.txt", probes) for number in range(len(runs))]


def waveforms(path, probes):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = list(zip(*[[float(value) for value in line.split()] for line in lines[1:] if line.strip()]))
    assert names == ["time"] + [probe.lower() for probe in probes], names
    assert len(columns[0]) > 500, f"{path}: {len(columns[0])} time points"
    return {name: [value * (1e9 if name == "time" else 1) for value in column] for name, column in zip(names, columns)}


# MEASUREMENT
def crossing(wave, node, level, after_ns, direction="rise"):
    """First crossing of 'level' by 'node' in 'direction' after a time, in ns, or None."""
    times, values = wave["time"], wave[node]
    sign = 1 if direction == "rise" else -1
    for k in range(1, len(times)):
        if times[k] > after_ns and sign * values[k - 1] < sign * level <= sign * values[k]:
            return times[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) * (times[k] - times[k - 1])
    return None


def span(wave, node, from_ns, to_ns=float("inf")):
    values = [value for time, value in zip(wave["time"], wave[node]) if from_ns <= time <= to_ns]
    return min(values), max(values)


def level_at(wave, node, at_ns):
    return next(value for time, value in zip(wave["time"], wave[node]) if time >= at_ns)


def ramp_start(wave, node, vdd, after_ns=0.0):
    """Time a source first leaves the level it held at 'after_ns', in ns."""
    times, values = wave["time"], wave[node]
    held = level_at(wave, node, after_ns)
    return next(times[k - 1] for k in range(1, len(times))
                if times[k] > after_ns and abs(values[k] - held) > 1e-6 * vdd)


def within(extremes, rail, vdd):
    low, high = extremes
    return rail - BAND * vdd <= low and high <= rail + BAND * vdd


# CRITERIA
def node_kept(wave, node, start_ns, vdd):
    """Whether a storage node kept the value it held at 'start_ns', and its figures.

    It must stay on its own side of mid-rail to the end of the run and end within 10 % of VDD of its
    rail. Coupling past its own rail, or a dip that turns back before mid-rail, is no upset.
    """
    probe = f"v(xdut.{node})"
    rail = vdd if level_at(wave, probe, start_ns) > vdd / 2 else 0.0
    low, high = span(wave, probe, start_ns)
    end = wave[probe][-1]
    side = low >= vdd / 2 if rail else high <= vdd / 2
    figures = f"{node} held {'high' if rail else 'low'}, {low:.4f} to {high:.4f} V, {end:.4f} V at the end"
    return side and abs(end - rail) <= BAND * vdd, figures


def push_out_delay(wave, vdd, fields, output, level, timed_start, timed_centre):
    """Delay from the timed edge's 50 % point to the output's threshold, in ns, of a run that the push-out
    criterion takes as a move of 'output' to 'level', or None. The output must hold the other rail at the
    timed edge's start, and once within 10 % of its new rail stay there to the end of the run."""
    probe = f"v({output.lower()})"
    direction = direction_of(level)
    rail = level * vdd
    near = rail - BAND * vdd if level else rail + BAND * vdd
    if abs(level_at(wave, probe, timed_start) - (vdd - rail)) > BAND * vdd:
        return None
    output_cross = crossing(wave, probe, fields[f"output_threshold_pct_{direction}"] / 100 * vdd, timed_start, direction)
    arrived = crossing(wave, probe, near, timed_start, direction)
    if output_cross is None or arrived is None or not within(span(wave, probe, arrived), rail, vdd):
        return None
    return output_cross - timed_centre


class EdgeDeck:
    """Runs of one catalogue edge in a deck template of tests/cases.

    The inputs start at the edge's start levels, and each prepare step is played at 0.01 ns with
    GAP_NS after it. The first searched edge follows, and the second comes 'offset' after it. The
    related pin's edges take the related slew and the constrained pin's the constrained slew.
    """

    def __init__(self, cell, stimulus, deck, parsed, slews):
        self.cell = cell
        self.stimulus = stimulus
        self.deck = deck
        self.fields = thresholds(parsed)
        self.vdd = corners.load(USE).vdd
        self.first_ns = EDGE_NS + GAP_NS * len(stimulus.prepare)
        related, constrained = slews
        self.slews = [related if pin == stimulus.related_pin else constrained
                      for pin, _ in (stimulus.first, stimulus.second)]
        self.probes = ([f"v({pin.lower()})" for pin in stimulus.inputs] + [f"v({stimulus.output[0].lower()})"]
                       + [f"v(xdut.{node})" for node in stimulus.nodes])

    def sources(self):
        levels = dict(self.stimulus.start)
        corners_of = {pin: [] for pin in self.stimulus.inputs}
        for number, (pin, level) in enumerate(self.stimulus.prepare):
            assert levels[pin] != level, f"prepare step {pin}={level} finds {pin} at {level} already"
            corners_of[pin].append(edge(self.vdd, EDGE_NS + GAP_NS * number, self.fields, direction_of(level)))
            levels[pin] = level
        for (pin, level), slew, later in zip((self.stimulus.first, self.stimulus.second), self.slews, ("", "+ offset")):
            assert levels[pin] != level, f"searched edge {pin}={level} finds {pin} at {level} already"
            corners_of[pin].append(edge(self.vdd, self.first_ns, self.fields, direction_of(level), later, slew))
            levels[pin] = level
        # A pin that the template ties (dfsbp_1's D) must not move, and its level is checked on the waveform
        named = Template(self.deck.read_text()).get_identifiers()
        for pin in self.stimulus.inputs:
            assert SOURCES[pin] in named or not corners_of[pin], f"{self.deck.name} ties {pin}, which the edge moves"
        return {SOURCES[pin]: " ".join([f"0 {self.stimulus.start[pin] * self.vdd}"] + corners_of[pin])
                for pin in self.stimulus.inputs if SOURCES[pin] in named}

    def run(self, tmp_path, load, offsets):
        runs = [(offset, STEP_PS, self.first_ns + max(offset, 0.0) + WINDOW_NS) for offset in offsets]
        waves = run_deck(tmp_path, self.cell, self.deck, load, self.sources(), runs, self.probes)
        return [Run(self, wave, offset) for wave, offset in zip(waves, offsets)]


class Run:
    """One transient of an EdgeDeck, with the times of its searched edges read back from the waveforms."""

    def __init__(self, bench, wave, offset):
        self.bench = bench
        self.wave = wave
        self.offset = offset
        self.starts, self.centres = [], []
        for (pin, level), centre, slew in zip((bench.stimulus.first, bench.stimulus.second),
                                              (bench.first_ns, bench.first_ns + offset), bench.slews):
            direction = direction_of(level)
            start = ramp_ends(centre, bench.fields, direction, slew)[0]
            measured = crossing(wave, f"v({pin.lower()})", bench.fields[f"input_threshold_pct_{direction}"] / 100
                                * bench.vdd, start - 1e-3, direction)
            assert measured == pytest.approx(centre, abs=1e-3), f"{pin} crosses at {measured} ns, not {centre} ns"
            self.starts.append(start)
            self.centres.append(measured)
        self.window = min(self.starts)
        self.check_levels()

    def check_levels(self):
        """Every input at the start of the window must be where the start levels and prepare steps left it."""
        levels = dict(self.bench.stimulus.start)
        levels.update(self.bench.stimulus.prepare)
        for pin, level in levels.items():
            volts = level_at(self.wave, f"v({pin.lower()})", self.window)
            assert abs(volts - level * self.bench.vdd) < 1e-3, f"{pin} is at {volts:.4f} V at the window's start"

    def delay(self):
        stimulus = self.bench.stimulus
        return push_out_delay(self.wave, self.bench.vdd, self.bench.fields, *stimulus.output,
                              self.starts[stimulus.timed - 1], self.centres[stimulus.timed - 1])

    def verdict(self, reference=None):
        """Whether the run passes the constraint rule, and its figures. A push-out needs the reference delay."""
        bench = self.bench
        pin, level = bench.stimulus.output
        probe = f"v({pin.lower()})"
        low, high = span(self.wave, probe, self.window)
        if bench.stimulus.criterion == "hold_off":
            passed = within((low, high), level * bench.vdd, bench.vdd)
            figures = [f"{pin} {low:.4f} to {high:.4f} V"]
        else:
            delay = self.delay()
            passed = delay is not None and delay <= PUSH_OUT * reference
            shown = "no move" if delay is None else f"{delay * 1e3:.2f} ps ({100 * delay / reference:.1f} %)"
            figures = [f"{pin} {shown}, {low:.4f} to {high:.4f} V, {self.wave[probe][-1]:.4f} V at the end"]
        for node in bench.stimulus.nodes:
            kept, shown = node_kept(self.wave, node, self.window, bench.vdd)
            passed = passed and kept
            figures.append(shown)
        return passed, f"{self.offset * 1e3:.2f} ps: " + ", ".join(figures)
