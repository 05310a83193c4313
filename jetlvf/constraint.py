import math
from dataclasses import dataclass, field

from . import tables
from .deck import parse_assignment, pwl, schedule, seconds, spice_number, template
from .errors import JetlvfError

RESOLUTION_PS = 0.25            # bisection stops when the bracket is this narrow
DOUBLINGS = 4
REFERENCE_GAP_NS = 2.0          # reference offset past both full ramps, and the confirming run's shift
MARGIN_NS = 1.0                 # first half-width past both full ramps
AGREE = 0.005                   # reference and confirming run agree within 0.5 %
PUSH_OUT = 1.10                 # passing delay at most 10 % above the reference
BAND = 0.10                     # output and storage nodes within 10 % of the supply of their rail
ROUNDS = 3                      # refinement rounds of a constraint table, as for the delay tables
BOUND_PCT = 5.0                 # a table is kept after its last round when every probe is within
BOUND_PS = 2.0                  # this bound, which the playback gate holds at the validation points
NARROW_NS = 0.02                # first half-width of a search that starts at the table's interpolation
KNEE_MARGIN_NS = 0.001          # a knee nearer than this to either end of its interval is not used
CHUNK = 8                       # searches a block, so that a refinement round spreads over the workers
STUDY_RESOLUTION_PS = 0.01      # the step study's searches, fine enough to judge 0.2 ps
STUDY_HALFWIDTH_NS = 0.002      # the step study's first half-width around the grid result
STEP_NS = 0.01                  # largest time step of a search run; see the constraint study in doc/method.rst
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
    nodes: list                     # storage nodes held by a hold-off test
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

    def __post_init__(self):
        self.kit_index_1 = list(self.index_1)
        self.kit_index_2 = None if self.index_2 is None else list(self.index_2)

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
        for spec in arc.get("edge", []):
            table = spec.get("table")
            if table not in TABLES:
                raise ConstraintError(f"{where}: table {table!r} is neither rise_constraint nor fall_constraint")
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
            found.append(Constraint(entry.name, arc, table, criterion, dict(spec["start"]),
                                    list(spec.get("prepare", [])), first, second, output, timed,
                                    list(spec.get("nodes", [])), list(index_1),
                                    None if index_2 is None else list(index_2)))
    return found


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

    def layout(self, constraint, x, y):
        """Prepare events, the end of the prepare, and each searched event's (ramp, lead to 50 %)."""
        sharp = self.bench.sharp()
        gap = self.gap()
        events, time_ns = schedule([(*parse_assignment(step, constraint.cell), sharp, gap)
                                    for step in constraint.prepare])
        searched = []
        for (pin, level), slew in zip((constraint.first, constraint.second), constraint.slews(x, y)):
            edge = "rise" if level else "fall"
            ramp = self.bench.ramp(slew, edge)
            fraction = getattr(self.bench.thresholds, f"input_{edge}") / 100
            lead = fraction * ramp if level else (1 - fraction) * ramp
            searched.append((pin, level, ramp, lead))
        return events, time_ns, searched

    def floor(self, constraint, x, y):
        """Narrowest offset a pulse on one pin can have, one full ramp pair's overlap, in ns; None for two pins."""
        _, _, searched = self.layout(constraint, x, y)
        (pin_1, _, ramp_1, lead_1), (pin_2, _, _, lead_2) = searched
        if pin_1 != pin_2:
            return None
        return ramp_1 - lead_1 + lead_2

    def text(self, constraint, x, y, centre, key, label, step=STEP_NS, resolution=RESOLUTION_PS, halfwidth=None):
        """Control lines of one search; 'centre' is a number in ns or the name of a vector in s.

        A search with a narrower first half-width than the architecture's gets the doublings that
        take it as far out as the architecture's last one.
        """
        events, base, searched = self.layout(constraint, x, y)
        (pin_1, level_1, ramp_1, lead_1), (pin_2, level_2, ramp_2, lead_2) = searched
        floor = -1.0
        narrowest = self.floor(constraint, x, y)
        if narrowest is not None:
            floor = seconds_value(narrowest)
        widest = ramp_1 + ramp_2 + MARGIN_NS
        width = widest if halfwidth is None else halfwidth
        doublings = DOUBLINGS + max(0, math.ceil(math.log2(widest / width)))
        reference = ramp_1 + ramp_2 + REFERENCE_GAP_NS
        span = 2 * width * 2 ** doublings * 1e3 / resolution
        runs = 2 + 2 + doublings + 3 * math.ceil(math.log2(span)) + 2
        step_text = seconds(step)
        fields = {
            "label": label, "key": key,
            "centre": centre if isinstance(centre, str) else spice_number(centre * 1e-9),
            "halfwidth": spice_number(width * 1e-9), "floor": repr(floor),
            "reference": spice_number(reference * 1e-9), "confirm": spice_number(REFERENCE_GAP_NS * 1e-9),
            "base1": repr(seconds_value(base + lead_1)), "base2": repr(seconds_value(base + lead_2)),
            "lead1": repr(seconds_value(lead_1)), "lead2": repr(seconds_value(lead_2)),
            "ramp1": repr(seconds_value(ramp_1)), "ramp2": repr(seconds_value(ramp_2)),
            "tail": repr(seconds_value(self.tail())), "step": step_text,
            "agree": repr(AGREE), "pushout": repr(PUSH_OUT), "resolution": repr(resolution * 1e-12),
            "doublings": str(doublings), "runs": str(runs),
            "run": self.run_text(constraint, events, searched, key, step_text),
        }
        return template("search.sp").substitute(fields)

    def run_text(self, constraint, events, searched, key, step):
        lines = []
        for pin in self.bench.entry.inputs:
            if pin not in constraint.start:
                raise ConstraintError(f"{constraint.cell}: {constraint.name} gives no start level for {pin}")
            fixed = [event for event in events if event.pin == pin]
            moving = [(number, item) for number, item in enumerate(searched, start=1) if item[0] == pin]
            vector = pwl(constraint.start[pin], fixed, self.vdd)
            if not moving:
                lines.append(f"alter v{pin.lower()} pwl = [ {vector} ]")
                continue
            level = fixed[-1].level if fixed else constraint.start[pin]
            pairs = [(seconds_value(float(time[:-1])), volts) for time, volts in pairs_of(vector)]
            name = f"s_pwl_{pin.lower()}"
            elements = [repr(value) for pair in pairs for value in pair]
            for number, (_, new_level, _, _) in moving:
                if new_level == level:
                    raise ConstraintError(f"{constraint.cell}: {constraint.name} drives {pin} to {new_level}, "
                                          f"which it already holds")
                elements += [f"s_a{number}", spice_number(level * self.vdd),
                             f"s_b{number}", spice_number(new_level * self.vdd)]
                level = new_level
            lines.append(f"let {name} = vector({len(elements)})")
            lines += [f"let {name}[{position}] = {value}" for position, value in enumerate(elements)]
            lines.append(f"alter @v{pin.lower()}[pwl] = {name}")
        for pin in self.bench.entry.outputs:
            lines.append(f"alter cl{pin.lower()} = {spice_number(self.bench.first_load * 1e-12)}")
        lines.append(f"tran {step} $&s_stop 0 {step}")
        lines.append("let s_stop_ns = s_stop * 1e9")
        lines += self.verdict(constraint)
        lines.append(f"shell exec sh cpu.sh run {key} $&s_stop_ns")
        return "\n".join("  " + line for line in lines)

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
            for number, node in enumerate(constraint.nodes):
                probe = f"v(xdut.{node})"
                lines += [f"meas tran m_node{number} find {probe} at=$&s_start",
                          f"meas tran m_high{number} max {probe} from=$&s_start to=$&s_end",
                          f"meas tran m_low{number} min {probe} from=$&s_start to=$&s_end",
                          f"let m_rail{number} = 0",
                          f"if m_node{number} gt {spice_number(self.vdd / 2)}",
                          f"  let m_rail{number} = {spice_number(self.vdd)}", "end",
                          f"if m_high{number} - m_rail{number} - {spice_number(band)} gt m_margin",
                          f"  let m_margin = m_high{number} - m_rail{number} - {spice_number(band)}", "end",
                          f"if m_rail{number} - {spice_number(band)} - m_low{number} gt m_margin",
                          f"  let m_margin = m_rail{number} - {spice_number(band)} - m_low{number}", "end",
                          "if m_margin gt 0",
                          "  let m_pass = 0", "end"]
            return lines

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


