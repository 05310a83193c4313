import hashlib
import json
import math
import os
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import catalogue, constraint, corners, kitlib, liberty, model, power, rows, tables
from .deck import OPTIONS, Deck, DeckError, parse_assignment, pwl, schedule, seconds, spice_number, stop_time, template
from .errors import JetlvfError
from .run import progress, run_decks

ROOT = Path(__file__).resolve().parent.parent
MODELS = "libs.tech/combined/sky130.lib.spice"
NETLISTS = ROOT / "netlists"
CALIBRATION_GAP_NS = 20.0
SETTLE_BAND = 0.01              # an output has settled within 1 % of the supply of its rail
GAP_FACTOR = 1.25               # gap after a step, as a multiple of its calibrated settle time
DWELL_FACTOR = 2.0              # least gap after each prepare step from the capture on,
DWELL_FLOOR_NS = 0.3            # as a multiple of the cell's response at this load, plus a floor
MAX_STEP_NS = 0.01              # see the timestep study in doc/method.rst
MIN_STEP_NS = 0.0005
STEPS_PER_SLEW = (25, 12, 8)    # candidate shares of the output slew, finest first; the study picks one
LEVEL_BAND = 0.10               # output within 10 % of its rail before and after an edge
STUDY_AGREE_PCT = 0.5
STUDY_AGREE_PS = 0.2
SEARCH_RUNS = 20                # runs of a typical constraint search, to balance decks
ROUND_LIMIT = 16                # rounds after the first; the constraint flow needs at most eight

EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class CharError(JetlvfError):
    pass


# EDGES AND POINTS
@dataclass
class Edge:
    cell: str
    arc: dict
    output: str                     # rise or fall
    start: dict
    prepare: list
    sides: list                     # extra prepare steps, one list a side state
    measured: tuple                 # (pin, level)
    index_1: list                   # input slews, ns
    index_2: list                   # loads, pF
    values: dict = field(default_factory=dict)       # (slew, load) -> (delay, transition)
    failed: list = field(default_factory=list)
    probes: list = field(default_factory=list)
    spread: float = 0.0             # largest delay difference between side states, ns
    raw: dict = field(default_factory=dict)          # (slew, load, side) -> (delay, transition)
    added: list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.arc['related_pin']}_{self.arc['pin']}_{self.arc['timing_type']}_{self.output}"

    @property
    def pin(self):
        return self.arc["pin"]


@dataclass
class Point:
    key: str
    edge: Edge | None
    slew: float
    load: float
    step: float = 0.0
    marker: object = None          # the measured Event, or the pin of a capacitance point
    side: int = 0
    share: int = 0                 # steps a calibrated output slew, where the point sets its own
    window: float = 0.0            # ns of supply charge from the measured edge's start


def interpolate(pairs, load):
    """Linear in load between calibrated (load, value) pairs, clamped below and scaled above."""
    loads = [item[0] for item in pairs]
    values = [item[1] for item in pairs]
    if load <= loads[0]:
        return values[0]
    if load >= loads[-1]:
        return values[-1] * load / loads[-1]
    k = tables.interval(loads, load)
    u = (load - loads[k]) / (loads[k + 1] - loads[k])
    return values[k] + u * (values[k + 1] - values[k])


