import hashlib
import math
from dataclasses import dataclass, field

from . import tables
from .deck import parse_assignment, pwl, schedule, seconds, spice_number, stop_time, template
from .errors import JetlvfError
from .extract import spice_lines

RESOLUTION_PS = 0.25            # bisection stops when the bracket is this narrow
DOUBLINGS = 4
REFERENCE_GAP_NS = 2.0          # reference offset past both full ramps, and the confirming run's shift
MARGIN_NS = 1.0                 # first half-width past both full ramps
AGREE = 0.005                   # reference and confirming run agree within 0.5 %
PUSH_OUT = 1.10                 # passing delay at most 10 % above the reference
BAND = 0.10                     # output and storage nodes within 10 % of the supply of their rail
ROUNDS = 2                      # refinement rounds after placement from the line searches
BOUND_PCT = 5.0                 # a table is kept after its last round when every probe is within
BOUND_PS = 2.0                  # this bound, which the playback gate holds at the validation points
KNEE_MARGIN_NS = 0.001          # a knee nearer than this to either end of its interval is not used
CHUNK = 8                       # searches a block, so that a refinement round spreads over the workers
STUDY_RESOLUTION_PS = 0.01      # the step study's searches, fine enough to judge 0.2 ps
STUDY_HALFWIDTH_NS = 0.002      # the step study's first half-width around the grid result
LOG_SAMPLES = 5                 # line samples inside the first kit interval of each axis
LINE_ROUNDS = 2                 # further line rounds where a line bends between its samples
FORECAST_MIN_NS = 0.0015        # least first half-width of a forecast search
FORECAST_SAFETY = 1.5           # first half-width as a multiple of the forecast's own spread
SLOPE_GUESS = 0.5               # ns of constraint a ns of slew, where one finished point is all a forecast has
COONS_SPREAD = 0.05             # grid and probe half-width as a share of |Coons - bilinear of the corners|
NOISE_SHIFTS = (0.0, 1 / 3, 2 / 3)  # shares of the largest step by which the noise study moves both edges
NOISE_PS = 0.25                 # a constraint may move this much as its edges move on the time grid
SHARE_PS = 0.25                 # and this much when it takes the reference of another constrained slew
STEP_NS = 0.01                  # largest time step of a search run; see the constraint study in doc/method.rst
FINE_STEP_NS = 0.001            # the converged search that the step study and the playback hold a table to
FINE_RELTOL = 1e-4
EDGE_STEPS_NS = (0.005, 0.002, 0.001)  # finer largest steps near the searched edges, tried coarsest first
EDGE_BEFORE_NS = 0.2            # the finer step holds from this long before each searched edge's 50 % point
EDGE_AFTER_NS = 0.6             # to this long after it
BREAKS_A_STEP = 2.0             # breakpoint spacing in finer steps: ngspice cuts its step to a tenth after each
                                # breakpoint and doubles it from there, which makes the largest step about half
                                # the spacing (doc/method.rst, Constraint step and noise study)
GUARD = 0.13                    # share of the largest step by which a guard corner leads each searched corner
HELD_START_NS = 0.1             # earliest searched edge of a run that starts from a held state
HOLD_RELEASE_NS = (0.02, 0.04)  # the holders let go along this ramp, before any searched edge
HOLD_SIEMENS = 10.0             # conductance of each holder while it holds
CRITERIA = ("push_out", "hold_off")
TABLES = ("rise_constraint", "fall_constraint")

# A search ends with one of these status codes; any but 0 fails the point.
STATUS = {
    1: "the reference run is disturbed",
    2: "the reference is not confirmed by a run 2 ns earlier within 0.5 %",
    3: "the bracket's early end passes and its late end fails",
    4: "the bracket's ends never disagree after its last doubling",
    5: "the run limit was reached before the bracket closed",
}


class ConstraintError(JetlvfError):
    pass


@dataclass
class Constraint:
    """One constraint table: an arc of a constrained pin and the edge of its table."""
    cell: str
    arc: dict
    table: str                      # rise_constraint or fall_constraint
    criterion: str                  # push_out or hold_off
    start: dict
    prepare: list
    first: tuple                    # (pin, level) of the earlier event when the offset is positive
    second: tuple
    output: tuple                   # (pin, level) the output reaches, or holds for hold_off
    timed: int                      # 1 or 2, the event that a push-out delay is timed from
    nodes: list                     # storage nodes that must keep the value they held through the window
    index_1: list                   # related pin transition, ns
    index_2: list | None            # constrained pin transition, ns; None for pulse widths
    values: dict = field(default_factory=dict)      # (x, y) -> constraint, ns
    reference: dict = field(default_factory=dict)   # (x, y) -> reference delay, ns
    runs: dict = field(default_factory=dict)        # (x, y) -> runs of its search
    failed: list = field(default_factory=list)
    probes: list = field(default_factory=list)
    added: list = field(default_factory=list)
    reused: list = field(default_factory=list)      # grid points taken from centre probes
    kept: list = field(default_factory=list)        # why a table past the threshold stays in
    found: dict = field(default_factory=dict)       # (x, y) -> every searched value, ns: lines, grid, probes
    references: dict = field(default_factory=dict)  # timed edge's slew -> shared reference delay, ns
    placed: list = field(default_factory=list)      # index values added by placement, with the reason
    forecasts: list = field(default_factory=list)   # (block kind, forecast ns, half-width ns, result ns)
    placement_bound: float | None = None            # least quarter bound the index was placed against, ns
    shared: bool = True                             # the points at one timed slew share its reference
    fresh: object = None                            # test for the cells that a refinement round made
    previous: tuple = (None, None)                  # index values before the latest refinement round
    dropped: bool = False                           # passed, but another table of its timing group failed
    state: dict = field(default_factory=dict)       # node -> volts after the prepare, where the searches start
    capture: str = ""                               # value the latch takes through a clock pulse, "1" or "0"
    others: list = field(default_factory=list)      # the pulse's searches for the other values the latch can take
    binds: dict = field(default_factory=dict)       # (x, y) -> capture whose search gave the written value
    by_capture: dict = field(default_factory=dict)  # (x, y) -> {capture: value ns}
    edge_step: float | None = None                  # finer largest step near the searched edges, ns; None for none
    fine: dict = field(default_factory=dict)        # (x, y) -> the step study's converged search, ns
    prior: dict = field(default_factory=dict)       # (x, y) -> line values found at the step before, ns
    prior_spread: float = 0.0                       # half-width scale of a search that starts at a prior value, ns
    steps_tried: list = field(default_factory=list) # finer steps the study has judged, ns
    inner: tuple | None = None                      # the inner point checked after sizing

    def __post_init__(self):
        self.kit_index_1 = list(self.index_1)
        self.kit_index_2 = None if self.index_2 is None else list(self.index_2)
        self.samples_1 = line_samples(self.kit_index_1)
        self.samples_2 = None if self.index_2 is None else line_samples(self.kit_index_2)

    @property
    def captures(self):
        """Every search of a point: the table's own and, for a clock pulse, one for each other value taken."""
        return [self] + self.others

    @property
    def held(self):
        """Whether the searches start from a held state: only a table with prepare steps needs one."""
        return bool(self.prepare)

    def levels(self):
        """Level of every input after the prepare steps, where the searched edges find them."""
        levels = dict(self.start)
        for step in self.prepare:
            pin, level = parse_assignment(step, self.cell)
            levels[pin] = level
        return levels

    def timed_slew(self, x, y):
        """Slew of the edge that a push-out delay is timed from, which fixes the reference run."""
        return self.slews(x, y)[self.timed - 1]

    def lines(self):
        """Edge lines as (axis, other coordinate, points): each axis at the other's first and last kit value."""
        if self.one_axis:
            return [(1, None, [(x, None) for x in self.samples_1])]
        first_2, last_2 = self.kit_index_2[0], self.kit_index_2[-1]
        first_1, last_1 = self.kit_index_1[0], self.kit_index_1[-1]
        # in this order every line but the first starts at a corner that an earlier line has found
        return [(1, first_2, [(x, first_2) for x in self.samples_1]),
                (2, first_1, [(first_1, y) for y in self.samples_2]),
                (1, last_2, [(x, last_2) for x in self.samples_1]),
                (2, last_1, [(last_1, y) for y in self.samples_2])]

    @property
    def name(self):
        return f"{self.arc['pin']}_{self.arc['related_pin']}_{self.arc['timing_type']}_{self.table}"

    @property
    def one_axis(self):
        return self.index_2 is None

    def slews(self, x, y):
        """Slew of each searched event: the related pin's is x, the constrained pin's y."""
        related = self.arc["related_pin"]
        return [x if pin == related else y for pin, _ in (self.first, self.second)]

    def points(self, index_1=None, index_2=None):
        index_1 = self.index_1 if index_1 is None else index_1
        index_2 = self.index_2 if index_2 is None else index_2
        if self.one_axis:
            return [(x, None) for x in index_1]
        return [(x, y) for x in index_1 for y in index_2]

    def table_values(self):
        if self.one_axis:
            return [[self.values[(x, None)]] for x in self.index_1]
        return [[self.values[(x, y)] for y in self.index_2] for x in self.index_1]

    def interpolate(self, x, y):
        if self.one_axis:
            return linear(self.index_1, [self.values[(v, None)] for v in self.index_1], x)
        return tables.bilinear(self.index_1, self.index_2, self.table_values(), x, y)


def line_samples(kit_index, count=None):
    """Kit values and LOG_SAMPLES log-spaced slews strictly inside the first kit interval."""
    count = LOG_SAMPLES if count is None else count
    if len(kit_index) < 2:
        return sorted(kit_index)
    low, high = kit_index[0], kit_index[1]
    inside = [low * (high / low) ** (number / (count + 1)) for number in range(1, count + 1)]
    return sorted(set(kit_index) | {float(f"{value:.6g}") for value in inside})


def linear(index, values, x):
    k = tables.interval(index, x)
    u = (x - index[k]) / (index[k + 1] - index[k])
    return values[k] + u * (values[k + 1] - values[k])


# CATALOGUE
def constraints_of(entry, kit):
    found = []
    pins = set(entry.inputs)
    for arc in getattr(entry, "constraints", []):
        where = f"{entry.name} {arc.get('pin')} {arc.get('timing_type')}"
        if arc.get("pin") not in pins or arc.get("related_pin") not in pins:
            raise ConstraintError(f"{where}: constraint names a pin that is not an input of the cell")
        by_table = {}
        for spec in arc.get("edge", []):
            table = spec.get("table")
            if table not in TABLES:
                raise ConstraintError(f"{where}: table {table!r} is neither rise_constraint nor fall_constraint")
            by_table.setdefault(table, []).append(edge_of(entry, kit, arc, spec, where))
        for table, edges in by_table.items():
            found.append(captures_of(entry, arc, table, edges, where))
    return found


def edge_of(entry, kit, arc, spec, where):
    table = spec["table"]
    criterion = spec.get("criterion")
    if criterion not in CRITERIA:
        raise ConstraintError(f"{where} {table}: criterion {criterion!r} is none of {', '.join(CRITERIA)}")
    first = parse_assignment(spec["first"], entry.name)
    second = parse_assignment(spec["second"], entry.name)
    output = parse_assignment(spec["output"], entry.name)
    if output[0] not in entry.outputs:
        raise ConstraintError(f"{where} {table}: {output[0]} is not an output of the cell")
    timed = {"first": 1, "second": 2}.get(spec.get("timed", "second"))
    if timed is None:
        raise ConstraintError(f"{where} {table}: timed must be first or second")
    constrained_edge = "rise" if table == "rise_constraint" else "fall"
    moved = [event for event in (first, second) if event[0] == arc["pin"]]
    if arc["timing_type"] != "min_pulse_width" and \
            (len(moved) != 1 or ("rise" if moved[0][1] else "fall") != constrained_edge):
        raise ConstraintError(f"{where} {table}: the {arc['pin']} event must be one {constrained_edge}")
    index_1, index_2 = kit.index_values(entry.name, arc["pin"], arc["related_pin"], arc["timing_type"], table)
    return Constraint(entry.name, arc, table, criterion, dict(spec["start"]), list(spec.get("prepare", [])),
                      first, second, output, timed, list(spec.get("nodes", [])), list(index_1),
                      None if index_2 is None else list(index_2))