# POINTS AND BLOCKS
@dataclass
class SearchPoint:
    key: str
    constraint: Constraint
    slew: float                     # related pin transition, ns
    load: float | None              # constrained pin transition, ns (named for the block records)
    kind: str = "grid"              # grid, probe, study or study reference
    edge = None

    @property
    def marker(self):
        return self.constraint.name


def point_key(prefix, *parts):
    import hashlib
    return prefix + hashlib.sha1(repr(parts).encode()).hexdigest()[:12]


def chain(search, constraint, points, prefix, kind):
    """Searches of one block in order, each starting at the result of the one before."""
    items = []
    texts = ["let s_neighbour = 0"]
    for number, (x, y) in enumerate(points):
        key = point_key(prefix, constraint.name, x, y)
        label = f"{constraint.name} {kind} related {x} constrained {y}"
        texts.append(search.text(constraint, x, y, 0.0 if number == 0 else "s_neighbour", key, label))
        items.append(SearchPoint(key, constraint, x, y, kind))
    return items, "\n".join(texts)


def started(search, constraint, points, prefix, kind, estimate):
    """Searches that each start at an estimate of their own point with the narrow half-width."""
    items, texts = [], []
    for x, y in points:
        centre = estimate(x, y)
        key = point_key(prefix, constraint.name, x, y)
        label = f"{constraint.name} {kind} related {x} constrained {y} from {centre:.6g} ns"
        texts.append(search.text(constraint, x, y, centre, key, label, halfwidth=NARROW_NS))
        items.append(SearchPoint(key, constraint, x, y, kind))
    return list(zip(items, texts))