class Bench:
    """Stimulus timing and deck text for one cell at one use."""

    def __init__(self, entry, use, kit, netlist):
        self.entry = entry
        self.use = use
        self.kit = kit
        self.netlist = netlist
        self.thresholds = kitlib.thresholds(kit.header)
        self.settle = None          # {(edge, side, step): {output: (load, settle ns) pairs}} from calibration
        self.supply = None          # {(edge, side): (load, supply settle ns) pairs} of the measured edge
        self.quiet = None           # gap after a step that moves no output, ns
        self.response = None        # (load, half sharp ramp + delay + slew ns) pairs, slowest measured edge
        self.slews = None           # (load, output slew ns) pairs from calibration
        self.steps_per_slew = None  # chosen by the timestep study
        self.power = None           # power.PowerRun, whose leakage turns supply charge into energy
        self.state_nodes = constraint.state_nodes(entry, Path(netlist).read_text(), str(netlist))

    # TIMING
    def ramp(self, slew, edge="rise"):
        return self.thresholds.full_ramp(slew, edge)

    def gap(self, edge, side, number, load):
        """Time after step 'number' of a side state's sequence: its outputs' settle time, or the quiet gap."""
        if self.settle is None:
            return CALIBRATION_GAP_NS
        moved = self.settle.get((edge.name, side, number), {})
        longest = max((interpolate(pairs, load if output == edge.pin else self.first_load)
                       for output, pairs in moved.items()), default=0.0)
        return max(self.quiet, GAP_FACTOR * longest)

    def held_from(self, edge, side, count):
        """First prepare step followed by the dwell: the last one that moves an output, else the last one."""
        if self.settle is None:
            return 0
        moving = [number for number in range(count) if self.settle.get((edge.name, side, number))]
        return moving[-1] if moving else count - 1

    def dwell(self, load):
        """Gap after each prepare step from the last capture on.

        Some internal nodes creep for tens of ns after a capture (dfrtp_4's master feedback node with
        CLK high), so a measured delay depends on the time since then. Those gaps are held at the
        first landing's window.
        """
        if self.response is None:
            return CALIBRATION_GAP_NS
        return DWELL_FACTOR * interpolate(self.response, load) + DWELL_FLOOR_NS

    def step(self, load, steps_per_slew=None):
        """Largest time step: a share of the expected output slew at this load, at most 10 ps."""
        if self.settle is None:
            return MAX_STEP_NS
        share = steps_per_slew or self.steps_per_slew
        if share is None:
            raise CharError(f"{self.entry.name}: no time step chosen before the grid")
        slew = interpolate(self.slews, load)
        return min(MAX_STEP_NS, max(MIN_STEP_NS, slew / share))

    def sharp(self):
        return self.ramp(self.fastest_slew)

    def sequence(self, edge, side, slew, load):
        """Events of one point: the prepare and side steps at the sharp slew, then the measured edge."""
        steps = edge.prepare + edge.sides[side]
        held = self.held_from(edge, side, len(steps))
        timed = []
        for number, step in enumerate(steps):
            pin, level = parse_assignment(step, self.entry.name)
            gap = self.gap(edge, side, number, load)
            if number >= held:
                gap = max(gap, self.dwell(load))
            timed.append((pin, level, self.sharp(), gap))
        pin, level = edge.measured
        timed.append((pin, level, self.ramp(slew), max(self.gap(edge, side, len(steps), load),
                                                       self.supply_gap(edge, side, load))))
        return schedule(timed)

    def moving(self, edge):
        """How many outputs the measured edge moves, the same in every side state."""
        counts = set()
        for side in range(len(edge.sides)):
            moved = self.settle.get((edge.name, side, len(edge.prepare) + len(edge.sides[side])), {})
            if edge.pin not in moved:
                raise CharError(f"{self.entry.name}: the calibration does not see {edge.name} move {edge.pin} "
                                f"in side state {side}")
            counts.add(len(moved))
        if len(counts) != 1:
            raise CharError(f"{self.entry.name}: {edge.name} moves {' or '.join(map(str, sorted(counts)))} outputs "
                            f"in different side states")
        return counts.pop()

    def supply_gap(self, edge, side, load):
        """Time the supply takes to settle after the measured edge, interpolated in load, or 0 before calibration."""
        if self.supply is None:
            return 0.0
        pairs = self.supply.get((edge.name, side))
        if pairs is None:
            raise CharError(f"{self.entry.name}: no supply settle time of {edge.name} side state {side}")
        return interpolate(pairs, load)

    # DECK TEXT
    def alters(self, start, events, loads):
        lines = []
        for pin in self.entry.inputs:
            if pin not in start:
                raise CharError(f"{self.entry.name}: stimulus gives no start level for {pin}")
            vector = pwl(start[pin], [e for e in events if e.pin == pin], self.use.vdd)
            lines.append(f"alter v{pin.lower()} pwl = [ {vector} ]")
        for pin in self.entry.outputs:
            lines.append(f"alter cl{pin.lower()} = {spice_number(loads[pin] * 1e-12)}")
        return "\n".join(lines)

    def key(self, prefix, *parts):
        """A measurement name fixed by what the point is, so that a block's text does not depend on its neighbours."""
        digest = hashlib.sha1(repr((prefix, *parts)).encode()).hexdigest()[:12]
        return f"{prefix}{digest}"

    def edge_point(self, edge, slew, load, prefix="p", step_scale=1.0, side=0, settling=False, steps_per_slew=None):
        start = dict(edge.start)
        events, stop = self.sequence(edge, side, slew, load)
        measured = events[-1]
        key = self.key(prefix, edge.name, side, slew, load, step_scale, steps_per_slew)
        out = edge.pin
        vdd = self.use.vdd
        direction = edge.output
        t = self.thresholds
        low = getattr(t, f"slew_lower_{direction}") / 100 * vdd
        high = getattr(t, f"slew_upper_{direction}") / 100 * vdd
        first, second = (low, high) if direction == "rise" else (high, low)
        measured_direction = "rise" if measured.level else "fall"
        fraction = getattr(t, f"input_{measured_direction}") / 100
        if not measured.level:
            fraction = 1 - fraction
        input_time = measured.start + fraction * measured.ramp
        output_level = getattr(t, f"output_{direction}") / 100 * vdd
        td = seconds(measured.start)
        step = self.step(load, steps_per_slew) * step_scale

        # delays and slews are measured as differences, because echo keeps six digits
        end = stop - 2 * step
        measures = [
            f"meas tran {key}_pre find v({out}) at={td}",
            f"meas tran {key}_delay trig at={seconds(input_time)} "
            f"targ v({out}) val={spice_number(output_level)} {direction}=1 td={td}",
            f"meas tran {key}_slew trig v({out}) val={spice_number(first)} {direction}=1 td={td} "
            f"targ v({out}) val={spice_number(second)} {direction}=1 td={td}",
            f"meas tran {key}_end find v({out}) at={seconds(end)}",
        ]
        names = [f"{key}_{name}" for name in ("pre", "delay", "slew", "end")]
        for other in self.entry.outputs:
            if other != out:
                for name, at in (("pre", td), ("end", seconds(end))):
                    measures.append(f"meas tran {key}_{other.lower()}_{name} find v({other}) at={at}")
                    names.append(f"{key}_{other.lower()}_{name}")
        for supply in power.SUPPLIES:
            measures.append(f"meas tran {key}_{supply} integ i({supply}) from={td} to={seconds(end)}")
            names.append(f"{key}_{supply}")
        if settling:
            settle_measures, settle_names = self.settle_measures(key, events, stop, step)
            supply_measures, supply_names = power.settle_measures(key, out, measured.start, end - measured.start)
            measures += settle_measures + supply_measures
            names += settle_names + supply_names
        loads = {pin: self.first_load for pin in self.entry.outputs}
        loads[out] = load
        text = template("point.sp").substitute(
            label=f"{edge.name} side {side} slew {slew} load {load}", key=key,
            alters=self.alters(start, events, loads),
            step=seconds(step), stop=seconds(stop_time(stop)),
            measures="\n".join(measures + [f'echo "{name} = $&{name}" >> {{results}}' for name in names]))
        point = Point(key, edge, slew, load, step, measured, side, steps_per_slew or 0, end - measured.start)
        return point, text

    def settle_measures(self, key, events, stop, step):
        """Each output's level before and after every step, and when it came within SETTLE_BAND of a rail."""
        vdd = self.use.vdd
        ends = [event.start for event in events[1:]] + [stop]
        measures, names = [], []
        for number, (event, end) in enumerate(zip(events, ends)):
            for output in self.entry.outputs:
                name = f"{key}_{number}_{output.lower()}"
                node = f"v({output})"
                td = seconds(event.start)
                measures += [f"meas tran {name}_b find {node} at={td}",
                             f"meas tran {name}_a find {node} at={seconds(end - 2 * step)}",
                             f"meas tran {name}_r when {node}={spice_number((1 - SETTLE_BAND) * vdd)} rise=1 td={td}",
                             f"meas tran {name}_f when {node}={spice_number(SETTLE_BAND * vdd)} fall=1 td={td}"]
                names += [f"{name}_{part}" for part in "barf"]
        return measures, names

    def read_settling(self, point, values, where):
        """{(step number, output): settle ns} for the outputs that each step moves."""
        vdd = self.use.vdd
        events, stop = self.sequence(point.edge, point.side, point.slew, point.load)
        ends = [event.start for event in events[1:]] + [stop]
        settled = {}
        for number, (event, end) in enumerate(zip(events, ends)):
            for output in self.entry.outputs:
                name = f"{point.key}_{number}_{output.lower()}"
                before, after = values.get(f"{name}_b"), values.get(f"{name}_a")
                for level, when in ((before, "before"), (after, "after")):
                    if level is None or min(abs(level), abs(level - vdd)) > LEVEL_BAND * vdd:
                        raise CharError(f"{where}: {output} is not at a rail {when} step {number + 1}")
                if abs(after - before) < vdd / 2:
                    continue
                crossing = values.get(f"{name}_r" if after > before else f"{name}_f")
                if crossing is None or crossing * 1e9 > end:
                    raise CharError(f"{where}: {output} does not settle within {CALIBRATION_GAP_NS} ns "
                                    f"after step {number + 1}")
                settled[(number, output)] = crossing * 1e9 - event.start
        return settled

    def read_supply_settling(self, point, values, where):
        """Time after the measured edge's start at which the supply has settled, in ns."""
        try:
            return power.supply_settled(values, point.key, point.window, self.use.vdd, point.load * 1e-12,
                                        point.edge.output == "rise", where)
        except power.PowerError as error:
            raise CharError(str(error)) from None

    def read_edge_point(self, point, values):
        """Delay and transition of a point in ns and its internal energy, or None with the reason.

        The energy is None until the leakage block has been read.
        """
        key = point.key
        got = {name: values.get(f"{key}_{name}") for name in ("pre", "delay", "slew", "end")}
        missing = [name for name, value in got.items() if value is None]
        if missing:
            return None, f"measure {', '.join(missing)} failed"
        vdd = self.use.vdd
        rising = point.edge.output == "rise"
        start_rail, end_rail = (0.0, vdd) if rising else (vdd, 0.0)
        if abs(got["pre"] - start_rail) > LEVEL_BAND * vdd:
            return None, f"output at {got['pre']:.3f} V before the edge, not at its rail"
        if abs(got["end"] - end_rail) > LEVEL_BAND * vdd:
            return None, f"output at {got['end']:.3f} V at the end, not at its rail"
        if got["slew"] <= 0:
            return None, f"output slew measured as {got['slew']:.4g} s"
        energy = None
        if self.power is not None and self.power.leakage:
            energy, reason = self.power.edge_energy(point, values)
            if energy is None:
                return None, reason
        return (got["delay"] * 1e9, got["slew"] * 1e9 / self.thresholds.slew_derate, energy), None

    def capacitance_point(self, pin, spec, slew):
        start = dict(spec["start"])
        prepared = dict(start)
        for step in spec.get("prepare", []):
            name, level = parse_assignment(step, self.entry.name)
            prepared[name] = level
        level = prepared[pin]

        # every step is at the first load, where the quiet gap covers any calibrated output edge
        gap = CALIBRATION_GAP_NS if self.settle is None else self.quiet
        timed = [(*parse_assignment(step, self.entry.name), self.sharp(), gap) for step in spec.get("prepare", [])]
        timed += [(pin, 1 - level, self.ramp(slew), gap), (pin, level, self.ramp(slew), gap)]
        events, stop = schedule(timed)
        measured = events[-2:]
        key = self.key("c", pin, slew)
        measures = []
        for event in measured:
            edge = "rise" if event.level else "fall"
            measures.append(f"meas tran {key}_{edge} integ i(v{pin.lower()}) "
                            f"from={seconds(event.start)} to={seconds(event.start + event.ramp)}")
            measures.append(f'echo "{key}_{edge} = $&{key}_{edge}" >> {{results}}')
        loads = {name: self.first_load for name in self.entry.outputs}
        text = template("point.sp").substitute(
            label=f"capacitance {pin}", key=key, alters=self.alters(start, events, loads),
            step=seconds(self.step(self.first_load)), stop=seconds(stop_time(stop)), measures="\n".join(measures))
        return Point(key, None, slew, self.first_load), text

    def read_capacitance(self, point, values):
        rise = values.get(f"{point.key}_rise")
        fall = values.get(f"{point.key}_fall")
        if rise is None or fall is None:
            return None, "charge measure failed"
        # the source delivers the rising edge's charge, so ngspice reports it as negative current
        rise_pf = -rise / self.use.vdd * 1e12
        fall_pf = fall / self.use.vdd * 1e12
        if rise_pf <= 0 or fall_pf <= 0:
            return None, f"charge has the wrong sign (rise {rise_pf:.5f} pF, fall {fall_pf:.5f} pF)"
        return (rise_pf, fall_pf), None

    # DECK
    def deck(self):
        sources = "\n".join(f"v{pin.lower()} {pin} 0 pwl(0 0 1 0)" for pin in self.entry.inputs)
        sources += "\n" + constraint.holder_lines(self.state_nodes, self.entry) + "\n" + constraint.step_sources()
        loads = "\n".join(f"cl{pin.lower()} {pin} 0 1f" for pin in self.entry.outputs)
        fields = {
            "cell": self.entry.name, "use": self.use.name, "models": str(catalogue.kit_root() / MODELS),
            "section": self.use.section, "netlist": str(self.netlist), "temp": spice_number(self.use.temp),
            "vdd": spice_number(self.use.vdd), "options": OPTIONS, "sources": sources,
            "ports": " ".join(self.entry.ports), "loads": loads,
        }
        return Deck(self.entry.name, self.use.name, template("common.sp"), fields, self.netlist,
                    fields["models"])