def captures_of(entry, arc, table, edges, where):
    """One table from its catalogue edges. A clock pin's pulse width has one edge for each value that the
    latch can take through the pulse, and every other table exactly one edge."""
    clock = entry.pin(arc["pin"]).get("clock", False)
    if arc["timing_type"] != "min_pulse_width" or not clock:
        if len(edges) != 1:
            raise ConstraintError(f"{where} {table}: {len(edges)} edges, where the table takes one")
        return edges[0]
    taken = sorted(str(edge.output[1]) for edge in edges)
    if taken != ["0", "1"]:
        raise ConstraintError(f"{where} {table}: a clock pulse width needs one edge for each value the latch "
                              f"can take through the pulse (outputs at 0 and at 1), the catalogue gives "
                              f"{', '.join(taken) or 'none'}")
    for edge in edges:
        edge.capture = str(edge.output[1])
        if edge.criterion != "push_out":
            raise ConstraintError(f"{where} {table}: the pulse that takes a {edge.capture} must be a push_out")
    main, *others = edges
    main.others = others
    return main


# DECK TEXT
class SearchBench:
    """Search text for the constraint points of one cell at one use, on a calibrated Bench."""

    def __init__(self, bench):
        self.bench = bench
        self.vdd = bench.use.vdd

    def gap(self):
        """Gap after each prepare step: the quiet gap covers any output edge at the first load."""
        return self.bench.quiet

    def tail(self):
        """Window after the later searched event, long enough for the output to settle and show a glitch."""
        return max(self.bench.quiet, self.bench.dwell(self.bench.first_load))

    def step(self):
        return STEP_NS

    def prepare(self, constraint):
        """Prepare events of a table from its start levels, and the time after the last gap, ns."""
        sharp = self.bench.sharp()
        gap = self.gap()
        return schedule([(*parse_assignment(step, constraint.cell), sharp, gap) for step in constraint.prepare])

    def layout(self, constraint, x, y):
        """Each searched event's (pin, level, ramp, lead to 50 %) and the earliest time it may start, ns.

        A search run has no prepare events. A table with prepare steps starts from the state that its
        state run left (see state_text), held until HOLD_RELEASE_NS, and a table without starts from the
        operating point of its start levels.
        """
        searched = []
        for (pin, level), slew in zip((constraint.first, constraint.second), constraint.slews(x, y)):
            edge = "rise" if level else "fall"
            ramp = self.bench.ramp(slew, edge)
            fraction = getattr(self.bench.thresholds, f"input_{edge}") / 100
            lead = fraction * ramp if level else (1 - fraction) * ramp
            searched.append((pin, level, ramp, lead))
        return [], HELD_START_NS, searched

    def widest(self, constraint, x, y):
        """The architecture's wide start: both full ramps plus MARGIN_NS, in ns."""
        _, _, searched = self.layout(constraint, x, y)
        return searched[0][2] + searched[1][2] + MARGIN_NS

    def floor(self, constraint, x, y):
        """Narrowest offset a pulse on one pin can have, one full ramp pair's overlap, in ns; None for two pins."""
        _, _, searched = self.layout(constraint, x, y)
        (pin_1, _, ramp_1, lead_1), (pin_2, _, _, lead_2) = searched
        if pin_1 != pin_2:
            return None
        return ramp_1 - lead_1 + lead_2

    def text(self, constraint, x, y, centre, key, label, step=STEP_NS, resolution=RESOLUTION_PS, halfwidth=None,
             shift=0.0, reference=None, reference_only=False, edge_step=None):
        """Control lines of one search.

        'centre' and 'halfwidth' are numbers in ns or names of vectors in s that the block set before
        (a halfwidth of None is the architecture's wide start). 'reference' is None for a search that
        runs its own reference and confirmation, a reference delay in ns found earlier, or the tag of a
        reference-only search earlier in the same block. 'shift' (ns) moves both searched edges.
        'step' is the largest step of the whole transient and 'edge_step' a finer one from EDGE_BEFORE_NS
        before to EDGE_AFTER_NS after each searched edge's 50 % point (None takes the table's own, and a
        finer step no finer than 'step' is not used).
        The bracket doubles outward until its ends disagree, and its last doubling stops at a half-width
        of 16 times the wide start.
        """
        window = constraint.edge_step if edge_step is None else edge_step
        if window is not None and window >= step:
            window = None
        events, base, searched = self.layout(constraint, x, y)
        base += shift
        (pin_1, level_1, ramp_1, lead_1), (pin_2, level_2, ramp_2, lead_2) = searched
        floor = -1.0
        narrowest = self.floor(constraint, x, y)
        if narrowest is not None:
            floor = seconds_value(narrowest)
        widest = ramp_1 + ramp_2 + MARGIN_NS
        width = widest if halfwidth is None else halfwidth
        smallest = width if isinstance(width, float | int) else FORECAST_MIN_NS
        doublings = DOUBLINGS + max(0, math.ceil(math.log2(widest / min(smallest, widest))))
        cap = 2 ** DOUBLINGS * widest
        reference_offset = ramp_1 + ramp_2 + REFERENCE_GAP_NS
        span = 2 * cap * 1e3 / resolution
        runs = 2 + 2 + doublings + 3 * math.ceil(math.log2(span)) + 2
        step_text = seconds(step)
        fields = {
            "label": label, "key": key,
            "centre": centre if isinstance(centre, str) else spice_number(centre * 1e-9),
            "halfwidth": width if isinstance(width, str) else spice_number(width * 1e-9), "floor": repr(floor),
            "reference": spice_number(reference_offset * 1e-9), "confirm": spice_number(REFERENCE_GAP_NS * 1e-9),
            "base1": repr(seconds_value(base + lead_1)), "base2": repr(seconds_value(base + lead_2)),
            "lead1": repr(seconds_value(lead_1)), "lead2": repr(seconds_value(lead_2)),
            "ramp1": repr(seconds_value(ramp_1)), "ramp2": repr(seconds_value(ramp_2)),
            "tail": repr(seconds_value(self.tail())), "step": step_text,
            "guard": repr(seconds_value(GUARD * (step if window is None else window))),
            "agree": repr(AGREE), "pushout": repr(PUSH_OUT), "resolution": repr(resolution * 1e-12),
            "doublings": str(doublings), "widest": repr(seconds_value(cap) * (1 - 1e-9)), "runs": str(runs),
            "after_reference": "9" if reference_only else "2",
            "shared": shared_reference(reference),
            "hold": self.hold_text(constraint), "release": self.release_text(constraint, window),
            "run": self.run_text(constraint, events, searched, key, step_text, step if window is None else window,
                                 window),
        }
        return template("search.sp").substitute(fields)

    def point_text(self, table, x, y, centre, key, label, **options):
        """Search text of one point. A clock pulse is searched once for each value the latch can take
        through it, and the longer pulse stands, under the point's own key with the capture that binds."""
        if not table.others:
            return self.text(table, x, y, centre, key, label, **options)
        if options.get("edge_step") is None:
            options["edge_step"] = table.edge_step
        if isinstance(options.get("reference"), str):
            raise ConstraintError(f"{table.cell}: {table.name} searches each capture with its own reference")
        parts = []
        for number, capture in enumerate(table.captures):
            parts += [self.text(capture, x, y, centre, f"{key}c{capture.capture}",
                                f"{label} taking a {capture.capture}", **options),
                      f"let s_cstatus{number} = s_status", f"let s_chi{number} = s_hi",
                      f"let s_cref{number} = s_reference", f"let s_cruns{number} = s_runs"]
        return "\n".join(parts + longer_pulse(table, key))

    def run_text(self, constraint, events, searched, key, step, step_ns, window=None):
        """Lines of one run. 'step_ns' is the step near the searched edges, which sets the guard corners,
        and 'window' the finer largest step there (ns), or None."""
        lines = []
        levels = constraint.levels()
        for pin in self.bench.entry.inputs:
            if pin not in levels:
                raise ConstraintError(f"{constraint.cell}: {constraint.name} gives no start level for {pin}")
            fixed = [event for event in events if event.pin == pin]
            moving = [(number, item) for number, item in enumerate(searched, start=1) if item[0] == pin]
            vector = pwl(levels[pin], fixed, self.vdd)
            if not moving:
                lines.append(f"alter v{pin.lower()} pwl = [ {vector} ]")
                continue
            level = fixed[-1].level if fixed else levels[pin]
            pairs = [(seconds_value(float(time[:-1])), volts) for time, volts in pairs_of(vector)]
            name = f"s_pwl_{pin.lower()}"
            elements = [repr(value) for pair in pairs for value in pair]
            for place, (number, (_, new_level, ramp, _)) in enumerate(moving):
                if new_level == level:
                    raise ConstraintError(f"{constraint.cell}: {constraint.name} drives {pin} to {new_level}, "
                                          f"which it already holds")
                # A flat corner a share of the step before a pin's first searched edge, and a corner on
                # each ramp as far before its end, fix the solver's steps into both breakpoints, which
                # otherwise depend on where the edges fall on the time grid.
                inside = level + (new_level - level) * (1 - GUARD * step_ns / ramp)
                if place == 0:
                    elements += [f"s_g{number}", spice_number(level * self.vdd)]
                elements += [f"s_a{number}", spice_number(level * self.vdd),
                             f"s_h{number}", spice_number(inside * self.vdd),
                             f"s_b{number}", spice_number(new_level * self.vdd)]
                level = new_level
            lines.append(f"let {name} = vector({len(elements)})")
            lines += [f"let {name}[{position}] = {value}" for position, value in enumerate(elements)]
            lines.append(f"alter @v{pin.lower()}[pwl] = {name}")
        for pin in self.bench.entry.outputs:
            lines.append(f"alter cl{pin.lower()} = {spice_number(self.bench.first_load * 1e-12)}")
        if window is not None:
            lines += edge_window(window)
        # ngspice-45 now and then aborts a transient with a timestep too small on a step of about 1e-23 s
        # at its stop, after every point that the verdict reads. Every run says how far it came, and one
        # that stops short is run once more ending 1 ps later.
        lines += ["let s_tries = 0", "while s_tries lt 2",
                  f"  tran {step} $&s_stop 0 {step}",
                  "  let s_short = s_stop - time[length(time) - 1]",
                  '  echo "jetlvf short of the stop by $&s_short s"',
                  "  let s_tries = s_tries + 1",
                  "  if (s_short gt 1e-15) and (s_tries lt 2)",
                  '    echo "jetlvf retry 1 ps later"',
                  "    let s_stop = s_stop + 1e-12", f"    let s_end = s_stop - 2 * {step}",
                  "  else", "    let s_tries = 2", "  end", "end"]
        lines.append("let s_stop_ns = s_stop * 1e9")
        lines += self.verdict(constraint)
        lines.append(f"shell exec sh cpu.sh run {key} $&s_stop_ns")
        return "\n".join("  " + line for line in lines)

    # HELD START
    def hold_text(self, constraint):
        """Lines that set the holders to the table's state and switch them on for the runs of one search."""
        if not constraint.held:
            return ""
        missing = [node for node in self.bench.state_nodes if node not in constraint.state]
        if missing:
            raise ConstraintError(f"{constraint.cell}: {constraint.name} has no start state for {', '.join(missing)}")
        on, off = (seconds_value(value) for value in HOLD_RELEASE_NS)
        lines = [f"alter vhs{number} dc = {constraint.state[node]!r}"
                 for number, node in enumerate(self.bench.state_nodes)]
        lines.append(f"alter @vhon[pwl] = [ 0 1 {on!r} 1 {off!r} 0 ]")
        return "\n".join(lines)

    def release_text(self, constraint, window=None):
        """Holders off and the edge windows' breakpoints cleared again, so that the next block of the deck
        starts free."""
        lines = ["alter @vhon[pwl] = [ 0 0 1e-09 0 ]"] if constraint.held else []
        if window is not None:
            lines += [f"alter @vstep{number}[pwl] = [ 0 0 1 0 ]" for number in (1, 2)]
        return "\n".join(lines)

    def state_text(self, constraint, key):
        """One transient of the table's prepare steps from its start levels, which writes the voltage of every
        state node near the end of the last gap."""
        events, base = self.prepare(constraint)

        # read as long before the end of the gap as a search run is free before its first edge, so that
        # creeping nodes have crept exactly as far when the searched edges start
        read = base - (HELD_START_NS - HOLD_RELEASE_NS[1])
        lines = [f"* {constraint.name} start state"]
        for pin in self.bench.entry.inputs:
            if pin not in constraint.start:
                raise ConstraintError(f"{constraint.cell}: {constraint.name} gives no start level for {pin}")
            vector = pwl(constraint.start[pin], [event for event in events if event.pin == pin], self.vdd)
            lines.append(f"alter v{pin.lower()} pwl = [ {vector} ]")
        for pin in self.bench.entry.outputs:
            lines.append(f"alter cl{pin.lower()} = {spice_number(self.bench.first_load * 1e-12)}")
        step, stop = seconds(STEP_NS), stop_time(base + 2 * STEP_NS)
        lines += [f"tran {step} {seconds(stop)} 0 {step}", f"shell exec sh cpu.sh run {key} {stop!r}"]
        for number, node in enumerate(self.bench.state_nodes):
            lines += [f"meas tran m_state{number} find v({probe_name(node, self.bench.entry)}) at={seconds(read)}",
                      f'echo "{key}_node{number} = $&m_state{number}" >> {{results}}']
        lines.append("destroy all")
        return "\n".join(lines)

    def verdict(self, constraint):
        """Lines that leave m_pass (1 or 0), m_delay (s) and the margin in the run's plot.

        The margin is at most 0 on a pass and above 0 on a fail. m_known is 0 where no margin of
        the verdict's own sign exists (the output never arrives, or a glitch fails a run whose
        delay is short enough) and for hold-off, whose excursion jumps from 0 to nearly the full
        swing across the edge, so that false position there cost more runs than bisection.
        """
        out = f"v({constraint.output[0]})"
        band = BAND * self.vdd
        if constraint.criterion == "hold_off":
            rail = constraint.output[1] * self.vdd
            lines = ["let m_delay = 0", "let m_pass = 1", "let m_known = 0",
                     f"meas tran m_high max {out} from=$&s_start to=$&s_end",
                     f"meas tran m_low min {out} from=$&s_start to=$&s_end",
                     f"let m_margin = m_high - {spice_number(rail + band)}",
                     f"if {spice_number(rail - band)} - m_low gt m_margin",
                     f"  let m_margin = {spice_number(rail - band)} - m_low", "end",
                     "if m_margin gt 0",
                     "  let m_pass = 0", "end"]
            if constraint.nodes:
                lines += self.node_excursion(constraint) + [
                    "if m_excursion gt m_margin", "  let m_margin = m_excursion", "end",
                    "if m_margin gt 0", "  let m_pass = 0", "end"]
            return lines

        return self.push_out(constraint) + self.held_nodes(constraint)

    def node_excursion(self, constraint):
        """Lines that leave in m_excursion how far the named storage nodes came from holding the rail each
        held at the window's start; at most 0 when every node held.

        A node must stay on its own side of mid-rail through the window and end it within the band of its
        rail. A node coupled past its own rail by fast edges on its neighbours (dlxtn_1's latch node
        reaches -0.26 V while it holds a 0) or pulled towards mid-rail and back upsets nothing, and a
        band through the window would make the verdict follow the time step that samples the node's peak.
        """
        band = spice_number(BAND * self.vdd)
        middle = spice_number(self.vdd / 2)
        lines = ["let m_excursion = -1"]
        for number, node in enumerate(constraint.nodes):
            probe = f"v(xdut.{node})"
            lines += [f"meas tran m_node{number} find {probe} at=$&s_start",
                      f"meas tran m_end{number} find {probe} at=$&s_end",
                      f"if m_node{number} gt {middle}",
                      f"  meas tran m_low{number} min {probe} from=$&s_start to=$&s_end",
                      f"  let m_away{number} = {middle} - m_low{number}",
                      f"  let m_left{number} = abs(m_end{number} - {spice_number(self.vdd)}) - {band}",
                      "else",
                      f"  meas tran m_high{number} max {probe} from=$&s_start to=$&s_end",
                      f"  let m_away{number} = m_high{number} - {middle}",
                      f"  let m_left{number} = abs(m_end{number}) - {band}",
                      "end",
                      f"if m_left{number} gt m_away{number}",
                      f"  let m_away{number} = m_left{number}", "end",
                      f"if m_away{number} gt m_excursion",
                      f"  let m_excursion = m_away{number}", "end"]
        return lines

    def held_nodes(self, constraint):
        """Lines that fail a push-out run in which a named storage node crosses mid-rail or ends the window
        outside its band. Such a run has no margin, because the node's excursion is not the delay's."""
        if not constraint.nodes:
            return []
        return self.node_excursion(constraint) + ["if m_excursion gt 0", "  let m_pass = 0", "  let m_known = 0",
                                                  "  let m_margin = m_excursion", "end"]

    def push_out(self, constraint):
        out = f"v({constraint.output[0]})"
        band = BAND * self.vdd
        level = constraint.output[1]
        before, after = (1 - level) * self.vdd, level * self.vdd
        direction = "rise" if level else "fall"
        thresholds = self.bench.thresholds
        half = getattr(thresholds, f"output_{direction}") / 100 * self.vdd
        near = after - band if level else after + band
        timed = constraint.timed
        if level:
            worst = "let m_worst = vecmin(" + out + " + 10 * (1 - m_mask))"
            settled = f"m_worst ge {spice_number(near)}"
        else:
            worst = "let m_worst = vecmax(" + out + " - 10 * (1 - m_mask))"
            settled = f"m_worst le {spice_number(near)}"
        return [
            "let m_delay = 0", "let m_pass = 0", "let m_margin = 1", "let m_known = 0",
            f"meas tran m_before find {out} at=$&s_a{timed}",
            f"meas tran m_after find {out} at=$&s_end",
            f"if (abs(m_before - {spice_number(before)}) le {spice_number(band)}) and "
            f"(abs(m_after - {spice_number(after)}) lt {spice_number(band)})",
            f"  meas tran m_cross when {out}={spice_number(half)} {direction}=1 td=$&s_a{timed}",
            f"  meas tran m_near when {out}={spice_number(near)} {direction}=1 td=$&s_a{timed}",
            "  let m_mask = time gt m_near",
            f"  {worst}",
            f"  let m_delay = m_cross - s_t{timed}",
            "  let m_margin = (m_delay - s_limit) / s_limit",
            f"  if ({settled}) and (m_delay le s_limit)",
            "    let m_pass = 1",
            "  end",
            "  if (m_pass eq 1) or (m_margin gt 0)",
            "    let m_known = 1",
            "  end",
            "end",
        ]


