import itertools
import math
import re
from dataclasses import dataclass, field

from . import model, tables
from .deck import parse_assignment, schedule, seconds, stop_time, template
from .errors import JetlvfError
from .logic import Expression, LogicError


class PowerError(JetlvfError):
    pass


SUPPLIES = ("vvpwr", "vvpb")    # VPWR and the n-well, the sources of templates/common.sp
OUTPUT_BAND = 0.10              # an output that holds stays within 10 % of the supply of its rail

# LEAKAGE
# A floating node of the master latch creeps towards its leakage balance for microseconds at typ and
# far longer at -40 C, and its charging current is several times the cell's own leakage. The state
# is therefore held for 10 ms, and the current is averaged over the window's last half.
PREPARE_GAP_NS = 20.0
LEAKAGE_WINDOW_NS = 1.0e7
LEAKAGE_STEPS = 200             # largest step, a share of the window
LEAKAGE_FIRST_STEP_NS = 0.001
LEAKAGE_FLAT_PCT = 1.0          # the window's third and fourth quarters must agree
LEAKAGE_FLAT_A = 1e-15
# gmin is put across every junction, and at its default of 1e-12 S it adds about 30 pA at typ, more than
# twice the cell's leakage. Trapezoidal integration rings for the whole window after the prepare edges,
# while gear settles. Both are put back after each run.
LEAKAGE_OPTIONS = "method=gear gmin=1e-18"
DEFAULT_OPTIONS = "method=trap gmin=1e-12"

# INPUT POWER
INPUT_GAP_NS = 10.0             # after each step; the supply charge settles within 0.3 % of its 40 ns value
INPUT_STEP_NS = 0.01