# FLOW
def edges_of(entry, kit):
    edges = []
    for arc in entry.arcs:
        for spec in arc.get("edge", []):
            kind_delay, kind_transition = EDGE_TABLES[spec["output"]]
            index = kit.index_values(entry.name, arc["pin"], arc["related_pin"], arc["timing_type"], kind_delay)
            other = kit.index_values(entry.name, arc["pin"], arc["related_pin"], arc["timing_type"], kind_transition)
            if index != other:
                raise CharError(f"{entry.name} {arc['related_pin']} to {arc['pin']}: the kit's {kind_delay} and "
                                f"{kind_transition} tables have different index values")
            pin, level = parse_assignment(spec["measured"], entry.name)
            sides = [list(side) for side in spec.get("sides", [[]])]
            if not sides:
                raise CharError(f"{entry.name} {arc['related_pin']} to {arc['pin']}: sides lists no side state")
            edges.append(Edge(entry.name, arc, spec["output"], dict(spec["start"]), list(spec.get("prepare", [])),
                              sides,
                              (pin, level), list(index[0]), list(index[1])))
    if not edges:
        raise CharError(f"{entry.name}: the catalogue gives no arcs to characterise yet")
    return edges


def calibration(settle, slews, responses, first_load):
    """Settle pairs by step and output, the quiet gap, the fastest output slew and slowest response at each load.

    A step must move the same outputs at both loads. The quiet gap, which follows a step that
    moves no output, covers the slowest calibrated output edge at the first load.
    """
    moving = {}
    for (edge, side, number, output), pairs in settle.items():
        if len(pairs) != 2:
            raise CharError(f"{edge} side state {side}: step {number + 1} moves {output} at one load only")
        moving.setdefault((edge, side, number), {})[output] = sorted(pairs)
    if not moving:
        raise CharError("calibration found no step that moves an output")
    quiet = GAP_FACTOR * max(interpolate(pairs, first_load) for outputs in moving.values()
                             for pairs in outputs.values())
    fastest, slowest_response = {}, {}
    for load, slew in slews:
        fastest[load] = min(fastest.get(load, math.inf), slew)
    for load, response in responses:
        slowest_response[load] = max(slowest_response.get(load, 0.0), response)
    return moving, quiet, sorted(fastest.items()), sorted(slowest_response.items())