def edge_window(step_ns):
    """Lines that give the step sources vstep1 and vstep2 a breakpoint every BREAKS_A_STEP finer steps from
    EDGE_BEFORE_NS before to EDGE_AFTER_NS after the 50 % point of each searched edge (s_t1, s_t2).

    Both windows' breakpoints lie on one grid that starts at the first edge's 50 % point, so that two
    windows that overlap share them and the noise study's shift moves the grid with the edges, and on
    the 1 fs grid of the edge corners. A source's value is 0 V throughout; only its breakpoints act,
    by holding the solver's largest step there to about 'step_ns'.
    """
    spacing = spice_number(BREAKS_A_STEP * step_ns * 1e-9)
    before, after = spice_number(EDGE_BEFORE_NS * 1e-9), spice_number(EDGE_AFTER_NS * 1e-9)
    lines = [f"let s_kz = floor(-s_t1 / {spacing}) + 1"]
    for number in (1, 2):
        lines += [f"let s_k{number} = floor((s_t{number} - {before} - s_t1) / {spacing}) + 1",
                  f"if s_k{number} lt s_kz", f"  let s_k{number} = s_kz", "end",
                  f"let s_i{number} = vector(2 * (floor((s_t{number} + {after} - s_t1) / {spacing}) - s_k{number} + 1))",
                  f"let s_w{number} = floor((s_t1 + (floor(s_i{number} / 2) + s_k{number}) * {spacing}) "
                  f"* (1 - s_i{number} + 2 * floor(s_i{number} / 2)) * 1e15 + 0.5) / 1e15",
                  f"alter @vstep{number}[pwl] = s_w{number}"]
    return lines


def step_sources():
    """Netlist lines of the two step sources, which carry no breakpoint until a search gives them one."""
    return "\n".join(f"vstep{number} hstep{number} 0 pwl(0 0 1 0)" for number in (1, 2))


def longer_pulse(table, key):
    """Lines that put the longest of a clock pulse's capture searches (s_chiN, with s_cstatusN, s_crefN and
    s_crunsN) in s_hi and write it under the point's key with the capture that binds. A failed capture
    fails the point."""
    lines = ["let s_status = 0", "let s_runs = 0", "let s_hi = s_chi0", "let s_reference = s_cref0",
             f"let s_binds = {table.capture}"]
    for number, capture in enumerate(table.captures):
        lines += [f"let s_runs = s_runs + s_cruns{number}",
                  "if s_status eq 0", f"  let s_status = s_cstatus{number}", "end"]
        if number:
            lines += [f"if s_chi{number} gt s_hi", f"  let s_hi = s_chi{number}",
                      f"  let s_reference = s_cref{number}", f"  let s_binds = {capture.capture}", "end"]
    return lines + [f'echo "{key}_value = $&s_hi" >> {{results}}',
                    f'echo "{key}_reference = $&s_reference" >> {{results}}',
                    f'echo "{key}_status = $&s_status" >> {{results}}',
                    f'echo "{key}_runs = $&s_runs" >> {{results}}',
                    f'echo "{key}_binds = $&s_binds" >> {{results}}']


# STATE NODES
def state_nodes(entry, text, origin="netlist"):
    """Nodes that a held start sets: the cell's internal nodes and its outputs, in the order the netlist
    first names them. Inputs and supplies are driven and need no holder."""
    driven = set(entry.ports) - set(entry.outputs)
    nodes = []
    inside = False
    for line in spice_lines(text):
        fields = line.split()
        card = fields[0].lower()
        if card == ".subckt":
            inside = len(fields) > 1 and fields[1] == entry.name
            continue
        if not inside:
            continue
        if card == ".ends":
            break
        if card[0] == "x":
            named = [word for word in fields[1:] if "=" not in word][:-1]
        elif card[0] in "crm":
            named = fields[1:5 if card[0] == "m" else 3]
        else:
            raise ConstraintError(f"{origin}: no start-state nodes can be read from the card: {line}")
        if len(named) < 2:
            raise ConstraintError(f"{origin}: garbled card: {line}")
        nodes += [node for node in named if node not in driven and node not in nodes]
    else:
        raise ConstraintError(f"{origin}: no complete .subckt {entry.name}")
    missing = [pin for pin in entry.outputs if pin not in nodes]
    if missing:
        raise ConstraintError(f"{origin}: output {', '.join(missing)} is on no device of .subckt {entry.name}")
    return nodes


def probe_name(node, entry):
    """A state node as the deck names it: an output is a top-level net, an internal node lies in xdut."""
    return node if node in entry.outputs else f"xdut.{node}"


def holder_lines(nodes, entry):
    """Netlist lines of the holders. Each pulls its node to vhsK through HOLD_SIEMENS while vhon is 1,
    and carries exactly no current while vhon is 0, which it is outside the held start of a search."""
    lines = ["vhon hon 0 pwl(0 0 1 0)"]
    for number, node in enumerate(nodes):
        name = probe_name(node, entry)
        lines += [f"vhs{number} hs{number} 0 0",
                  f"bhold{number} {name} 0 i = v(hon) * {HOLD_SIEMENS!r} * (v({name}) - v(hs{number}))"]
    return "\n".join(lines)


def read_state(constraint, nodes, key, values):
    """The table's start state from its state run; a node the run did not measure fails the table."""
    state = {}
    for number, node in enumerate(nodes):
        value = values.get(f"{key}_node{number}")
        if value is None:
            raise ConstraintError(f"{constraint.cell}: the start state of {constraint.name} has no voltage for {node}")
        state[node] = value
    return state