def chunks(items, size=CHUNK):
    return [items[start:start + size] for start in range(0, len(items), size)]


def within_bound(record):
    return record.error <= max(BOUND_PCT / 100 * abs(record.probed), BOUND_PS * 1e-3)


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
    """Index values a round adds to each axis of a table for its missed probes, as two sets.

    The midpoint of each missed interval, on the axes that the curvature names, or a pulse-width
    interval's knee ('floor' gives the narrowest offset at a slew, ns, and 'centre_probes' the
    round's centre probe of each interval, missed or not, as (slew, value)).
    """
    values = table.table_values()
    add_1, add_2 = set(), set()
    probes = dict(centre_probes or {})
    for record in misses:
        i = tables.interval(table.index_1, record.x)
        if table.one_axis:
            if not isinstance(record, KneeCheck):
                probes.setdefault(i, (record.x, record.probed))
            continue
        j = tables.interval(table.index_2, record.y)
        along_1, along_2 = tables.axes_to_refine(table.index_1, table.index_2, values, i, j)
        if along_1:
            add_1.add((table.index_1[i] + table.index_1[i + 1]) / 2)
        if along_2:
            add_2.add((table.index_2[j] + table.index_2[j + 1]) / 2)
    if table.one_axis:
        for record in misses:
            i = tables.interval(table.index_1, record.x)
            low, high = table.index_1[i], table.index_1[i + 1]
            point = None
            if floor is not None:
                point = knee(low, high, values[i][0], values[i + 1][0], floor, probes.get(i),
                             left_neighbour(table, i))
            add_1.add(point if point is not None else (low + high) / 2)
    return add_1, add_2


def centres(constraint, only=None):
    """Centre of each cell of a table, or of each interval of a one-axis table."""
    if constraint.one_axis:
        index = constraint.index_1
        return [((index[i] + index[i + 1]) / 2, None) for i in range(len(index) - 1)
                if only is None or only(i, None)]
    return [(x, y) for _, _, x, y in tables.centres(constraint.index_1, constraint.index_2, only)]


def validation_points(constraint):
    """The fixed off-grid point of a table: the geometric mean of the second and third index values."""
    def middle(index):
        if len(index) < 3:
            raise ConstraintError(f"{constraint.cell} {constraint.name}: the kit index {index} has no third value")
        return math.sqrt(index[1] * index[2])
    x = middle(constraint.kit_index_1)
    y = None if constraint.one_axis else middle(constraint.kit_index_2)
    return [(x, y)]