def slowest_spread(measured):
    delays = [got[0] for _, got in measured]
    return max(delays) - min(delays)


def slowest(values):
    """Element-wise maximum over side states: the slowest delay, the slowest slew and the largest energy.

    A column that any state left unmeasured (energy before the leakage is read) stays None.
    """
    if not values:
        raise CharError("no side state to pick the slowest from")
    columns = [[value[column] for value in values] for column in range(len(values[0]))]
    return tuple(None if None in column else max(column) for column in columns)


BLOCK_KINDS = {
    "calibration": "calibration", "study": "study", "grid": "grid", "probe": "probe", "refine": "refinement",
    "capacitance": "capacitance", "leakage": "leakage", "power": "power",
    "cline": "constraint lines", "cgrid": "constraint grid", "cprobe": "constraint probe",
    "crefine": "constraint refinement", "cstudy": "constraint step study", "cnoise": "constraint noise study",
    "creference": "constraint reference study", "cstate": "constraint start state", "playback": "playback",
}


def block_kind(name):
    """The kind of a block from its name: its leading letters, and a delay probe of a refinement round."""
    prefix = re.match(r"[a-z]*", name).group(0)
    if prefix == "probe" and "_" in name:
        return "refinement"
    return BLOCK_KINDS.get(prefix, prefix)


def table_points(items):
    """Distinct points of a block: side states of one slew and load count once."""
    return len({(point.edge.name if point.edge else point.marker, point.slew, point.load) for point, _ in items})


def block_row(name, items):
    """The sample row that a block is charged to: its kind and arc, or shared for the blocks every use runs."""
    if block_kind(name) in ("calibration", "study", "capacitance"):
        return "shared"
    point = items[0][0]
    if isinstance(point, constraint.SearchPoint):
        return f"constraint {arc_item(point.constraint.arc)}"
    if isinstance(point, power.PowerPoint):
        return "power *"
    return "shared" if point.edge is None else f"delay {arc_item(point.edge.arc)}"


def arc_item(arc):
    return f"{arc['pin']}/{arc['timing_type']}"


def block_weight(items):
    """Expected runs of a block: a constraint search takes about twenty."""
    return sum(SEARCH_RUNS * len(point.constraint.captures) if isinstance(point, constraint.SearchPoint) else 1
               for point, _ in items)


def run_blocks(bench, blocks, jobs, records=None):
    """Run named groups of points as cached blocks, spread over as many decks as there are workers."""
    blocks = [(name, items) for name, items in blocks if items]
    if not blocks:
        return {}
    workers = max(1, min(jobs or os.cpu_count() or 1, len(blocks)))
    loads = [0] * workers
    decks = [bench.deck() for _ in range(workers)]
    for name, items in sorted(blocks, key=lambda block: -block_weight(block[1])):
        lightest = loads.index(min(loads))
        decks[lightest].add(name, "\n".join(text for _, text in items), kind=block_kind(name),
                            points=table_points(items), row=block_row(name, items))
        loads[lightest] += block_weight(items)
    merged = {}
    for results in run_decks(workers, decks, log=progress, records=records):
        for values in results.values():
            merged.update(values)
    return merged