def shared_reference(reference):
    """Lines that start a search at its bracket with a reference found before, or nothing."""
    if reference is None:
        return ""
    if isinstance(reference, str):
        value, status = f"s_ref_{reference}", f"s_refstatus_{reference}"
    else:
        value, status = spice_number(reference * 1e-9), "0"
    return "\n".join([
        f"let s_reference = {value}", f"let s_status = {status}",
        "if s_status ne 0", "  let s_phase = 9", "else",
        f"  let s_limit = {PUSH_OUT!r} * s_reference", "  let s_lo = s_centre - s_width",
        "  if s_lo lt s_floor", "    let s_lo = s_floor", "  end",
        "  let s_offset = s_lo", "  let s_phase = 2", "end"])


def seconds_value(value_ns):
    return float(f"{value_ns * 1e-9:.12g}")


def pairs_of(vector):
    fields = vector.split()
    return list(zip(fields[0::2], [float(value) for value in fields[1::2]]))


# RESULTS
def read_search(key, values):
    """(value ns, reference delay ns, runs) of a search, or None with the reason."""
    status = values.get(f"{key}_status")
    if status is None:
        return None, "the search wrote no status"
    code = int(status)
    if code != 0:
        return None, STATUS.get(code, f"unknown search status {code}")
    value = values.get(f"{key}_value")
    reference = values.get(f"{key}_reference")
    runs = values.get(f"{key}_runs")
    if value is None or reference is None or runs is None:
        return None, "the search wrote no value"
    return (value * 1e9, reference * 1e9, int(runs)), None


def read_captures(table, key, values):
    """The capture that bound a clock pulse's point, and the value each capture found, ns."""
    found = {}
    for capture in table.captures:
        value = values.get(f"{key}c{capture.capture}_value")
        if value is None:
            raise ConstraintError(f"{table.cell}: {table.name} wrote no value for the pulse taking a {capture.capture}")
        found[capture.capture] = value * 1e9
    binds = values.get(f"{key}_binds")
    if binds is None or str(int(binds)) not in found:
        raise ConstraintError(f"{table.cell}: {table.name} wrote no capture that binds ({binds!r})")
    return str(int(binds)), found


# POINTS AND BLOCKS
@dataclass
class SearchPoint:
    key: str
    constraint: Constraint
    slew: float                     # related pin transition, ns
    load: float | None              # constrained pin transition, ns (named for the block records)
    kind: str = "grid"              # line, grid, probe, reference, study, noise or validation
    edge = None
    forecast: object = None         # the Forecast it started from
    shift: float = 0.0              # ns both searched edges are moved by (noise study)
    slots: dict = field(default_factory=dict)       # slot -> (x, y) of the block's earlier results
    step: float = STEP_NS           # largest step of the transient, ns
    edge_step: float | None = None  # finer largest step near the searched edges, ns

    @property
    def marker(self):
        return self.constraint.name


def point_key(prefix, *parts):
    return prefix + hashlib.sha1(repr(parts).encode()).hexdigest()[:12]


def chunks(items, size=CHUNK):
    return [items[start:start + size] for start in range(0, len(items), size)]


def within_bound(record):
    return record.error <= max(BOUND_PCT / 100 * abs(record.probed), BOUND_PS * 1e-3)


# FORECASTS
@dataclass
class Forecast:
    """Where a search starts. The centre is a constant plus weighted results found earlier in the same
    block (slots), and the half-width FORECAST_SAFETY times |spread| but at least FORECAST_MIN_NS.
    With no slots and no spread it is fixed; 'wide' is the architecture's wide start at zero."""
    centre: float = 0.0                              # ns
    terms: tuple = ()                                # (weight, slot)
    spread: float = 0.0                              # ns, constant part
    spread_terms: tuple = ()                         # (weight, slot)
    wide: bool = False

    def halfwidth(self):
        return max(FORECAST_MIN_NS, FORECAST_SAFETY * abs(self.spread))

    def slots(self):
        return sorted({slot for _, slot in self.terms + self.spread_terms})

    def lines(self, default_ns):
        """Control lines that set s_pc and s_pw (s) in the deck; with a failed slot, the wide start."""
        def total(constant, terms):
            parts = [spice_number(constant * 1e-9)] + [f"{weight!r} * s_v{slot}" for weight, slot in terms]
            return " + ".join(parts).replace("+ -", "- ")
        slots = self.slots()
        known = " * ".join(f"s_ok{slot}" for slot in slots) or "1"
        least = spice_number(FORECAST_MIN_NS * 1e-9)
        return [f"let s_pok = {known}",
                "if s_pok eq 1",
                f"  let s_pc = {total(self.centre, self.terms)}",
                f"  let s_pw = {FORECAST_SAFETY!r} * abs({total(self.spread, self.spread_terms)})",
                f"  if s_pw lt {least}", f"    let s_pw = {least}", "  end",
                "else",
                "  let s_pc = 0",
                f"  let s_pw = {spice_number(default_ns * 1e-9)}",
                "end"]


def lagrange(points, x):
    """Weights of the polynomial through 'points' evaluated at x."""
    return [math.prod((x - points[b]) / (points[a] - points[b]) for b in range(len(points)) if b != a)
            for a in range(len(points))]


def nearest(known, x, count):
    """The 'count' known coordinates nearest to x, taking one from each side first where there are both."""
    below = sorted((c for c in known if c < x), reverse=True)
    above = sorted(c for c in known if c > x)
    chosen = []
    if below and above:
        chosen = [below.pop(0), above.pop(0)]
    rest = sorted(below + above, key=lambda c: abs(c - x))
    return sorted(chosen + rest[:max(0, count - len(chosen))])[:count]


def line_forecast(x, known, companion=None):
    """Forecast at x on a line from its known points, {coordinate: ref}, where a ref is ('slot', n) or
    ('value', ns). With a companion line ({coordinate: ref}, known at x and at every point used), the
    line's difference from it is forecast instead and added to the companion's value at x.

    Three points give a quadratic whose difference from the line through the two nearest is the spread;
    two give that line, spread by half the change it predicts from the nearest; one gives a flat start
    spread by SLOPE_GUESS times the distance; none gives the wide start.
    """
    usable = {c: ref for c, ref in known.items() if companion is None or c in companion}
    if not usable:
        return Forecast(wide=True)
    chosen = nearest(list(usable), x, 3)
    base = {}

    def add(weight, ref, into):
        kind, value = ref
        if kind == "value":
            into["constant"] = into.get("constant", 0.0) + weight * value
        else:
            into[value] = into.get(value, 0.0) + weight

    def point(c, weight, into):
        add(weight, usable[c], into)
        if companion is not None:
            add(-weight, companion[c], into)

    centre, spread = {}, {}
    if companion is not None:
        add(1.0, companion[x], centre)
    if len(chosen) == 1:
        point(chosen[0], 1.0, centre)
        spread["constant"] = SLOPE_GUESS * abs(x - chosen[0])
    elif len(chosen) == 2:
        for c, weight in zip(chosen, lagrange(chosen, x)):
            point(c, weight, centre)
            point(c, 0.5 * weight, spread)
        point(min(chosen, key=lambda c: abs(c - x)), -0.5, spread)
    else:
        two = nearest(chosen, x, 2)
        for c, weight in zip(chosen, lagrange(chosen, x)):
            point(c, weight, centre)
            point(c, weight, spread)
        for c, weight in zip(two, lagrange(two, x)):
            point(c, -weight, spread)
    return Forecast(centre.pop("constant", 0.0), tuple((w, slot) for slot, w in centre.items() if w),
                    spread.pop("constant", 0.0), tuple((w, slot) for slot, w in spread.items() if w))


def resolved(forecast, values):
    """A forecast with its slots replaced by results, {slot: ns}; None where a slot failed."""
    if forecast.wide or any(values.get(slot) is None for slot in forecast.slots()):
        return None
    centre = forecast.centre + sum(weight * values[slot] for weight, slot in forecast.terms)
    spread = forecast.spread + sum(weight * values[slot] for weight, slot in forecast.spread_terms)
    return centre, max(FORECAST_MIN_NS, FORECAST_SAFETY * abs(spread))


def on_line(points, x):
    """Value at x of a line known at sorted (coordinate, value) points: the quadratic through the nearest three."""
    coordinates = [c for c, _ in points]
    values = dict(points)
    if x in values:
        return values[x]
    chosen = nearest(coordinates, x, 3)
    return sum(weight * values[c] for c, weight in zip(chosen, lagrange(chosen, x)))


def coons(table, x, y):
    """Transfinite interpolation of the four edge lines of a 2D table at (x, y), from its line samples."""
    found = table.found
    x0, x1 = table.kit_index_1[0], table.kit_index_1[-1]
    y0, y1 = table.kit_index_2[0], table.kit_index_2[-1]
    along_1 = {y_: sorted((c, found[(c, y_)]) for c in table.samples_1 if (c, y_) in found) for y_ in (y0, y1)}
    along_2 = {x_: sorted((c, found[(x_, c)]) for c in table.samples_2 if (x_, c) in found) for x_ in (x0, x1)}
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    corners = found[(x0, y0)], found[(x1, y0)], found[(x0, y1)], found[(x1, y1)]
    return ((1 - v) * on_line(along_1[y0], x) + v * on_line(along_1[y1], x)
            + (1 - u) * on_line(along_2[x0], y) + u * on_line(along_2[x1], y)
            - ((1 - u) * (1 - v) * corners[0] + u * (1 - v) * corners[1]
               + (1 - u) * v * corners[2] + u * v * corners[3]))


# PLACEMENT
def placement_bound(values):
    """A quarter of the playback bound at the smallest magnitude among 'values' (ns). Values of both
    signs mean that the table reaches zero there, which puts the bound at its 2 ps floor."""
    values = list(values)
    if not values:
        raise ConstraintError("no values to place a table's index values against")
    least = min(abs(value) for value in values)
    if min(values) < 0 < max(values):
        least = 0.0
    return max(BOUND_PCT / 100 * least, BOUND_PS * 1e-3) / 4


def band_bounds(table):
    """For each axis, a function giving the placement bound of an interval (a, b) of that axis: a quarter
    of the playback bound at the smallest magnitude in the interval's band across the whole table. Inside
    the table the band is read from the Coons interpolation of the edge lines on the grid of samples."""
    if table.one_axis:
        line = {x: table.found[(x, None)] for x in table.samples_1}
        return {1: lambda a, b: placement_bound(v for x, v in line.items() if a <= x <= b)}
    grid = {(x, y): table.found[(x, y)] if (x, y) in table.found else coons(table, x, y)
            for x in table.samples_1 for y in table.samples_2}
    return {1: lambda a, b: placement_bound(v for (x, _), v in grid.items() if a <= x <= b),
            2: lambda a, b: placement_bound(v for (_, y), v in grid.items() if a <= y <= b)}


def between(line, k):
    """Estimated value at the midpoint of samples k and k + 1: the larger deviation from their chord of the
    parabolas through a neighbour on either side, or the chord where there is no neighbour."""
    xs = [x for x, _ in line]
    fs = [f for _, f in line]
    middle = (xs[k] + xs[k + 1]) / 2
    chord = (fs[k] + fs[k + 1]) / 2
    best = chord
    for first in (k - 1, k):
        if first < 0 or first + 2 >= len(xs):
            continue
        estimate = sum(w * fs[first + a] for a, w in enumerate(lagrange(xs[first:first + 3], middle)))
        if abs(estimate - chord) > abs(best - chord):
            best = estimate
    return middle, best


def interval_error(line, a, b):
    """Estimated worst miss of linear interpolation between the samples at slews a and b of a line,
    and the sample inside with the largest miss (None when there is none)."""
    xs = [x for x, _ in line]
    i, j = xs.index(a), xs.index(b)
    fa, fb = line[i][1], line[j][1]

    def chord(x):
        return fa + (fb - fa) * (x - a) / (b - a)
    worst, worst_sample = 0.0, None
    for k in range(i + 1, j):
        miss = abs(line[k][1] - chord(xs[k]))
        if miss > worst:
            worst, worst_sample = miss, xs[k]
    for k in range(i, j):
        middle, value = between(line, k)
        worst = max(worst, abs(value - chord(middle)))
    return worst, worst_sample