POWER_UNITS = {"W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12, "fW": 1e-15}
VOLTAGE_UNITS = {"V": 1.0, "mV": 1e-3}
CAPACITANCE_UNITS = {"pf": 1e-12, "ff": 1e-15}
ENERGY_NAMES = {1e-12: "pJ", 1e-15: "fJ", 1e-18: "aJ"}


# UNITS
def unit_scale(text, units, field_name, source):
    match = re.fullmatch(r"(1|10|100)([A-Za-z]+)", str(text))
    if not match or match.group(2) not in units:
        raise PowerError(f"{source}: {field_name} {text!r} is not a unit the power figures can be written in")
    return int(match.group(1)) * units[match.group(2)]


@dataclass(frozen=True)
class Units:
    leakage_w: float               # leakage_power_unit in W
    energy_j: float                # capacitive_load_unit times voltage_unit squared, in J
    load_f: float                  # capacitive_load_unit in F


def units(header):
    leakage = unit_scale(header.attributes["leakage_power_unit"], POWER_UNITS, "leakage_power_unit", header.source)
    volt = unit_scale(header.attributes["voltage_unit"], VOLTAGE_UNITS, "voltage_unit", header.source)
    scale, unit = header.capacitive_load_unit
    if unit not in CAPACITANCE_UNITS:
        raise PowerError(f"{header.source}: capacitive_load_unit {unit!r} is not known")
    load = scale * CAPACITANCE_UNITS[unit]
    return Units(leakage, load * volt * volt, load)


# ENERGY ARITHMETIC
def supplied_energy(charges, vdd):
    """Energy that the supplies deliver, in J, from their integrated source currents in C.

    ngspice counts a source's current positive into its + node, so a supply that delivers reads negative.
    """
    return -sum(charges) * vdd


def internal_energy(charges, vdd, leakage_a, window_s, loads=()):
    """Supply energy less the leakage over the window and less the charge that the loads take from the supply.

    'loads' holds a (capacitance, measured swing) pair for each output. A load's part counts for an
    output rise only, because an output fall returns its charge to ground.
    """
    taken = sum(load_f * max(swing_v, 0.0) * vdd for load_f, swing_v in loads)
    return supplied_energy(charges, vdd) - leakage_a * vdd * window_s - taken


# SUPPLY SETTLING
# An output arc's energy window must also hold the internal nodes that switch after the output has
# settled. dlclkp_2's latch takes a new 0 about 1 ns after GCLK has fallen at a fast CLK slew, so the
# calibration reads the supply charge at fixed times after the measured edge's start. Leakage is left
# in, because the most that a state leaks over the 20 ns window (0.21 nW at hot125) is 0.004 fJ.
SETTLE_SHARE = 0.005            # energy still to come, a share of the edge's energy, once settled
SETTLE_FLOOR_J = 0.05e-15       # or this much, for an edge that draws almost nothing
SETTLE_CHECKS_NS = (0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0,
                    8.0, 10.0, 12.5, 15.0)


def settle_checks(window_ns):
    """Check times after the edge's start, at least a ns before the window's end."""
    return [check for check in SETTLE_CHECKS_NS if check <= window_ns - 1.0]


def settle_measures(key, output, start_ns, window_ns):
    """Supply charge and output level at each check time after the measured edge's start."""
    measures, names = [], []
    for number, check in enumerate(settle_checks(window_ns)):
        at = seconds(start_ns + check)
        for supply in SUPPLIES:
            measures.append(f"meas tran {key}_c{number}_{supply} integ i({supply}) from={seconds(start_ns)} to={at}")
            names.append(f"{key}_c{number}_{supply}")
        measures.append(f"meas tran {key}_c{number}_v find v({output}) at={at}")
        names.append(f"{key}_c{number}_v")
    return measures, names


def supply_settled(values, key, window_ns, vdd, load_f, rising, where):
    """Time after the edge's start from which the supply has settled, in ns.

    The energy still to come after a time is the supply charge from then to the window's end times
    VDD, less for a rise the charge that the load takes over the same span, because a large load is
    still charging 20 ns after the edge at hot125. The supply has settled at the first check from
    which that stays within SETTLE_SHARE of the window's energy.
    """
    def got(name):
        value = values.get(f"{key}_{name}")
        if value is None:
            raise PowerError(f"{where}: measure {key}_{name} failed")
        return value

    pre = got("pre")

    def energy(charges, level):
        load = load_f * (level - pre) * vdd if rising else 0.0
        return supplied_energy(charges, vdd) - load

    whole = energy([got(supply) for supply in SUPPLIES], got("end"))
    band = max(SETTLE_SHARE * abs(whole), SETTLE_FLOOR_J)
    checks = settle_checks(window_ns)
    if not checks:
        raise PowerError(f"{where}: a window of {window_ns:g} ns leaves no time to judge the supply")
    to_come = [abs(whole - energy([got(f"c{number}_{supply}") for supply in SUPPLIES], got(f"c{number}_v")))
               for number in range(len(checks))]
    if to_come[-1] > band:
        share = to_come[-1] / abs(whole) * 100 if whole else math.inf
        raise PowerError(f"{where}: the supply has not settled {checks[-1]:g} ns after the edge's start "
                         f"({share:.2f} % of the energy still to come)")
    settled = len(checks) - 1
    while settled > 0 and to_come[settled - 1] <= band:
        settled -= 1
    return checks[settled]


def mean(values):
    values = list(values)
    if not values:
        raise PowerError("no leakage state to average")
    return sum(values) / len(values)


# STATES
@dataclass
class State:
    when: str
    condition: Expression
    start: dict
    prepare: list
    inputs: dict                   # levels after the prepare steps
    outputs: dict                  # levels that the when gives the outputs


def fixed_outputs(condition, inputs, outputs, where):
    """The one set of output levels that makes the condition hold at these input levels."""
    matches = []
    for levels in itertools.product((0, 1), repeat=len(outputs)):
        candidate = dict(zip(outputs, levels))
        if condition.value({**inputs, **candidate}):
            matches.append(candidate)
    if not matches:
        raise PowerError(f"{where}: the stimulus leaves the inputs at {levels_text(inputs)}, "
                         f"which the when does not allow")
    if len(matches) > 1:
        raise PowerError(f"{where}: the when leaves the level of {', '.join(outputs)} open")
    return matches[0]


def levels_text(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels.items())


def stepped(start, steps, cell, inputs, where):
    levels = dict(start)
    for step in steps:
        pin, level = parse_assignment(step, cell)
        if pin not in inputs:
            raise PowerError(f"{where}: step {step!r} drives {pin}, which is no input of the cell")
        levels[pin] = level
    return levels


def leakage_states(entry):
    if not entry.leakage:
        raise PowerError(f"{entry.name}: the catalogue gives no leakage states")
    pins = entry.inputs + entry.outputs
    states = []
    for spec in entry.leakage:
        when = spec.get("when")
        where = f"{entry.name} leakage state {when!r}"
        if not isinstance(when, str):
            raise PowerError(f"{where}: the state has no when string")
        if when in (state.when for state in states):
            raise PowerError(f"{where}: the state is given twice")
        try:
            condition = Expression(when, where).check_names(pins)
        except LogicError as error:
            raise PowerError(str(error)) from None
        start = dict(spec.get("start", {}))
        if sorted(start) != sorted(entry.inputs) or any(level not in (0, 1) for level in start.values()):
            raise PowerError(f"{where}: start must give every input ({', '.join(entry.inputs)}) a level of 0 or 1")
        prepare = list(spec.get("prepare", []))
        inputs = stepped(start, prepare, entry.name, entry.inputs, where)
        try:
            outputs = fixed_outputs(condition, inputs, entry.outputs, where)
        except LogicError as error:
            raise PowerError(str(error)) from None
        states.append(State(when, condition, start, prepare, inputs, outputs))
    return states


def state_of(states, levels, where):
    """The leakage state whose when holds at these pin levels.

    An output that the levels do not give takes the state's own level, because the point of an arc
    edge knows its own output only (Q_N of a cell with Q and Q_N).
    """
    try:
        found = [state for state in states if state.condition.value({**state.outputs, **levels})]
    except LogicError as error:
        raise PowerError(f"{where}: {error}") from None
    if len(found) != 1:
        names = ", ".join(state.when for state in found) or "none"
        raise PowerError(f"{where}: {len(found)} leakage states hold at {levels_text(levels)} ({names})")
    return found[0]


# POINTS
@dataclass
class PowerPoint:
    key: str
    marker: str                    # the state's when, or the input pin
    slew: float = 0.0
    load: float = 0.0
    edge: object = None            # no arc edge, for the block's point count
    state: State | None = None
    windows: list = field(default_factory=list)      # (edge, start ns, end ns, levels after) of an input point


@dataclass
class Leakage:
    current_a: float
    quarters_a: tuple              # third and fourth quarter of the window


class PowerRun:
    """Leakage and internal power of one cell at one use."""

    def __init__(self, entry, use, kit, bench):
        self.entry = entry
        self.use = use
        self.kit = kit
        self.bench = bench
        self.where = f"{entry.name} at {use.name}"
        self.states = leakage_states(entry)
        self.units = units(kit.header)
        self.leakage = {}          # when: Leakage
        self.inputs = {}           # pin: {"index_1": [...], "rise": [...], "fall": [...]} in the energy unit
        self.input_index = {pin: self.kit_input_index(pin) for pin in entry.inputs}
        self.leakage_items = []
        self.input_items = []
        bench.power = self

    def kit_input_index(self, pin):
        rise, _ = self.kit.power_index(self.entry.name, pin, "rise_power")
        fall, _ = self.kit.power_index(self.entry.name, pin, "fall_power")
        if rise != fall:
            raise PowerError(f"{self.entry.name} pin {pin}: the kit's rise_power and fall_power tables "
                             f"have different index values")
        return rise

    # LEAKAGE BLOCK
    def leakage_point(self, state, prefix="l"):
        bench = self.bench
        events, time = schedule([(*parse_assignment(step, self.entry.name), bench.sharp(), PREPARE_GAP_NS)
                                 for step in state.prepare])
        stop = time + LEAKAGE_WINDOW_NS
        half, last = time + LEAKAGE_WINDOW_NS / 2, time + 3 * LEAKAGE_WINDOW_NS / 4
        key = bench.key(prefix, state.when, LEAKAGE_OPTIONS, LEAKAGE_WINDOW_NS)
        measures, names = [], []
        for supply in SUPPLIES:
            for part, (begin, end) in (("a", (half, last)), ("b", (last, stop))):
                name = f"{key}_{supply}_{part}"
                measures.append(f"meas tran {name} avg i({supply}) from={seconds(begin)} to={seconds(end)}")
                names.append(name)
        measures, names = self.output_range(key, half, stop, measures, names)
        loads = {output: bench.first_load for output in self.entry.outputs}
        text = template("leakage.sp").substitute(
            label=f"leakage {state.when}", options=LEAKAGE_OPTIONS, restore=DEFAULT_OPTIONS,
            alters=bench.alters(state.start, events, loads), step=seconds(LEAKAGE_FIRST_STEP_NS),
            stop=seconds(stop_time(stop)), largest=seconds(LEAKAGE_WINDOW_NS / LEAKAGE_STEPS), key=key,
            measures="\n".join(measures))
        return PowerPoint(key, state.when, load=bench.first_load, state=state), text

    def output_range(self, key, begin, end, measures, names):
        """Each output's highest and lowest level from begin to end, then the echo of every measure."""
        measures, names = list(measures), list(names)
        for output in self.entry.outputs:
            for kind in ("max", "min"):
                name = f"{key}_{output.lower()}_{kind}"
                measures.append(f"meas tran {name} {kind} v({output}) from={seconds(begin)} to={seconds(end)}")
                names.append(name)
        measures += [f'echo "{name} = $&{name}" >> {{results}}' for name in names]
        return measures, names

    def read_leakage(self, items, values):
        vdd = self.use.vdd
        for point, _ in items:
            state = point.state
            where = f"{self.where}: leakage state {state.when}"
            got = {}
            for supply in SUPPLIES:
                for part in "ab":
                    name = f"{point.key}_{supply}_{part}"
                    got[(supply, part)] = values.get(name)
                    if got[(supply, part)] is None:
                        raise PowerError(f"{where}: measure {name} failed")
            for output, level in state.outputs.items():
                for kind in ("max", "min"):
                    name = f"{point.key}_{output.lower()}_{kind}"
                    volts = values.get(name)
                    if volts is None:
                        raise PowerError(f"{where}: measure {name} failed")
                    if abs(volts - level * vdd) > OUTPUT_BAND * vdd:
                        raise PowerError(f"{where}: {output} reaches {volts:.3f} V in the window, but the when "
                                         f"gives {output}={level}")
            quarters = tuple(-sum(got[(supply, part)] for supply in SUPPLIES) for part in "ab")
            current = mean(quarters)
            if current <= 0:
                raise PowerError(f"{where}: the supply current of {current:.4g} A flows back into the supplies")
            if abs(quarters[0] - quarters[1]) > max(LEAKAGE_FLAT_PCT / 100 * current, LEAKAGE_FLAT_A):
                raise PowerError(f"{where}: the supply current still moves ({quarters[0]:.5g} A and "
                                 f"{quarters[1]:.5g} A over the window's last two quarters, more than "
                                 f"{LEAKAGE_FLAT_PCT} % apart)")
            self.leakage[state.when] = Leakage(current, quarters)

    def leakage_power(self, when):
        """Leakage power of a state in the header's leakage_power_unit."""
        return self.use.vdd * self.leakage[when].current_a / self.units.leakage_w

    def current_at(self, levels, where):
        if not self.leakage:
            raise PowerError(f"{where}: leakage is not measured yet")
        return self.leakage[state_of(self.states, levels, where).when].current_a

    # INPUT BLOCK
    def input_point(self, pin, spec, slew):
        bench = self.bench
        start = dict(spec["start"])
        levels = dict(start)
        steps = [(*parse_assignment(step, self.entry.name), bench.sharp(), INPUT_GAP_NS)
                 for step in spec.get("prepare", [])]
        for prepared, level, _, _ in steps:
            levels[prepared] = level
        level = levels[pin]
        steps += [(pin, new, bench.ramp(slew, "rise" if new else "fall"), INPUT_GAP_NS) for new in (1 - level, level)]
        events, time = schedule(steps)
        windows = []
        for event in events[-2:]:
            levels[pin] = event.level
            windows.append(("rise" if event.level else "fall", event.start, event.start + event.ramp + INPUT_GAP_NS,
                            dict(levels)))
        stop = time + 2 * INPUT_STEP_NS
        span = (windows[0][1], time)
        key = bench.key("e", pin, slew)
        measures, names = [], []
        for edge, begin, end, _ in windows:
            for supply in SUPPLIES:
                name = f"{key}_{edge}_{supply}"
                measures.append(f"meas tran {name} integ i({supply}) from={seconds(begin)} to={seconds(end)}")
                names.append(name)
        measures, names = self.output_range(key, *span, measures, names)
        loads = {output: bench.first_load for output in self.entry.outputs}
        text = template("point.sp").substitute(
            label=f"input power {pin} slew {slew}", key=key, alters=bench.alters(start, events, loads),
            step=seconds(INPUT_STEP_NS), stop=seconds(stop_time(stop)), measures="\n".join(measures))
        return PowerPoint(key, pin, slew, bench.first_load, windows=windows), text

    def read_input(self, point, values):
        """Energy of the pin's rise and fall in the energy unit; the outputs must hold through both."""
        vdd = self.use.vdd
        where = f"{self.where}: input power of {point.marker} at slew {point.slew:g} ns"
        outputs = {}
        for output in self.entry.outputs:
            high = values.get(f"{point.key}_{output.lower()}_max")
            low = values.get(f"{point.key}_{output.lower()}_min")
            if high is None or low is None:
                raise PowerError(f"{where}: the level measure of {output} failed")
            if high <= OUTPUT_BAND * vdd:
                outputs[output] = 0
            elif low >= (1 - OUTPUT_BAND) * vdd:
                outputs[output] = 1
            else:
                raise PowerError(f"{where}: {output} moves between {low:.3f} V and {high:.3f} V")
        energies = {}
        for edge, begin, end, levels in point.windows:
            charges = []
            for supply in SUPPLIES:
                name = f"{point.key}_{edge}_{supply}"
                charge = values.get(name)
                if charge is None:
                    raise PowerError(f"{where}: measure {name} failed")
                charges.append(charge)
            current = self.current_at({**levels, **outputs}, f"{where}, {edge}")
            energies[edge] = internal_energy(charges, vdd, current, (end - begin) * 1e-9) / self.units.energy_j
        return energies

    # BLOCKS
    def blocks(self):
        """The leakage block and one input power block a pin."""
        self.leakage_items = [self.leakage_point(state) for state in self.states]
        blocks = [("leakage", self.leakage_items)]
        self.input_items = []
        for number, pin in enumerate(self.entry.inputs):
            spec = self.entry.capacitance.get(pin)
            if spec is None:
                raise PowerError(f"{self.entry.name}: the catalogue gives no stimulus for {pin}'s input power")
            items = [self.input_point(pin, spec, slew) for slew in self.input_index[pin]]
            self.input_items += items
            blocks.append((f"power{number}", items))
        return blocks

    def read(self, values):
        self.read_leakage(self.leakage_items, values)
        self.inputs = {}
        for point, _ in self.input_items:
            energies = self.read_input(point, values)
            got = self.inputs.setdefault(point.marker, {"index_1": list(self.input_index[point.marker]),
                                                        "rise": [], "fall": []})
            got["rise"].append(energies["rise"])
            got["fall"].append(energies["fall"])

    # EDGE ENERGY
    def after_edge(self, edge, side):
        """Pin levels once the measured edge of a point has settled."""
        where = f"{self.where}: {edge.name} side state {side}"
        levels = stepped(edge.start, edge.prepare + edge.sides[side], self.entry.name, self.entry.inputs, where)
        pin, level = edge.measured
        levels[pin] = level
        levels[edge.pin] = 1 if edge.output == "rise" else 0
        return levels, where

    def edge_energy(self, point, values):
        """Internal energy of the whole event of a delay point in the energy unit, or None with the reason.

        The measured output carries the point's load and every other output the first load.
        """
        charges = []
        for supply in SUPPLIES:
            charge = values.get(f"{point.key}_{supply}")
            if charge is None:
                return None, f"measure {supply} charge failed"
            charges.append(charge)
        loads = []
        for output in self.entry.outputs:
            name = "" if output == point.edge.pin else f"_{output.lower()}"
            pre, end = values.get(f"{point.key}{name}_pre"), values.get(f"{point.key}{name}_end")
            if pre is None or end is None:
                return None, f"level measure of {output} failed"
            load = point.load if output == point.edge.pin else self.bench.first_load
            loads.append((load * self.units.load_f, end - pre))
        levels, where = self.after_edge(point.edge, point.side)
        current = self.current_at(levels, where)
        energy = internal_energy(charges, self.use.vdd, current, point.window * 1e-9, loads)
        return energy / self.units.energy_j, None

    # EVENT SHARES
    def pin_energy(self, pin, level, slew, where):
        """The related pin's own written energy for an edge to 'level' at a slew, as a reader reads it."""
        got = self.inputs.get(pin)
        if got is None:
            raise PowerError(f"{where}: {pin} has no input energy table to take from the event")
        return tables.linear(got["index_1"], got["rise" if level else "fall"], slew)

    def part(self, edge, slew, event, moving):
        """An output's part of one event at a slew.

        A reader adds the related pin's own table and the table of every output that moves to one event,
        so each moving output holds an equal part of the event less the pin's own energy.
        """
        pin, level = edge.measured
        return (event - self.pin_energy(pin, level, slew, f"{self.where}: {edge.name}")) / moving

    def share(self, edge, events, moving):
        """The output table of an arc edge from the event energies at its grid points."""
        return [[self.part(edge, slew, event, moving) for event in row] for slew, row in zip(edge.index_1, events)]

    # LIBERTY
    def output_group(self, related_pin, edges, table, moving):
        """internal_power of one output arc, on the index of its written delay tables.

        'moving' gives each edge's count of outputs that its measured edge moves.
        """
        return model.InternalPower(related_pin, [
            model.Table(f"{edge.output}_power", list(edge.index_1), list(edge.index_2),
                        self.share(edge, table(edge, 2), moving(edge)))
            for edge in edges])

    def attach(self, cell):
        cell.leakage_power = [model.LeakagePower(state.when, self.leakage_power(state.when)) for state in self.states]
        cell.cell_leakage_power = mean(state.value for state in cell.leakage_power)
        for pin in cell.pins:
            if pin.name in self.inputs:
                got = self.inputs[pin.name]
                pin.internal_power.append(model.InternalPower(None, [
                    model.Table("rise_power", got["index_1"], None, [got["rise"]]),
                    model.Table("fall_power", got["index_1"], None, [got["fall"]])]))

    def report(self, edges, moving):
        leakage = [{"when": state.when, "current_a": self.leakage[state.when].current_a,
                    "quarters_a": list(self.leakage[state.when].quarters_a),
                    "power": self.leakage_power(state.when)} for state in self.states]
        arcs = []
        for edge in edges:
            if edge.failed or not edge.values:
                continue
            slew, load = edge.index_1[len(edge.index_1) // 2], edge.index_2[len(edge.index_2) // 2]
            event = edge.values[(slew, load)][2]
            pin, level = edge.measured
            arcs.append({"edge": edge.name, "table": f"{edge.output}_power", "slew": slew, "load": load,
                         "event": event, "pin": self.pin_energy(pin, level, slew, f"{self.where}: {edge.name}"),
                         "moving": moving(edge), "energy": self.part(edge, slew, event, moving(edge))})
        inputs = []
        for pin, got in self.inputs.items():
            middle = len(got["index_1"]) // 2
            inputs.append({"pin": pin, "slew": got["index_1"][middle], "rise": got["rise"][middle],
                           "fall": got["fall"][middle]})
        return {"leakage_unit": self.kit.header.attributes["leakage_power_unit"],
                "energy_unit_j": self.units.energy_j,
                "leakage": leakage, "cell_leakage_power": mean(row["power"] for row in leakage),
                "output_power": arcs, "input_power": inputs, "input_tables": self.inputs}


# TEXT REPORT
def report_lines(report):
    unit = report["leakage_unit"]
    energy = next((name for scale, name in ENERGY_NAMES.items() if math.isclose(scale, report["energy_unit_j"])),
                  f"{report['energy_unit_j']:g} J")
    lines = ["", f"| leakage state | supply current (pA) | third and fourth quarter of the window (pA) | "
                 f"leakage_power ({unit}) |", "| --- | --- | --- | --- |"]
    for row in report["leakage"]:
        first, second = row["quarters_a"]
        lines.append(f"| {row['when']} | {row['current_a'] * 1e12:.4f} | {first * 1e12:.4f}, {second * 1e12:.4f} | "
                     f"{row['power']:.6g} |")
    lines.append(f"| cell_leakage_power (mean) | | | {report['cell_leakage_power']:.6g} |")
    lines += ["", f"| arc edge | table | slew (ns) | load (pF) | event ({energy}) | related pin's own ({energy}) | "
                  f"outputs moving | written ({energy}) |", "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in report["output_power"]:
        lines.append(f"| {row['edge']} | {row['table']} | {row['slew']:g} | {row['load']:g} | {row['event']:.6f} | "
                     f"{row['pin']:.6f} | {row['moving']} | {row['energy']:.6f} |")
    lines += ["", f"| input pin | slew (ns) | rise_power ({energy}) | fall_power ({energy}) |", "| --- | --- | --- | --- |"]
    for row in report["input_power"]:
        lines.append(f"| {row['pin']} | {row['slew']:g} | {row['rise']:.6f} | {row['fall']:.6f} |")
    return lines