class CellRun:
    """One cell at one use. Calibration, the timestep study and the capacitance always cover every
    arc edge, so that a table comes out the same whichever rows select it."""

    def __init__(self, entry, use, kit, netlist, jobs, selection=None):
        self.entry = entry
        self.use = use
        self.kit = kit
        self.bench = Bench(entry, use, kit, netlist)
        self.jobs = jobs
        self.selection = selection or rows.Selection.every(entry)
        self.all_edges = edges_of(entry, kit)
        self.edges = [edge for edge in self.all_edges if self.selection.wants("delay", arc_item(edge.arc))]
        self.bench.fastest_slew = min(min(edge.index_1) for edge in self.all_edges)
        self.bench.first_load = min(edge.index_2[0] for edge in self.all_edges)
        self.power = power.PowerRun(entry, use, kit, self.bench) if self.selection.power else None
        self.capacitance = {}
        self.study = []
        self.study_candidates = []
        self.left_out = []
        self.records = []
        self.constraints = [table for table in constraint.constraints_of(entry, kit)
                            if self.selection.wants("constraint", arc_item(table.arc))]
        self.search = None
        self.constraint_run = None

    def numbered_edges(self):
        """The sampled edges with their place among all the cell's edges, which names their blocks."""
        sampled = {id(edge) for edge in self.edges}
        return [(number, edge) for number, edge in enumerate(self.all_edges) if id(edge) in sampled]

    # CALIBRATION
    def calibrate(self):
        """Settle time of every output after every step of every side state, at the first and last load."""
        items = []
        for edge in self.all_edges:
            for side in range(len(edge.sides)):
                for load in (edge.index_2[0], edge.index_2[-1]):
                    items.append(self.bench.edge_point(edge, self.bench.fastest_slew, load, prefix="k", side=side,
                                                       settling=True))
        blocks = [(f"calibration{number}", [item for item in items if item[0].edge is edge])
                  for number, edge in enumerate(self.all_edges)]
        values = run_blocks(self.bench, blocks, self.jobs, self.records)
        settle, supply, slews, responses = {}, {}, [], []
        for point, _ in items:
            where = f"{self.entry.name} at {self.use.name}: calibration of {point.edge.name} side state {point.side}"
            got, reason = self.bench.read_edge_point(point, values)
            if got is None:
                raise CharError(f"{where} at {point.load} pF failed: {reason}")
            slews.append((point.load, got[1]))
            responses.append((point.load, self.bench.ramp(point.slew) / 2 + got[0] + got[1]))
            for (number, output), after in self.bench.read_settling(point, values, where).items():
                settle.setdefault((point.edge.name, point.side, number, output), []).append((point.load, after))
            supply.setdefault((point.edge.name, point.side), []).append(
                (point.load, self.bench.read_supply_settling(point, values, f"{where} at {point.load} pF")))
        bench = self.bench
        bench.supply = {key: sorted(pairs) for key, pairs in supply.items()}
        bench.settle, bench.quiet, bench.slews, bench.response = calibration(settle, slews, responses,
                                                                             bench.first_load)

    # GRID AND REFINEMENT
    def grid_items(self, edge, slews, loads):
        return [self.bench.edge_point(edge, slew, load, side=side) for slew in slews for load in loads
                if (slew, load) not in edge.values for side in range(len(edge.sides))]

    def probe_items(self, edge, only=None):
        items = []
        for _, _, x, y in tables.centres(edge.index_1, edge.index_2, only):
            for side in range(len(edge.sides)):
                items.append(self.bench.edge_point(edge, x, y, prefix="q", side=side))
        return items

    def table(self, edge, column):
        return [[edge.values[(x, y)][column] for y in edge.index_2] for x in edge.index_1]

    def collect(self, items, values):
        """Keep the slowest side state of each point; a failed grid point fails its edge."""
        states = {}
        for point, _ in items:
            got, reason = self.bench.read_edge_point(point, values)
            where = "probe at " if point.key.startswith("q") else ""
            if got is None:
                point.edge.failed.append(f"{where}slew {point.slew:.5g} ns, load {point.load:.5g} pF, "
                                         f"side state {point.side}: {reason}")
                continue
            states.setdefault((id(point.edge), point.slew, point.load, point.key[0]), []).append((point, got))
            if point.key.startswith("p"):
                point.edge.raw[(point.slew, point.load, point.side)] = got
        probes = []
        for measured in states.values():
            point, _ = measured[0]
            worst = slowest([got for _, got in measured])
            point.edge.spread = max(point.edge.spread, slowest_spread(measured))
            if point.key.startswith("q"):
                probes.append((point, worst))
            else:
                point.edge.values[(point.slew, point.load)] = worst
        return probes

    def judge(self, edge, probes):
        records = []
        for column, kind in enumerate(EDGE_TABLES[edge.output]):
            table = self.table(edge, column)
            records += tables.judge(kind, edge.index_1, edge.index_2, table,
                                    [(p.slew, p.load, got[column]) for p, got in probes if p.edge is edge])
        return records

    def characterise(self):
        name = f"{self.entry.name} at {self.use.name}"
        progress(f"{name}: calibration")
        self.calibrate()

        progress(f"{name}: timestep study and constraint start states")
        self.study_and_states(self.constraints)
        self.constraint_run = constraint.ConstraintRun(self.search, self.constraints)

        progress(f"{name}: grid, constraint line searches, capacitance and first probes")
        blocks = []
        items, probe_items = [], []
        for number, edge in self.numbered_edges():
            grid = self.grid_items(edge, edge.index_1, edge.index_2)
            probe = self.probe_items(edge)
            blocks += [(f"grid{number}", grid), (f"probe{number}", probe)]
            items += grid
            probe_items += probe
        blocks += self.constraint_run.blocks()
        capacitance_items = self.capacitance_items()
        blocks.append(("capacitance", capacitance_items))
        if self.power:
            blocks += self.power.blocks()
        values = run_blocks(self.bench, blocks, self.jobs, self.records)
        if self.power:
            self.power.read(values)
        self.collect(items, values)
        self.read_capacitances(capacitance_items, values)
        probes = self.collect(probe_items, values)
        self.constraint_run.read(values)

        # delay refinement ends after its verdict round, where it judges no probes and adds nothing
        for round_number in range(1, ROUND_LIMIT):
            items, probe_items, blocks = self.refine_delays(round_number, probes)
            blocks += self.constraint_run.blocks()
            if not blocks:
                break
            progress(f"{name}: round {round_number + 1}")
            values = run_blocks(self.bench, blocks, self.jobs, self.records)
            self.collect(items, values)
            probes = self.collect(probe_items, values)
            self.constraint_run.read(values)
        if not self.constraint_run.done:
            raise CharError(f"{name}: the constraint tables did not finish within their rounds")
        return self.cell()

    def refine_delays(self, round_number, probes):
        """Judge each delay table's probes; the grid and probe items of the next round and their blocks."""
        refine = {}
        for edge in self.edges:
            if edge.failed:
                continue
            records = self.judge(edge, probes)
            if records:
                edge.probes.append(records)
            misses = [r for r in records if r.refine]
            if misses and round_number <= tables.ROUNDS:
                refine[edge.name] = misses
            elif misses:
                record = tables.worst(misses)
                edge.failed.append(f"{record.table} misses its centre probe at slew {record.x:.5g} ns, "
                                   f"load {record.y:.5g} pF by {record.error * 1e3:.2f} ps "
                                   f"({100 * record.error / abs(record.probed):.2f} %) after "
                                   f"{tables.ROUNDS} refinements")
        items, probe_items, blocks = [], [], []
        for number, edge in self.numbered_edges():
            misses = refine.get(edge.name)
            if not misses:
                continue
            old_1, old_2 = list(edge.index_1), list(edge.index_2)
            add_1, add_2 = set(), set()
            for record in misses:
                i = tables.interval(old_1, record.x)
                j = tables.interval(old_2, record.y)
                column = EDGE_TABLES[edge.output].index(record.table)
                along_1, along_2 = tables.axes_to_refine(old_1, old_2, self.table(edge, column), i, j)
                if along_1:
                    add_1.add((old_1[i] + old_1[i + 1]) / 2)
                if along_2:
                    add_2.add((old_2[j] + old_2[j + 1]) / 2)
            edge.index_1 = tables.insert(old_1, add_1)
            edge.index_2 = tables.insert(old_2, add_2)
            edge.added.append({"round": round_number, "index_1": sorted(add_1), "index_2": sorted(add_2)})
            grid = self.grid_items(edge, edge.index_1, edge.index_2)
            items += grid
            probe = self.probe_items(edge, tables.new_cells(old_1, old_2, edge.index_1, edge.index_2))
            probe_items += probe
            blocks += [(f"refine{round_number}_{number}", grid), (f"probe{round_number}_{number}", probe)]
        return items, probe_items, blocks

    # CAPACITANCE
    def capacitance_items(self):
        slew = self.capacitance_slew()
        items = []
        for pin in self.entry.inputs:
            spec = self.entry.capacitance.get(pin)
            if spec is None:
                raise CharError(f"{self.entry.name}: the catalogue gives no capacitance stimulus for {pin}")
            point, text = self.bench.capacitance_point(pin, spec, slew)
            point.marker = pin
            items.append((point, text))
        return items

    def capacitance_slew(self):
        index = self.all_edges[0].index_1
        return index[len(index) // 2]

    def read_capacitances(self, items, values):
        for point, _ in items:
            got, reason = self.bench.read_capacitance(point, values)
            if got is None:
                raise CharError(f"{self.entry.name} at {self.use.name}: capacitance of {point.marker}: {reason}")
            self.capacitance[point.marker] = got

    # TIMESTEP STUDY
    def study_and_states(self, tables):
        """The timestep study and the start state of each given constraint table, in one round."""
        self.search = constraint.SearchBench(self.bench)
        study_items = self.study_items()
        blocks = self.study_blocks(study_items) + constraint.state_blocks(self.search, tables)
        values = run_blocks(self.bench, blocks, self.jobs, self.records)
        self.read_study(study_items, values)
        constraint.read_states(self.search, tables, values)
        return self.search

    def study_items(self):
        """At both grid ends of every edge, each candidate step and a reference ten times finer than the finest.

        The first grid point has the smallest step and the last the largest, which is held at 10 ps.
        """
        items = []
        for edge in self.all_edges:
            for slew, load in ((edge.index_1[0], edge.index_2[0]), (edge.index_1[-1], edge.index_2[-1])):
                fine, text = self.bench.edge_point(edge, slew, load, prefix="s", step_scale=0.1,
                                                   steps_per_slew=STEPS_PER_SLEW[0])
                items.append((fine, "option reltol=1e-4\n" + text + "\noption reltol=1e-3"))
                for share in STEPS_PER_SLEW:
                    items.append(self.bench.edge_point(edge, slew, load, prefix="t", steps_per_slew=share))
        return items

    def study_blocks(self, items):
        return [(f"study{number}", [item for item in items if item[0].edge is edge])
                for number, edge in enumerate(self.all_edges)]

    def read_study(self, items, values):
        """Pick the coarsest candidate step that agrees with the reference at every study point."""
        where = f"{self.entry.name} at {self.use.name}: timestep study"
        got = {}
        for point, text in items:
            result, reason = self.bench.read_edge_point(point, values)
            if result is None:
                raise CharError(f"{where} of {point.edge.name} could not be judged ({reason})")
            share = None if point.key.startswith("s") else point.share
            got[(point.edge.name, point.slew, point.load, share)] = (point, result)
        rows = {share: [] for share in STEPS_PER_SLEW}
        for (edge_name, slew, load, share), (point, coarse) in got.items():
            if share is None:
                continue
            _, fine = got[(edge_name, slew, load, None)]
            for column, kind in enumerate(EDGE_TABLES[point.edge.output]):
                error = abs(coarse[column] - fine[column])
                limit = max(STUDY_AGREE_PCT / 100 * abs(fine[column]), STUDY_AGREE_PS * 1e-3)
                rows[share].append({"edge": edge_name, "table": kind, "slew": slew, "load": load,
                                    "steps_per_slew": share, "step_ps": point.step * 1e3, "coarse_ns": coarse[column],
                                    "fine_ns": fine[column], "error_ps": error * 1e3, "pass": error <= limit})
        passing = [share for share in STEPS_PER_SLEW if all(row["pass"] for row in rows[share])]
        chosen = min(passing) if passing else STEPS_PER_SLEW[0]
        self.bench.steps_per_slew = chosen
        self.study = rows[chosen]
        self.study_candidates = [{"steps_per_slew": share, "pass": share in passing,
                                  "worst_ps": max(row["error_ps"] for row in rows[share])} for share in STEPS_PER_SLEW]

    # LIBERTY CELL
    def cell(self):
        pins = []
        for spec in self.entry.pins:
            pin = model.Pin(spec["name"], spec["direction"], clock=spec.get("clock", False),
                            function=spec.get("function"), state_function=spec.get("state_function"),
                            clock_gate=next((role for role in ("clock", "enable", "out")
                                             if spec.get(f"clock_gate_{role}_pin")), None))
            if pin.direction == "input":
                rise, fall = self.capacitance[pin.name]
                pin.rise_capacitance, pin.fall_capacitance = rise, fall
                pin.capacitance = (rise + fall) / 2
            pins.append(pin)
        by_name = {pin.name: pin for pin in pins}
        arcs = {}
        for edge in self.edges:
            key = (edge.arc["pin"], edge.arc["related_pin"], edge.arc["timing_type"])
            arcs.setdefault(key, []).append(edge)
        for (pin_name, related, timing_type), edges in arcs.items():
            if self.leave_out(edges, pin_name, timing_type):
                continue
            timing = model.Timing(related, timing_type, edges[0].arc.get("timing_sense"), [])
            for edge in edges:
                for column, kind in enumerate(EDGE_TABLES[edge.output]):
                    timing.tables.append(model.Table(kind, list(edge.index_1), list(edge.index_2),
                                                     self.table(edge, column)))
            by_name[pin_name].timings.append(timing)
            if self.power:
                by_name[pin_name].internal_power.append(self.power.output_group(related, edges, self.table,
                                                                                 self.bench.moving))

        # CONSTRAINTS
        groups = {}
        for table in self.constraints:
            groups.setdefault((table.arc["pin"], table.arc["related_pin"], table.arc["timing_type"]), []).append(table)
        for (pin_name, related, timing_type), members in groups.items():
            if self.leave_out(members, pin_name, timing_type):
                continue
            timing = model.Timing(related, timing_type, None, [])
            for table in members:
                timing.tables.append(model.Table(table.table, list(table.index_1),
                                                 None if table.one_axis else list(table.index_2),
                                                 table.table_values()))
            by_name[pin_name].timings.append(timing)

        # LOAD LIMIT
        # Inputs keep the header's default_max_transition. An output's max_capacitance is the load at
        # which its own written transition, driven at that slew, reaches it.
        limit = self.kit.header.attributes.get("default_max_transition")
        if limit is None:
            raise CharError(f"{self.use.kit_lib}: the header has no default_max_transition")
        for pin in pins:
            written = [table for timing in pin.timings for table in timing.tables if table.kind.endswith("_transition")]
            if written:
                pin.max_capacitance = pin_load_limit(written, limit)

        storage = None
        if self.entry.storage:
            attributes = {k: v for k, v in self.entry.storage.items() if k not in ("group", "names")}
            storage = model.Storage(self.entry.storage["group"], tuple(self.entry.storage["names"]), attributes)
        pg_pins = [model.PgPin(p["name"], p["pg_type"], p["name"]) for p in self.entry.pg_pins]
        cell = model.Cell(self.entry.name, catalogue.cell_area(self.entry.name), pg_pins, pins, storage,
                          clock_gating=self.entry.clock_gating)
        if self.power:
            self.power.attach(cell)
        return cell

    def leave_out(self, parts, pin_name, timing_type):
        """Record the failed edges or tables of one timing group; true when the group is left out."""
        failed = [part for part in parts if part.failed]
        for part in failed:
            self.left_out.append({"arc": part.name, "item": f"{self.entry.name}/{pin_name}/{timing_type}",
                                  "reasons": part.failed})
        for part in parts:
            if failed and not part.failed and isinstance(part, constraint.Constraint):
                part.dropped = True
                self.left_out.append({"arc": part.name, "item": f"{self.entry.name}/{pin_name}/{timing_type}",
                                      "reasons": [f"passed, left out with {failed[0].name} of its timing group"]})
        return bool(failed)

    def report(self):
        return {
            "cell": self.entry.name,
            "use": self.use.name,
            "settle_ns": [{"edge": edge, "side": side, "step": number + 1, "output": output, "pairs": pairs}
                          for (edge, side, number), outputs in self.bench.settle.items()
                          for output, pairs in outputs.items()],
            "supply_settle_ns": [{"edge": edge, "side": side, "pairs": pairs}
                                 for (edge, side), pairs in self.bench.supply.items()],
            "quiet_gap_ns": self.bench.quiet,
            "response_ns": self.bench.response,
            "slew_ns": self.bench.slews,
            "capacitance_pf": self.capacitance,
            "power": self.power.report(self.edges, self.bench.moving) if self.power else None,
            "sampled": {"delay": sorted(self.selection.delay), "constraint": sorted(self.selection.constraint),
                        "power": self.selection.power},
            "added": {edge.name: edge.added for edge in self.edges if edge.added},
            "probe_worst": {edge.name: worst_probe(edge) for edge in self.edges if edge.probes},
            "side_spread_ps": {edge.name: edge.spread * 1e3 for edge in self.edges if len(edge.sides) > 1},
            "left_out": self.left_out,
            "study": self.study,
            "steps_per_slew": self.bench.steps_per_slew,
            "study_candidates": self.study_candidates,
            "constraints": [constraint.report(table) for table in self.constraints],
            "constraint_study": self.constraint_run.step_study if self.constraint_run else [],
            "noise_study": self.constraint_run.noise_study if self.constraint_run else [],
            "reference_study": self.constraint_run.reference_study if self.constraint_run else [],
            "sharing_study": self.constraint_run.sharing_study if self.constraint_run else [],
            "blocks": self.records,
        }


def load_limit(table, limit):
    """The load at which a transition table, read at an input slew of 'limit', reaches 'limit'."""
    row = [tables.bilinear(table.index_1, table.index_2, table.values, limit, load) for load in table.index_2]
    if row[0] >= limit:
        return table.index_2[0]
    for k in range(1, len(row)):
        if row[k] >= limit:
            u = (limit - row[k - 1]) / (row[k] - row[k - 1])
            return table.index_2[k - 1] + u * (table.index_2[k] - table.index_2[k - 1])
    return table.index_2[-1]


def pin_load_limit(transition_tables, limit):
    """The least load limit over an output's written transition tables."""
    if not transition_tables:
        raise CharError("no transition table to take a load limit from")
    return min(load_limit(table, limit) for table in transition_tables)


def worst_probe(edge):
    last = edge.probes[-1] if edge.probes else []
    if not last:
        return None
    record = tables.worst(last)
    return {"table": record.table, "slew": record.x, "load": record.y, "error_ps": record.error * 1e3,
            "error_pct": 100 * record.error / abs(record.probed)}


def netlist_path(cell, kind):
    if kind == "extracted":
        path = NETLISTS / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise CharError(f"{cell}: no extracted netlist at {path.relative_to(ROOT)}; run jetlvf extract first")
        return path
    if kind == "plain":
        return plain_netlist(cell)
    raise CharError(f"unknown netlist kind {kind}")


def plain_netlist(cell):
    """The cell's subcircuit cut unchanged from the kit's SPICE into build/netlists/plain."""
    source = catalogue.kit_root() / "libs.ref" / catalogue.LIBRARY / "spice" / f"{catalogue.LIBRARY}.spice"
    try:
        text = source.read_text()
    except OSError as error:
        raise CharError(f"{source}: {error.strerror}") from None
    match = re.search(rf"^\.subckt {cell} .*?^\.ends\s*$", text, re.S | re.M | re.I)
    if not match:
        raise CharError(f"{cell}: no subcircuit in {source}")
    path = ROOT / "build" / "netlists" / "plain" / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    body = f"* {cell}, cut unchanged from $PDK_ROOT/sky130A/libs.ref/{catalogue.LIBRARY}/spice\n{match.group(0)}\n"
    if not path.is_file() or path.read_text() != body:
        path.write_text(body)
    return path


def characterise(cells, use, netlist="extracted", out="build/lib", jobs=None, corners_file=None):
    """Characterise a list of cells, every arc, or {cell: rows.Selection} of a sample, at one use."""
    started = time.monotonic()
    use = corners.load(use, corners_file)
    if use.outside_models:
        progress(f"warning: {corners.flag_message(use)}")
    kit = kitlib.for_use(use)
    chosen = cells if isinstance(cells, dict) else {cell: None for cell in cells}
    runs = []
    for cell, selection in chosen.items():
        entry = catalogue.load(cell)
        runs.append(CellRun(entry, use, kit, netlist_path(cell, netlist), jobs, selection))
    library_cells = [run.characterise() for run in runs]
    comments = [f"Generated by jetlvf char (jetlvf/char.py, jetlvf/liberty.py) from ngspice runs on the {netlist} "
                f"netlists at {use.name}; do not edit by hand."]
    if use.outside_models:
        comments.append(corners.flag_message(use))
    library = model.Library(use.name, library_cells, comments)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    report = {
        "use": use.name, "temp": use.temp, "vdd": use.vdd, "section": use.section,
        "outside_models": use.outside_models, "netlist": netlist,
        "cells": [run.report() for run in runs],
        "seconds": round(time.monotonic() - started, 1),
    }
    write_report(out / f"{use.name}.report.json", report)
    write_text_report(out / f"{use.name}.report.txt", report)
    unconverged = [f"{run.entry.name} {row['edge']} {row['table']} ({row['error_ps']:.3f} ps)"
                   for run in runs for row in run.study if not row["pass"]]
    if unconverged:
        raise CharError(f"the timestep study at {use.name} disagrees by more than {STUDY_AGREE_PCT} % or "
                        f"{STUDY_AGREE_PS} ps: {'; '.join(unconverged)}; no library written")
    liberty.write_library(library, use, kit.header, out / f"{use.name}.lib")
    progress(f"wrote {out / (use.name + '.lib')} in {report['seconds']} s")
    return report


def row_costs(records):
    """{row: (runs, CPU s)} of the blocks that ran, by the sample row each is charged to."""
    costs = {}
    for record in records:
        runs, cpu = costs.get(record.get("row") or "shared", (0, 0.0))
        costs[record.get("row") or "shared"] = (runs + len(record["runs"]), cpu + sum(run["cpu_s"] for run in record["runs"]))
    return costs


def block_costs(records):
    """{kind: (blocks, runs, simulated ns, CPU s)} of the blocks that ran, in the order they first ran."""
    costs = {}
    for record in records:
        blocks, runs, simulated, cpu = costs.get(record["kind"], (0, 0, 0.0, 0.0))
        costs[record["kind"]] = (blocks + 1, runs + len(record["runs"]),
                                 simulated + sum(run["sim_ns"] for run in record["runs"]),
                                 cpu + sum(run["cpu_s"] for run in record["runs"]))
    return costs


def write_report(path, report):
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(report, indent=1, default=str) + "\n")
    temporary.replace(path)