def place(lines, kit_index, bound):
    """Index values for one axis from the sample lines of that axis: the fewest samples, the kit's values
    among them, between which linear interpolation misses on no line by more than the interval's bound
    ('bound' is a number in ns or a function of the interval's ends).

    Returns the sorted index, the added values with their reasons, and the midpoints of neighbouring
    samples whose own interval already misses the bound, which the lines need as further samples.
    """
    limit = bound if callable(bound) else (lambda a, b: bound)
    xs = sorted({x for _, line in lines for x, _ in line})
    kit = set(kit_index)
    if not kit <= set(xs):
        raise ConstraintError(f"the line samples {xs} do not hold the kit index {sorted(kit)}")

    def error(a, b):
        return max(interval_error(line, xs[a], xs[b])[0] for _, line in lines)

    more = sorted({float(f"{(xs[k] + xs[k + 1]) / 2:.6g}") for k in range(len(xs) - 1)
                   if error(k, k + 1) > limit(xs[k], xs[k + 1])})

    # fewest points, and of those the path whose worst interval misses least; no interval steps over
    # a kit value, and a neighbour pair that misses is taken anyway
    best = {0: (0, 0.0, None)}
    for k in range(1, len(xs)):
        choices = []
        for j in range(k - 1, -1, -1):
            miss = error(j, k)
            if j == k - 1 or miss <= limit(xs[j], xs[k]):
                choices.append((best[j][0] + 1, max(best[j][1], miss), j))
            if xs[j] in kit:
                break
        best[k] = min(choices)
    chosen, k = [], len(xs) - 1
    while k is not None:
        chosen.append(xs[k])
        k = best[k][2]
    chosen.reverse()
    reasons = []
    for a, b in zip(sorted(kit), sorted(kit)[1:]):
        inside = [x for x in chosen if a < x < b]
        if inside:
            where = max(((other, interval_error(line, a, b)[0]) for other, line in lines), key=lambda item: item[1])
            on = "" if where[0] is None else f" on the line at {where[0]:g} ns"
            for value in inside:
                reasons.append({"value": value, "reason": f"linear interpolation between the kit values {a:g} and "
                                                          f"{b:g} ns{on} misses by an estimated {where[1] * 1e3:.2f} "
                                                          f"ps, past {limit(a, b) * 1e3:.2f} ps; {len(inside)} values "
                                                          f"bring every interval within its band's bound"})
    return chosen, reasons, more


def bend(index, values, k):
    """Signed second divided difference of a row or column around interval k, or None with too few points."""
    for first in (k - 1, k):
        if first >= 0 and first + 2 < len(index):
            x, f = index[first:first + 3], values[first:first + 3]
            return ((f[2] - f[1]) / (x[2] - x[1]) - (f[1] - f[0]) / (x[1] - x[0])) / (x[2] - x[0])
    return None


def opposite_bends(index_1, index_2, values, i, j):
    """True where cell (i, j) bends one way along one axis and the other way along the other, or where
    either cannot be told, so that its centre probe alone may read the difference of two misses."""
    along_1 = [bend(index_1, [row[column] for row in values], i) for column in (j, j + 1)]
    along_2 = [bend(index_2, values[row], j) for row in (i, i + 1)]
    if None in along_1 or None in along_2:
        return True
    return any(a * b < 0 for a in along_1 for b in along_2)


def hidden_miss(index_1, index_2, values, i, j):
    """Whether a miss along one axis of cell (i, j) could hide in its centre probe: the larger of the two
    misses that the grid's curvature estimates reaches half the refinement threshold, or cannot be told."""
    along_1 = [tables.quadratic_residual(index_1, [row[column] for row in values], i) for column in (j, j + 1)]
    along_2 = [tables.quadratic_residual(index_2, values[row], j) for row in (i, i + 1)]
    if None in along_1 or None in along_2:
        return True
    centre = (values[i][j] + values[i + 1][j] + values[i][j + 1] + values[i + 1][j + 1]) / 4
    threshold = max(tables.REFINE_PCT / 100 * abs(centre), tables.REFINE_PS * 1e-3)
    return max(along_1 + along_2) > threshold / 2


# BLOCK TEXT
class Block:
    """Searches of one table that run as one block, with forecasts that use results found earlier in it
    and references shared by the searches at one timed slew."""

    def __init__(self, search, table, prefix, kind):
        self.search = search
        self.table = table
        self.prefix = prefix
        self.kind = kind
        self.texts = []
        self.points = []
        self.slots = {}             # (x, y) -> slot of its result in this block
        self.tags = {}              # timed slew -> tag of a reference-only search in this block

    def reference(self, x, y):
        """The reference of a point: a value found before, or a reference-only search placed here first.
        A clock pulse's searches each run their own, because each capture has its own reference delay."""
        if not self.table.shared or self.table.others:
            return None
        slew = self.table.timed_slew(x, y)
        if slew in self.table.references:
            return self.table.references[slew]
        if slew not in self.tags:
            tag = f"{len(self.tags)}"
            key = point_key(self.prefix + "r", self.table.name, x, y, "reference")
            self.texts.append(self.search.text(self.table, x, y, 0.0, key, f"{self.table.name} reference related "
                                               f"{x} constrained {y}", reference_only=True))
            self.texts.append(f"let s_ref_{tag} = s_reference\nlet s_refstatus_{tag} = s_status")
            self.points.append(SearchPoint(key, self.table, x, y, "reference"))
            self.tags[slew] = tag
        return self.tags[slew]

    def add(self, x, y, forecast, kind=None, **options):
        """A search of (x, y) from a forecast; returns the slot that holds its result in the deck."""
        kind = kind or self.kind
        edge_step = options.get("edge_step")
        edge_step = self.table.edge_step if edge_step is None else edge_step
        key = point_key(self.prefix, self.table.name, x, y, options.get("shift", 0.0), options.get("step", STEP_NS),
                        options.pop("tag", None), *(() if edge_step is None else (edge_step,)))
        label = f"{self.table.name} {kind} related {x} constrained {y}"
        reference = options.pop("reference", "shared")
        reference = self.reference(x, y) if reference == "shared" else reference
        if forecast.wide:
            centre, width = 0.0, None
        elif forecast.slots():
            self.texts += forecast.lines(self.search.widest(self.table, x, y))
            centre, width = "s_pc", "s_pw"
        else:
            centre, width = forecast.centre, forecast.halfwidth()
        self.texts.append(self.search.point_text(self.table, x, y, centre, key, label, halfwidth=width,
                                                 reference=reference, **options))
        slot = len(self.slots)
        self.texts.append(f"let s_v{slot} = 0\nlet s_ok{slot} = 0\nif s_status eq 0\n  let s_v{slot} = s_hi\n"
                          f"  let s_ok{slot} = 1\nend")
        self.slots[(x, y)] = slot
        point = SearchPoint(key, self.table, x, y, kind, forecast, options.get("shift", 0.0),
                            step=options.get("step", STEP_NS), edge_step=edge_step)
        point.slots = {number: where for where, number in self.slots.items()}
        self.points.append(point)
        return slot

    def items(self):
        text = "\n".join(self.texts)
        return [(point, text if number == 0 else "") for number, point in enumerate(self.points)]


def state_key(table):
    return point_key("s", table.name, "state") if not table.capture else \
        point_key("s", table.name, table.capture, "state")


def state_blocks(search, tables):
    """One state run for each search of a table that has prepare steps, each a block of its own."""
    blocks = []
    for number, table in enumerate(tables):
        for capture in table.captures:
            if capture.held:
                key = state_key(capture)
                suffix = f"c{capture.capture}" if capture.capture and capture is not table else ""
                blocks.append((f"cstate{number}{suffix}",
                               [(SearchPoint(key, capture, None, None, "state"), search.state_text(capture, key))]))
    return blocks


def read_states(search, tables, values):
    for table in tables:
        for capture in table.captures:
            if capture.held:
                capture.state = read_state(capture, search.bench.state_nodes, state_key(capture), values)


def timed_groups(table, points):
    """Points grouped by the slew of their timed edge, so that a chunk shares one reference."""
    groups = {}
    for x, y in points:
        groups.setdefault(table.timed_slew(x, y), []).append((x, y))
    return [group for _, group in sorted(groups.items())]


# FLOW
class ConstraintRun:
    """Every constraint table of one cell at one use, round by round: line searches, placement, the grid
    with its probes, refinement, and the step, noise and reference studies."""

    def __init__(self, search, constraints):
        self.search = search
        self.tables = list(constraints)
        self.state = {table.name: "references" if shares(table) else "lines" for table in self.tables}
        self.line_rounds = {table.name: 0 for table in self.tables}
        self.refinements = {table.name: 0 for table in self.tables}
        self.new_lines = {table.name: None for table in self.tables}
        self.items = []
        self.sized = {table.name: False for table in self.tables}
        self.inner_round = {table.name: False for table in self.tables}
        self.step_study = []
        self.noise_study = []
        self.reference_study = []
        self.sharing_study = []

    @property
    def done(self):
        return all(state == "done" for state in self.state.values())

    def live(self):
        return [(number, table) for number, table in enumerate(self.tables)
                if self.state[table.name] != "done" and not table.failed]

    # BLOCKS OF A ROUND
    def blocks(self):
        """The blocks of the next round; none when every table is done."""
        blocks = []
        for number, table in self.live():
            state = self.state[table.name]
            if state == "references":
                blocks += self.reference_blocks(number, table)
            elif state == "lines":
                blocks += self.line_blocks(number, table)
            elif state == "grid":
                blocks += self.grid_blocks(number, table)
            elif state == "probes":
                blocks += self.probe_blocks(number, table)
            elif state == "refine":
                blocks += self.refine_blocks(number, table)
            elif state == "study":
                blocks += self.step_blocks(number, table)
        for number, table in enumerate(self.tables):
            if table.failed:
                self.state[table.name] = "done"
        self.items = [item for _, items in blocks for item in items]
        return blocks

    def reference_blocks(self, number, table):
        """Whether a table may share one reference a timed slew: each kit point's own reference, and at the
        first and last kit related slew, the last constrained slew searched with its own reference and
        again with the one at the first constrained slew."""
        block = Block(self.search, table, "e", "reference study")
        tags = {}
        for x, y in table.points(table.kit_index_1, table.kit_index_2):
            key = point_key("e", table.name, x, y, "own reference")
            block.texts.append(self.search.text(table, x, y, 0.0, key, f"{table.name} own reference related {x} "
                                                f"constrained {y}", reference_only=True))
            tag = f"k{len(tags)}"
            block.texts.append(f"let s_ref_{tag} = s_reference\nlet s_refstatus_{tag} = s_status")
            block.points.append(SearchPoint(key, table, x, y, "reference study"))
            tags[(x, y)] = tag
        first_2, last_2 = table.kit_index_2[0], table.kit_index_2[-1]
        for x in (table.kit_index_1[0], table.kit_index_1[-1]):
            slot = block.add(x, last_2, Forecast(wide=True), "sharing", reference=None,
                             resolution=STUDY_RESOLUTION_PS)
            block.add(x, last_2, Forecast(terms=((1.0, slot),), spread=STUDY_HALFWIDTH_NS / FORECAST_SAFETY),
                      "sharing", reference=tags[(x, first_2)], resolution=STUDY_RESOLUTION_PS, shift=0.0, tag="shared")
        return [(f"creference{number}", block.items())]

    def line_blocks(self, number, table):
        block = Block(self.search, table, "l", "line")
        lines = table.lines()
        fresh = self.new_lines[table.name]
        refs = {}                       # (x, y) -> ('slot', n) or ('value', ns)
        for point, value in table.found.items():
            refs[point] = ("value", value)
        done_lines = []
        for axis, other, points in lines:
            coordinate = (lambda p: p[0]) if axis == 1 else (lambda p: p[1])
            companion = None
            for earlier_axis, earlier_points in done_lines:
                if earlier_axis == axis:
                    companion = {coordinate(p): refs[p] for p in earlier_points if p in refs}
            for point in points:
                if point in refs or (fresh is not None and coordinate(point) not in fresh[axis]):
                    continue
                known = {coordinate(p): refs[p] for p in points if p in refs}
                usable = companion if companion and coordinate(point) in companion else None
                forecast = line_forecast(coordinate(point), known, usable)
                if point in table.prior:
                    # searched again at a finer step: from the value at the step before, or the study's own
                    forecast = Forecast(table.fine.get(point, table.prior[point]), spread=table.prior_spread)
                refs[point] = ("slot", block.add(*point, forecast))
            done_lines.append((axis, points))
        suffix = "" if self.line_rounds[table.name] == 0 else f"_{self.line_rounds[table.name]}"
        return [(f"cline{number}{suffix}", block.items())] if block.points else []

    def grid_blocks(self, number, table):
        """The placed grid's inner points, one block a timed slew, each forecast in the deck from the Coons
        interpolation plus the Coons miss of the point before it in the block."""
        blocks = []
        interior = [point for point in table.points() if point not in table.found]
        for part, group in enumerate(timed_groups(table, interior)):
            block = Block(self.search, table, "g", "grid")
            along = 2 if table.timed_slew(*group[0]) == group[0][0] else 1
            for x, y in sorted(group, key=lambda point: point[along - 1]):
                block.add(x, y, self.carried_forecast(table, x, y, along, block))
            blocks.append((f"cgrid{number}_{part}", block.items()))
        return blocks

    def probe_blocks(self, number, table):
        return self.forecast_blocks(table, self.probe_points(table), "probe", f"cprobe{number}", self.cell_forecast)

    def carried_forecast(self, table, x, y, along, block):
        """Coons at (x, y) plus the Coons miss of the nearest point below it along 'along', found before or
        earlier in the block, and spread by how much that miss changed from the point below that."""
        index = table.index_2 if along == 2 else table.index_1
        own = y if along == 2 else x
        centre = coons(table, x, y)

        # misses of the two points below, each a constant in ns and the slot of a result in the block
        misses = []
        for c in reversed([c for c in index if c < own][-2:]):
            point = (x, c) if along == 2 else (c, y)
            if point in table.found:
                misses.append((table.found[point] - coons(table, *point), None))
            elif point in block.slots:
                misses.append((-coons(table, *point), block.slots[point]))
            else:
                break
        if not misses:
            return Forecast(centre, spread=COONS_SPREAD * abs(centre - self.flat(table, x, y)))
        constant, slot = misses[0]
        terms = () if slot is None else ((1.0, slot),)
        if len(misses) == 1:
            return Forecast(centre + constant, terms)
        below, below_slot = misses[1]
        spread_terms = tuple((weight, number) for weight, number in ((1.0, slot), (-1.0, below_slot))
                             if number is not None)
        return Forecast(centre + constant, terms, constant - below, spread_terms)

    def flat(self, table, x, y):
        x0, x1 = table.kit_index_1[0], table.kit_index_1[-1]
        y0, y1 = table.kit_index_2[0], table.kit_index_2[-1]
        corners = [[table.found[(x0, y0)], table.found[(x0, y1)]], [table.found[(x1, y0)], table.found[(x1, y1)]]]
        return tables.bilinear([x0, x1], [y0, y1], corners, x, y)

    def cell_forecast(self, table, x, y):
        """A probe from the finished grid: its bilinear value plus the bend that the Coons interpolation
        adds there, spread by half that bend."""
        if table.one_axis:
            return self.pulse_forecast(table, x)
        grid = [[table.found[(a, b)] for b in table.index_2] for a in table.index_1]
        modelled = [[coons(table, a, b) for b in table.index_2] for a in table.index_1]
        bend_ = coons(table, x, y) - tables.bilinear(table.index_1, table.index_2, modelled, x, y)
        return Forecast(tables.bilinear(table.index_1, table.index_2, grid, x, y) + bend_, spread=0.5 * bend_)

    def refine_blocks(self, number, table):
        points = [point for point in table.points() if point not in table.found]
        probes = self.probe_points(table, table.fresh)
        round_number = self.refinements[table.name]
        return (self.forecast_blocks(table, points, "grid", f"crefine{round_number}_{number}_g", self.residual_forecast)
                + self.forecast_blocks(table, probes, "probe", f"crefine{round_number}_{number}_p",
                                       self.residual_forecast))

    def forecast_blocks(self, table, points, kind, name, forecaster):
        blocks = []
        groups = timed_groups(table, [point for point in points if point not in table.found])
        chunked = [chunk for group in groups for chunk in chunks(group)]
        for part, chunk in enumerate(chunked):
            block = Block(self.search, table, kind[0], kind)
            for x, y in chunk:
                block.add(x, y, forecaster(table, x, y))
            blocks.append((f"{name}_{part}", block.items()))
        return blocks

    def probe_points(self, table, only=None):
        """Cell centres and, where a cell bends oppositely along its axes, its edge midpoints."""
        if table.one_axis:
            return centres(table, only)
        index_1, index_2 = table.index_1, table.index_2
        grid = [[table.found[(x, y)] if (x, y) in table.found else coons(table, x, y) for y in index_2]
                for x in index_1]
        points = []
        for i in range(len(index_1) - 1):
            for j in range(len(index_2) - 1):
                if only is not None and not only(i, j):
                    continue
                xm, ym = (index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2
                points.append((xm, ym))
                if opposite_bends(index_1, index_2, grid, i, j) and hidden_miss(index_1, index_2, grid, i, j):
                    points += [(xm, index_2[j]), (xm, index_2[j + 1]), (index_1[i], ym), (index_1[i + 1], ym)]
        return list(dict.fromkeys(points))

    def pulse_forecast(self, table, x):
        """A pulse-width point from the points found on its one axis: the quadratic through the nearest
        three, spread by COONS_SPREAD of its difference from the straight line between its neighbours."""
        line = sorted((c, v) for (c, _), v in table.found.items())
        estimate = on_line(line, x)
        chord = linear([c for c, _ in line], [v for _, v in line], x)
        return Forecast(estimate, spread=COONS_SPREAD * abs(estimate - chord))

    def residual_forecast(self, table, x, y):
        """Coons forecast corrected by the bilinear interpolation of its misses at the grid points."""
        if table.one_axis:
            return self.pulse_forecast(table, x)
        index_1, index_2 = table.previous
        residual = [[table.found[(a, b)] - coons(table, a, b) for b in index_2] for a in index_1]
        correction = tables.bilinear(index_1, index_2, residual, x, y)
        return Forecast(coons(table, x, y) + correction, spread=0.5 * correction)

    # STEP AND NOISE STUDY
    def trial_step(self, table):
        """The finer step near the searched edges that this round of the study judges, ns; None for none."""
        return table.steps_tried[-1] if table.steps_tried else None

    def step_blocks(self, number, table):
        """One round of a table's step and noise study: at each study point, the search at the step being
        judged with both edges at each noise shift, and once the converged search at FINE_STEP_NS and
        FINE_RELTOL. After the steps pass at every study point, the inner point alone."""
        trial = self.trial_step(table)
        if self.inner_round[table.name]:
            points = [table.inner]
        else:
            points = [(x, y) for x, y, _ in study_points(table)]
            if table.inner is not None:
                points.append(table.inner)
        largest = STEP_NS if trial is None else trial
        tag = "10" if trial is None else f"{trial * 1e3:g}".replace(".", "p")
        blocks = []
        for part, (x, y) in enumerate(points):
            centre = table.fine.get((x, y), table.found[(x, y)])
            forecast = Forecast(centre, spread=STUDY_HALFWIDTH_NS / FORECAST_SAFETY)
            block = Block(self.search, table, "n", "noise")
            for share in NOISE_SHIFTS:
                block.add(x, y, forecast, "noise", reference=None, shift=share * largest,
                          resolution=STUDY_RESOLUTION_PS, edge_step=trial)
            blocks.append((f"cnoise{number}_{tag}_{part}", block.items()))
            if (x, y) in table.fine:
                continue
            fine = Block(self.search, table, "u", "study")
            fine.add(x, y, forecast, "study", reference=None, step=FINE_STEP_NS, resolution=STUDY_RESOLUTION_PS,
                     edge_step=FINE_STEP_NS)
            point_item, text = fine.items()[0]
            blocks.append((f"cstudy{number}_{part}",
                           [(point_item, f"option reltol={FINE_RELTOL!r}\n" + text + "\noption reltol=1e-3")]))
        return blocks

    # RESULTS OF A ROUND
    def read(self, values):
        """Take a round's results, then place, judge or refine each table for the next round."""
        probed = {table.name: [] for table in self.tables}
        before = dict(self.state)
        studies = []
        for point in [item[0] for item in self.items]:
            table = point.constraint
            if point.kind in ("noise", "study", "reference study", "sharing"):
                studies.append(point)
                continue
            got, reason = read_search(point.key, values)
            where = f"{point.kind} at related {point.slew:.5g} ns" + \
                ("" if point.load is None else f", constrained {point.load:.5g} ns")
            if got is None:
                table.failed.append(f"{where}: {reason}")
                continue
            value, reference, runs = got
            table.references.setdefault(table.timed_slew(point.slew, point.load), reference)
            if point.kind == "reference":
                continue
            if table.others:
                table.binds[(point.slew, point.load)], table.by_capture[(point.slew, point.load)] = \
                    read_captures(table, point.key, values)
            table.found[(point.slew, point.load)] = value
            table.runs[(point.slew, point.load)] = runs
            table.reference[(point.slew, point.load)] = reference
            if point.kind == "probe":
                probed[table.name].append((point.slew, point.load))
        for point in [item[0] for item in self.items]:
            if point.forecast is not None and (point.slew, point.load) in point.constraint.found:
                point.constraint.forecasts.append((point.kind, *self.started_at(point),
                                                   point.constraint.found[(point.slew, point.load)]))
        if studies:
            self.read_studies(studies, values)
        for _, table in self.live():
            state = self.state[table.name]
            if before[table.name] == "study":
                continue            # the study's verdict has set the table's next state
            if state == "references":
                self.state[table.name] = "lines"
            elif state == "lines":
                self.after_lines(table)
            elif state == "grid":
                self.state[table.name] = "probes"
            elif state in ("probes", "refine"):
                for point in table.points():
                    table.values[point] = table.found[point]
                self.judge(table, probed[table.name])
        for table in self.tables:
            if table.failed:
                self.state[table.name] = "done"

    def started_at(self, point):
        """Centre and half-width in ns that a search started from, or None for the wide start."""
        found = point.constraint.found
        values = {slot: found.get(where) for slot, where in point.slots.items()}
        return resolved(point.forecast, values) or (None, None)

    def after_lines(self, table):
        """Place a table's index values from its line searches, or ask its lines for more samples."""
        axes = {1: [], 2: []}
        for axis, other, points in table.lines():
            axes[axis].append((other, sorted(((p[0] if axis == 1 else p[1]), table.found[p]) for p in points)))
        bounds = band_bounds(table)
        placed, more = {}, {}
        for axis, kit in ((1, table.kit_index_1), (2, table.kit_index_2)):
            if kit is None:
                continue
            placed[axis] = place(axes[axis], kit, bounds[axis])
            more[axis] = placed[axis][2]
        bound = min(bounds[axis](kit[0], kit[-1]) for axis, kit in ((1, table.kit_index_1), (2, table.kit_index_2))
                    if kit is not None)
        self.line_rounds[table.name] += 1
        if any(more.values()) and self.line_rounds[table.name] <= LINE_ROUNDS:
            table.samples_1 = sorted(set(table.samples_1) | set(more.get(1, [])))
            if table.samples_2 is not None:
                table.samples_2 = sorted(set(table.samples_2) | set(more.get(2, [])))
            self.new_lines[table.name] = {1: set(more.get(1, [])), 2: set(more.get(2, []))}
            return
        table.index_1 = placed[1][0]
        if not table.one_axis:
            table.index_2 = placed[2][0]
        table.placed = [{"axis": axis, **reason} for axis, got in placed.items() for reason in got[1]]
        table.placement_bound = bound
        unsampled = [value for axis in more.values() for value in axis]
        if unsampled:
            table.placed.append({"axis": None, "value": None, "reason": f"the lines still bend between samples "
                                 f"near {', '.join(f'{v:g}' for v in unsampled)} ns after {LINE_ROUNDS} further "
                                 f"line rounds; the probes judge those intervals"})
        self.check_validation(table)
        if table.failed:
            return
        self.state[table.name] = ("probes" if table.one_axis else "grid") if self.sized[table.name] else "study"

    def check_validation(self, table):
        """A grid line through the validation point would leave the playback nothing to judge, so it fails
        the table."""
        for x, y in validation_points(table):
            if x in table.index_1 or (y is not None and y in table.index_2):
                table.failed.append(f"a grid line lies on the validation point ({x:g}, {y if y is None else f'{y:g}'})")

    def judge(self, table, probed):
        """Judge a round's probes; refine the missed cells, or give the table its verdict."""
        records = []
        for x, y in probed:
            interpolated = table.interpolate(x, y)
            error, refine = tables.miss(interpolated, table.found[(x, y)])
            records.append(tables.Probe(table.table, x, y, interpolated, table.found[(x, y)], error, refine))
        centre = {}
        if table.one_axis and records:
            centre = {tables.interval(table.index_1, record.x): (record.x, record.probed) for record in records}
            records += knee_checks(table, lambda x: self.search.floor(table, x, None), centre)
        if records:
            table.probes.append(records)
        # every probe that still judges a cell counts, so that one whose cell was split along the other
        # axis is judged again against the new grid
        records = standing_probes(table)
        misses = [record for record in records if record.refine]
        if not misses:
            self.state[table.name] = "done"
            return
        if self.refinements[table.name] >= ROUNDS:
            self.verdict(table, records, misses)
            self.state[table.name] = "done"
            return
        self.refinements[table.name] += 1
        old_1 = list(table.index_1)
        old_2 = None if table.one_axis else list(table.index_2)
        add_1, add_2 = self.split(table, misses, centre)
        table.previous = (old_1, old_2)
        table.index_1 = tables.insert(old_1, add_1)
        if not table.one_axis:
            table.index_2 = tables.insert(old_2, add_2)
        self.check_validation(table)
        table.added.append({"round": self.refinements[table.name], "index_1": sorted(add_1),
                            "index_2": sorted(add_2)})
        for point in table.points():
            if point in table.found and point not in table.values and point not in table.reused:
                table.reused.append(point)
        if table.one_axis:
            table.fresh = lambda i, j, old=set(zip(old_1, old_1[1:])): \
                (table.index_1[i], table.index_1[i + 1]) not in old
        else:
            table.fresh = tables.new_cells(old_1, old_2, table.index_1, table.index_2)
        self.state[table.name] = "refine"

    def split(self, table, misses, centre):
        """Index values a round adds for its missed probes: the curvature's axis at a missed centre, the
        edge's own axis at a missed edge midpoint, and a pulse-width interval's knee."""
        if table.one_axis:
            return split_points(table, misses, lambda x: self.search.floor(table, x, None), centre)
        add_1, add_2 = set(), set()
        values = [[table.values[(x, y)] for y in table.index_2] for x in table.index_1]
        for record in misses:
            on_1, on_2 = record.x in table.index_1, record.y in table.index_2
            i = tables.interval(table.index_1, record.x)
            j = tables.interval(table.index_2, record.y)
            if on_2 and not on_1:
                add_1.add(record.x)
            elif on_1 and not on_2:
                add_2.add(record.y)
            else:
                along_1, along_2 = tables.axes_to_refine(table.index_1, table.index_2, values, i, j)
                if along_1:
                    add_1.add((table.index_1[i] + table.index_1[i + 1]) / 2)
                if along_2:
                    add_2.add((table.index_2[j] + table.index_2[j + 1]) / 2)
        return add_1, add_2

    def verdict(self, table, records, misses):
        outside = [record for record in records if not within_bound(record)]
        record = tables.worst(outside or misses)
        where = (f"at related {record.x:.5g} ns" + ("" if record.y is None else f", constrained {record.y:.5g} ns")
                 + f" by {record.error * 1e3:.2f} ps ({100 * record.error / max(abs(record.probed), 1e-12):.2f} %)")
        checked = "knee check" if isinstance(record, KneeCheck) else "probe"
        if outside:
            table.failed.append(f"misses its {checked} {where} after {ROUNDS} refinements, "
                                f"past {BOUND_PCT:g} % or {BOUND_PS:g} ps")
        else:
            table.kept.append(f"misses the refinement threshold {where} after {ROUNDS} refinements, "
                              f"within {BOUND_PCT:g} % or {BOUND_PS:g} ps")

    # STUDY VERDICTS
    def read_studies(self, points, values):
        by_kind = {}
        for point in points:
            got, reason = read_search(point.key, values)
            by_kind.setdefault((point.constraint.name, point.kind), []).append((point, got, reason))
        for (name, kind), results in by_kind.items():
            table = results[0][0].constraint
            if kind == "reference study":
                self.read_reference_study(table, results, by_kind.get((name, "sharing"), []))
            elif kind == "noise":
                self.read_step_study(table, results, by_kind.get((name, "study"), []))

    def read_step_study(self, table, shifted, fine):
        """Judge one round of a table's step and noise study, and choose what the table does next: keep its
        step, judge a finer one or the inner point, search again at the chosen step, or stay out."""
        trial = self.trial_step(table)
        failures = [(point, reason) for point, got, reason in shifted + fine if got is None]
        if failures:
            point, reason = failures[0]
            table.failed.append(f"the constraint step and noise study at related {point.slew:.5g} ns"
                                + ("" if point.load is None else f", constrained {point.load:.5g} ns")
                                + f" could not be judged ({reason})")
            return
        for point, got, _ in fine:
            table.fine[(point.slew, point.load)] = got[0]
        tolerance = study_tolerance(table)
        roles = {(x, y): role for x, y, role in study_points(table)}
        if table.inner is not None:
            roles.setdefault(table.inner, "inner")
        by_point = {}
        for point, got, _ in shifted:
            by_point.setdefault((point.slew, point.load), []).append(got[0])
        misses = []
        for (x, y), values in by_point.items():
            spread, quiet = noise_agrees(values)
            error, passes = step_agrees(values[0], table.fine[(x, y)], tolerance)
            row = {"table": table.name, "related": x, "constrained": y, "role": roles.get((x, y), "inner"),
                   "step_ps": STEP_NS * 1e3, "edge_step_ps": None if trial is None else trial * 1e3}
            self.step_study.append({**row, "coarse_ns": values[0], "fine_ns": table.fine[(x, y)],
                                    "error_ps": error * 1e3, "tolerance_ps": tolerance * 1e3, "pass": passes})
            self.noise_study.append({**row, "values_ns": values, "spread_ps": spread * 1e3, "pass": quiet})
            if not (passes and quiet):
                misses.append((max(error / tolerance, spread / (NOISE_PS * 1e-3)), x, y, error, spread))
        if misses:
            self.inner_round[table.name] = False
            if trial is None:
                table.prior_spread = max(abs(error) for _, _, _, error, _ in misses)
            finer = [step for step in EDGE_STEPS_NS if trial is None or step < trial]
            if finer:
                table.steps_tried.append(finer[0])
                return
            _, x, y, error, spread = max(misses)
            where = f"related {x:.5g} ns" + ("" if y is None else f", constrained {y:.5g} ns")
            table.failed.append(f"the constraint step and noise study misses at {where} with a finer step of "
                                f"{trial * 1e3:g} ps, the finest tried: {error * 1e3:.3f} ps from the search at "
                                f"{FINE_STEP_NS * 1e3:g} ps against {tolerance * 1e3:.3f} ps, and "
                                f"{spread * 1e3:.3f} ps across the noise shifts against {NOISE_PS} ps")
            return
        if trial is None:
            # the table's own step passes everywhere
            self.sized[table.name] = True
            self.state[table.name] = "probes" if table.one_axis else "grid"
            return
        if table.inner is None:
            first = [row for row in self.step_study if row["table"] == table.name and row["edge_step_ps"] is None]
            worst = max(first, key=lambda row: row["error_ps"] / row["tolerance_ps"])
            table.inner = inner_point(table, (worst["related"], worst["constrained"]))
            if table.inner is not None:
                self.inner_round[table.name] = True
                return
        self.inner_round[table.name] = False
        self.adopt(table, trial)

    def adopt(self, table, step):
        """Search the table again from its lines at the chosen finer step, each line point starting at the
        value found before."""
        for capture in table.captures:
            capture.edge_step = step
        table.prior = {point: value for point, value in table.found.items()}
        table.prior_spread = max(table.prior_spread, STUDY_HALFWIDTH_NS / FORECAST_SAFETY)
        for record in (table.found, table.runs, table.reference, table.references, table.binds, table.by_capture):
            record.clear()
        table.forecasts.clear()
        table.placed, table.placement_bound, table.shared = [], None, True
        table.index_1 = list(table.kit_index_1)
        table.index_2 = None if table.one_axis else list(table.kit_index_2)
        self.line_rounds[table.name] = 0
        self.new_lines[table.name] = None
        self.sized[table.name] = True
        self.state[table.name] = "references" if shares(table) else "lines"

    def read_reference_study(self, table, references, sharing):
        """Let a table share one reference a timed slew only where every kit point's own reference is within
        0.5 % of the shared one and the shared reference moves no searched constraint by more than SHARE_PS."""
        own = {}
        for point, got, reason in references:
            if got is None:
                table.failed.append(f"the reference study at related {point.slew:g} ns, constrained "
                                    f"{point.load:g} ns could not be judged ({reason})")
                return
            own[(point.slew, point.load)] = got[1]
        first_2 = table.kit_index_2[0]
        for (x, y), value in own.items():
            shared = own[(x, first_2)]
            agrees = reference_agrees(shared, value)
            self.reference_study.append({"table": table.name, "related": x, "constrained": y, "own_ns": value,
                                         "shared_ns": shared, "pass": agrees})
            if not agrees:
                table.shared = False
        pairs = {}
        for point, got, reason in sharing:
            if got is None:
                # sharing is not shown, so the table runs its own references
                table.shared = False
                self.sharing_study.append({"table": table.name, "related": point.slew, "constrained": point.load,
                                           "own_ns": None, "shared_ns": None, "moved_ps": None, "pass": False,
                                           "reason": reason})
                return
            pairs.setdefault((point.slew, point.load), []).append(got[0])
        for (x, y), found in pairs.items():
            moved = abs(found[1] - found[0])
            self.sharing_study.append({"table": table.name, "related": x, "constrained": y, "own_ns": found[0],
                                       "shared_ns": found[1], "moved_ps": moved * 1e3, "pass": moved <= SHARE_PS * 1e-3})
            if moved > SHARE_PS * 1e-3:
                table.shared = False
        if table.shared:
            for x in table.kit_index_1:
                table.references[table.timed_slew(x, first_2)] = own[(x, first_2)]


def shares(table):
    """Whether a table's searches can share references: a push-out table with two axes, whose points at
    one timed slew differ in their other slew."""
    return table.criterion == "push_out" and not table.one_axis


def noise_agrees(values):
    """Largest difference between the constraints found with the edges at different places on the time grid,
    and whether it is within NOISE_PS."""
    if len(values) < 2:
        raise ConstraintError("a noise study needs two shifts or more")
    spread = max(values) - min(values)
    return spread, spread <= NOISE_PS * 1e-3


def step_agrees(coarse, fine, tolerance):
    """Difference of a search at the step being judged from the converged one, and whether it is within
    'tolerance' (ns)."""
    error = abs(coarse - fine)
    return error, error <= tolerance


def study_tolerance(table):
    """A quarter of the playback bound at the smallest magnitude that the table's edge lines reach, ns."""
    return placement_bound(value for point, value in table.found.items() if on_edge(table, point))


def on_edge(table, point):
    x, y = point
    if table.one_axis:
        return x in table.samples_1
    return (y in (table.kit_index_2[0], table.kit_index_2[-1]) and x in table.samples_1) or \
        (x in (table.kit_index_1[0], table.kit_index_1[-1]) and y in table.samples_2)


def study_points(table):
    """The step study's points of a table, as (x, y, role): its kit corners, on each edge line the line
    samples nearest each zero crossing, and the line sample next to the fast-related, slow-constrained
    corner on the slow-constrained edge and next to the slow-related, fast-constrained corner on the
    slow-related edge. A one-axis table has its two kit ends."""
    x0, xl = table.kit_index_1[0], table.kit_index_1[-1]
    if table.one_axis:
        return [(x0, None, "kit corner"), (xl, None, "kit corner")]
    y0, yl = table.kit_index_2[0], table.kit_index_2[-1]
    points = {(x, y): "kit corner" for x in (x0, xl) for y in (y0, yl)}
    for _, _, line in table.lines():
        found = [(point, table.found[point]) for point in line if point in table.found]
        for (a, fa), (b, fb) in zip(found, found[1:]):
            if fa == 0 or fa * fb < 0:
                points.setdefault(a if abs(fa) <= abs(fb) else b, "zero crossing")
    inside_1 = [x for x in table.samples_1 if x0 < x < table.kit_index_1[1]]
    inside_2 = [y for y in table.samples_2 if y0 < y < table.kit_index_2[1]]
    if inside_1:
        points.setdefault((inside_1[0], yl), "fast related, slow constrained")
    if inside_2:
        points.setdefault((xl, inside_2[0]), "slow related, fast constrained")
    return [(x, y, role) for (x, y), role in points.items()]


def inner_point(table, worst):
    """The line sample nearest (in log slew) to the study point that erred most, on the edge lines through
    it, that is no study point itself; None where there is none."""
    chosen = {(x, y) for x, y, _ in study_points(table)}
    candidates = []
    for _, _, line in table.lines():
        if worst not in line:
            continue
        for point in line:
            if point in chosen or point not in table.found:
                continue
            distance = sum(abs(math.log(a / b)) for a, b in zip(point, worst) if a is not None)
            candidates.append((distance, -point[0], -(point[1] or 0), point))
    return min(candidates)[3] if candidates else None


def reference_agrees(shared, own):
    """Whether a shared reference delay is within 0.5 % of a point's own."""
    if own == 0:
        return shared == 0
    return abs(shared - own) <= AGREE * abs(own)


# REFINEMENT
def trend_knee(low, value_low, floor, probe=None, neighbour=None):
    """Slew where a pulse-width table's own limit meets the floor, from its lower end, or None.

    The limit is the line through the lower end and the centre probe when that probe lies above
    its floor, else the line from the lower end's left neighbour when that point lies above its
    own floor, and flat otherwise. The floor is a straight line in slew.
    """
    trend = 0.0
    for point in (probe, neighbour):
        if point is None:
            continue
        x, value = point
        if x != low and not on_floor(value, floor(x)) and value > floor(x):
            trend = (value - value_low) / (x - low)
            break
    step = 1.0 if low == 0 else abs(low)
    slope = (floor(low + step) - floor(low)) / step
    if slope <= trend:
        return None
    return low + (value_low - floor(low)) / (slope - trend)


def on_floor(value, floor_value):
    return abs(value - floor_value) <= RESOLUTION_PS * 1e-3 + 1e-9


def knee(low, high, value_low, value_high, floor, probe=None, neighbour=None):
    """Added point of a pulse-width interval whose upper end is on its floor and lower end above, or None.

    A knee within KNEE_MARGIN_NS of either end of the interval is not used.
    """
    if floor(low) is None or not on_floor(value_high, floor(high)) or on_floor(value_low, floor(low)) \
            or value_low < floor(low):
        return None
    point = trend_knee(low, value_low, floor, probe, neighbour)
    if point is None or not low + KNEE_MARGIN_NS <= point <= high - KNEE_MARGIN_NS:
        return None
    return point


def left_neighbour(table, i):
    """The point left of interval i's lower end, as (slew, value), or None."""
    if i == 0:
        return None
    x = table.index_1[i - 1]
    return x, table.values[(x, None)]


@dataclass
class KneeCheck(tables.Probe):
    """An estimated miss at a pulse-width knee, judged like a centre probe but not searched."""


def knee_checks(table, floor, probes):
    """Estimated misses at the knee of each pulse-width interval that leaves its limit for the floor.

    The written line from the lower end (above its floor) to the upper end (on it) lies above the
    cell's limit and above the floor, and is furthest from them at the knee, where no probe needs to
    lie. That miss is the lower end's excess over the floor scaled by the knee's distance from the
    upper end. An interval whose knee estimate lies at or past its upper end gets no check, because
    the upper end is then the knee. Returns KneeCheck records, with the knee as x.
    """
    records = []
    index = table.index_1
    for i in range(len(index) - 1):
        low, high = index[i], index[i + 1]
        value_low, value_high = table.values[(low, None)], table.values[(high, None)]
        if floor(low) is None or not on_floor(value_high, floor(high)) or on_floor(value_low, floor(low)) \
                or value_low < floor(low):
            continue
        point = trend_knee(low, value_low, floor, probes.get(i), left_neighbour(table, i))
        if point is None or not low < point < high:
            continue
        excess = value_low - floor(low)
        written = linear(index, [table.values[(x, None)] for x in index], point)
        error = excess * (high - point) / (high - low)
        error, refine = tables.miss(written, written - error)
        records.append(KneeCheck(table.table, point, None, written, written - error, error, refine))
    return records


def split_points(table, misses, floor=None, centre_probes=None):
    """Index values a round adds to a pulse-width table for its missed probes, as two sets (the second empty).

    The midpoint of each missed interval, or its knee ('floor' gives the narrowest offset at a slew, ns,
    and 'centre_probes' the round's centre probe of each interval, missed or not, as (slew, value)).
    """
    values = table.table_values()
    probes = dict(centre_probes or {})
    for record in misses:
        if not isinstance(record, KneeCheck):
            probes.setdefault(tables.interval(table.index_1, record.x), (record.x, record.probed))
    add_1 = set()
    for record in misses:
        i = tables.interval(table.index_1, record.x)
        low, high = table.index_1[i], table.index_1[i + 1]
        point = None
        if floor is not None:
            point = knee(low, high, values[i][0], values[i + 1][0], floor, probes.get(i), left_neighbour(table, i))
        add_1.add(point if point is not None else (low + high) / 2)
    return add_1, set()


def standing_probes(table):
    """Probes of every round that still lie at a cell's centre or edge midpoint, judged again against the
    written table, and the last round's knee checks."""
    standing = []
    for number, records in enumerate(table.probes):
        for record in records:
            if isinstance(record, KneeCheck):
                if number == len(table.probes) - 1:
                    standing.append(record)
                continue
            axes = [(table.index_1, record.x)] + ([] if table.one_axis else [(table.index_2, record.y)])
            if all(value in index or math.isclose(value, (index[tables.interval(index, value)]
                                                          + index[tables.interval(index, value) + 1]) / 2)
                   for index, value in axes):
                interpolated = table.interpolate(record.x, record.y)
                error, refine = tables.miss(interpolated, record.probed)
                standing.append(tables.Probe(record.table, record.x, record.y, interpolated, record.probed, error,
                                             refine))
    return standing


def report(table):
    """A table's entry in the characterisation report."""
    worst = None
    standing = standing_probes(table)
    if standing:
        record = tables.worst(standing)
        worst = {"related": record.x, "constrained": record.y, "error_ps": record.error * 1e3,
                 "check": "knee" if isinstance(record, KneeCheck) else "probe",
                 "error_pct": 100 * record.error / max(abs(record.probed), 1e-12)}
    forecasts = [row for row in table.forecasts if row[1] is not None]
    return {"table": table.name, "criterion": table.criterion, "index_1": table.index_1, "index_2": table.index_2,
            "kit_index_1": table.kit_index_1, "kit_index_2": table.kit_index_2,
            "values": [[table.values.get((x, y)) for y in (table.index_2 or [None])] for x in table.index_1],
            "lines": [[x, y, value] for (x, y), value in sorted(table.found.items(), key=lambda item: (item[0][0], item[0][1] or 0))],
            "reference_ns": [[x, y, value] for (x, y), value in table.reference.items()],
            "shared_reference_ns": sorted(table.references.items()),
            "runs": sum(table.runs.values()), "searches": len(table.runs),
            "placement_bound_ps": None if table.placement_bound is None else table.placement_bound * 1e3,
            "placed": table.placed,
            "forecasts": {"searches": len(forecasts),
                          "outside_first_bracket": sum(abs(value - centre) > width for _, centre, width, value in forecasts),
                          "mean_error_ps": 1e3 * sum(abs(value - centre) for _, centre, _, value in forecasts) / max(1, len(forecasts))},
            "binds": [[x, table.binds[(x, y)], table.by_capture[(x, y)]]
                      for (x, y) in sorted(table.binds, key=lambda point: point[0])],
            "edge_step_ps": None if table.edge_step is None else table.edge_step * 1e3,
            "steps_tried_ps": [step * 1e3 for step in table.steps_tried],
            "inner": None if table.inner is None else list(table.inner),
            "added": table.added, "reused": table.reused, "probe_worst": worst, "kept": table.kept,
            "shared": table.shared, "failed": table.failed, "dropped": table.dropped}


def centres(constraint, only=None):
    """Centre of each cell of a table, or of each interval of a one-axis table."""
    if constraint.one_axis:
        index = constraint.index_1
        return [((index[i] + index[i + 1]) / 2, None) for i in range(len(index) - 1)
                if only is None or only(i, None)]
    return [(x, y) for _, _, x, y in tables.centres(constraint.index_1, constraint.index_2, only)]


def validation_points(constraint, value=None):
    """The fixed off-grid points of a table: the geometric mean of the second and third kit index values
    and, for a two-axis table, a point in its fast-related, slow-constrained kit cell, one in its
    slow-related, fast-constrained kit cell and one in the kit cell where its edge lines come nearest zero.

    A point lies at the geometric middle of its cell on each axis, except in a first kit interval,
    whose line samples hold that middle; there it lies at the geometric middle of the two line samples
    around it. The last point's cell is read from the table's values at the kit points of its edges,
    which every written table holds: 'value' gives them as a function of (x, y) in ns (the playback
    reads the written table), and without it the table's own found values are used. Of the kit
    segments along the edges, the one that changes sign, or else whose nearer end lies nearest zero,
    names the cell beside it. Points that fall together count once.
    """
    def middle(index):
        if len(index) < 3:
            raise ConstraintError(f"{constraint.cell} {constraint.name}: the kit index {index} has no third value")
        return math.sqrt(index[1] * index[2])
    x = middle(constraint.kit_index_1)
    if constraint.one_axis:
        return [(x, None)]
    index_1, index_2 = constraint.kit_index_1, constraint.kit_index_2
    points = [(x, middle(index_2))]
    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    points.append((cell_middle(index_1, 0), cell_middle(index_2, last_2)))
    points.append((cell_middle(index_1, last_1), cell_middle(index_2, 0)))
    if value is None:
        def value(a, b):
            return constraint.found.get((a, b))
    segments = []
    for j, y in ((0, index_2[0]), (last_2, index_2[-1])):
        for i in range(len(index_1) - 1):
            segments.append(((i, j), value(index_1[i], y), value(index_1[i + 1], y)))
    for i, x_ in ((0, index_1[0]), (last_1, index_1[-1])):
        for j in range(len(index_2) - 1):
            segments.append(((i, j), value(x_, index_2[j]), value(x_, index_2[j + 1])))
    ranked = [(0.0 if a * b <= 0 else min(abs(a), abs(b)), abs(a) + abs(b), cell)
              for cell, a, b in segments if a is not None and b is not None]
    if len(ranked) == len(segments):
        _, _, (i, j) = min(ranked)
        points.append((cell_middle(index_1, i), cell_middle(index_2, j)))
    return list(dict.fromkeys(points))


def cell_middle(index, i):
    """Geometric middle of kit interval i, off every line sample (see validation_points)."""
    if i > 0:
        return math.sqrt(index[i] * index[i + 1])
    samples = line_samples(index)
    centre = math.sqrt(index[0] * index[1])
    below = max(value for value in samples if value < centre)
    return math.sqrt(below * min(value for value in samples if value >= centre))