def write_text_report(path, report):
    lines = ["Use", "", "| use | temperature (C) | VDD (V) | models | inside the models' range |",
             "| --- | --- | --- | --- | --- |",
             f"| {report['use']} | {report['temp']} | {report['vdd']} | {report['section']} | "
             f"{'no' if report['outside_models'] else 'yes'} |", ""]
    for cell in report["cells"]:
        lines += [f"Cell {cell['cell']}", ""]
        lines += ["| arc edge | worst centre probe (ps) | (%) | points added |", "| --- | --- | --- | --- |"]
        for edge, worst in cell["probe_worst"].items():
            added = "; ".join(f"round {a['round']}: slew {a['index_1']} load {a['index_2']}"
                              for a in cell["added"].get(edge, []))
            lines.append(f"| {edge} | {worst['error_ps']:.2f} | {worst['error_pct']:.2f} | {added or 'none'} |")
        lines += ["", "| pin | rise capacitance (pF) | fall capacitance (pF) |", "| --- | --- | --- |"]
        for pin, (rise, fall) in cell["capacitance_pf"].items():
            lines.append(f"| {pin} | {rise:.6f} | {fall:.6f} |")
        lines += ["", "| arc edge | side state | supply settled after the edge's start (load pF: ns) |",
                  "| --- | --- | --- |"]
        for row in cell["supply_settle_ns"]:
            pairs = ", ".join(f"{load:g}: {after:g}" for load, after in row["pairs"])
            lines.append(f"| {row['edge']} | {row['side']} | {pairs} |")
        if cell["power"]:
            lines += power.report_lines(cell["power"])
        lines += ["", "| timestep study | step (ps) | chosen step (ns) | ten times finer (ns) | difference (ps) | agrees |",
                  "| --- | --- | --- | --- | --- | --- |"]
        for row in cell["study"]:
            lines.append(f"| {row['edge']} {row['table']} | {row['step_ps']:.2f} | {row['coarse_ns']:.5f} | "
                         f"{row['fine_ns']:.5f} | {row['error_ps']:.3f} | {'yes' if row['pass'] else 'no'} |")
        lines += ["", "| largest step, share of the output slew | agrees at every study point | largest difference (ps) |",
                  "| --- | --- | --- |"]
        for row in cell["study_candidates"]:
            chosen = " (chosen)" if row["steps_per_slew"] == cell["steps_per_slew"] else ""
            lines.append(f"| 1/{row['steps_per_slew']}{chosen} | {'yes' if row['pass'] else 'no'} | "
                         f"{row['worst_ps']:.3f} |")
        if cell["constraints"]:
            lines += ["", "| constraint table | index (kit) | placed, added by refinement | searches | runs a search | "
                          "reference | step near the edges (ps) | worst probe (ps) | (%) | written |",
                      "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
            for table in cell["constraints"]:
                size = f"{len(table['index_1'])}" + ("" if table["index_2"] is None else f" by {len(table['index_2'])}")
                kit = f"{len(table['kit_index_1'])}" + ("" if table["kit_index_2"] is None else f" by {len(table['kit_index_2'])}")
                added = sum(len(item["index_1"]) + len(item["index_2"]) for item in table["added"])
                worst = table["probe_worst"]
                lines.append(f"| {table['table']} | {size} ({kit}) | {len(table['placed'])}, {added} | {table['searches']} | "
                             f"{table['runs'] / max(1, table['searches']):.1f} | {'shared' if table['shared'] else 'own'} | "
                             f"{'10' if table.get('edge_step_ps') is None else format(table['edge_step_ps'], 'g')} | "
                             f"{'-' if worst is None else format(worst['error_ps'], '.2f')} | "
                             f"{'-' if worst is None else format(worst['error_pct'], '.2f')} | "
                             f"{'no' if table['failed'] or table.get('dropped') else 'yes'} |")
            bound = [table for table in cell["constraints"] if table.get("binds")]
            if bound:
                lines += ["", "| clock pulse width | related (ns) | taking a 1 (ps) | taking a 0 (ps) | written, taking a |",
                          "| --- | --- | --- | --- | --- |"]
                for table in bound:
                    for x, binds, found in table["binds"]:
                        lines.append(f"| {table['table']} | {x:.5g} | {found['1'] * 1e3:.2f} | {found['0'] * 1e3:.2f} | "
                                     f"{binds} |")
            for title, key, columns in (
                    ("constraint step study (against 1 ps with reltol 1e-4)", "constraint_study",
                     ("table", "role", "related", "constrained", "edge_step_ps", "error_ps", "tolerance_ps", "pass")),
                    ("constraint noise study (edges moved by 0, 1/3, 2/3 of the step near them)", "noise_study",
                     ("table", "role", "related", "constrained", "edge_step_ps", "spread_ps", "pass")),
                    ("shared reference, own against shared at each kit point", "reference_study", ("table", "related", "constrained", "own_ns", "shared_ns", "pass")),
                    ("constraint with its own reference and with the shared one", "sharing_study", ("table", "related", "constrained", "moved_ps", "pass"))):
                rows_ = cell.get(key) or []
                if not rows_:
                    continue
                lines += ["", f"| {title}: {' | '.join(columns[1:])} |".replace(": ", " | ", 1), "| " + " | ".join("---" for _ in columns) + " |"]
                for row in rows_:
                    lines.append("| " + " | ".join(format(row[c], ".4g") if isinstance(row[c], float) else str(row[c])
                                                   for c in columns) + " |")
        if cell.get("side_spread_ps"):
            lines += ["", "| arc edge | largest delay spread between side states (ps) |", "| --- | --- |"]
            lines += [f"| {edge} | {spread:.2f} |" for edge, spread in cell["side_spread_ps"].items()]
        lines += ["", "| block kind | blocks run | runs | table points | runs a point | simulated ns a run | ngspice CPU s |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
        points = {}
        for record in cell["blocks"]:
            points[record["kind"]] = points.get(record["kind"], 0) + record.get("points", 0)
        for kind, (blocks, runs, simulated, cpu) in block_costs(cell["blocks"]).items():
            lines.append(f"| {kind} | {blocks} | {runs} | {points[kind]} | {runs / max(1, points[kind]):.1f} | "
                         f"{simulated / runs:.2f} | {cpu:.1f} |")
        lines += ["", "| sample row (kind and arc) | runs | ngspice CPU min |", "| --- | --- | --- |"]
        for row, (runs, cpu) in row_costs(cell["blocks"]).items():
            lines.append(f"| {row} | {runs} | {cpu / 60:.2f} |")
        if cell["left_out"]:
            lines += ["", "Left out of the library:"]
            lines += [f"- {item['arc']}: {'; '.join(item['reasons'])}" for item in cell["left_out"]]
        lines.append("")
    path.write_text("\n".join(lines))
