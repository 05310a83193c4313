import json
import math
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import catalogue, corners, kitlib, liberty, model, tables
from .deck import Deck, DeckError, Event, parse_assignment, pwl, seconds, spice_number, template
from .errors import JetlvfError
from .run import progress, run_decks

ROOT = Path(__file__).resolve().parent.parent
MODELS = "libs.tech/combined/sky130.lib.spice"
NETLISTS = ROOT / "netlists"
START_NS = 0.2                  # first prepare edge
CALIBRATION_WINDOW_NS = 20.0
WINDOW_FACTOR = 3.0             # settle time multiple after the measured edge
WINDOW_FLOOR_NS = 0.5
LEVEL_BAND = 0.10               # output within 10 % of its rail before and after an edge
STUDY_AGREE_PCT = 0.5
STUDY_AGREE_PS = 0.2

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
    measured: tuple                 # (pin, level)
    index_1: list                   # input slews, ns
    index_2: list                   # loads, pF
    values: dict = field(default_factory=dict)       # (slew, load) -> (delay, transition)
    failed: list = field(default_factory=list)
    probes: list = field(default_factory=list)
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
    marker: str = ""


class Bench:
    """Stimulus timing and deck text for one cell at one use."""

    def __init__(self, entry, use, kit, netlist):
        self.entry = entry
        self.use = use
        self.kit = kit
        self.netlist = netlist
        self.thresholds = kit.thresholds()
        span = (self.thresholds["slew_upper_rise"] - self.thresholds["slew_lower_rise"]) / 100
        self.ramp_per_slew = 1 / span
        self.settle = None          # (load, settle ns) pairs from calibration
        self.counter = 0

    # TIMING
    def ramp(self, slew):
        return slew * self.ramp_per_slew

    def window(self, load):
        if self.settle is None:
            return CALIBRATION_WINDOW_NS
        loads = [item[0] for item in self.settle]
        settles = [item[1] for item in self.settle]
        if load <= loads[0]:
            settle = settles[0]
        elif load >= loads[-1]:
            settle = settles[-1] * load / loads[-1]
        else:
            k = tables.interval(loads, load)
            u = (load - loads[k]) / (loads[k + 1] - loads[k])
            settle = settles[k] + u * (settles[k + 1] - settles[k])
        return max(WINDOW_FACTOR * settle, WINDOW_FLOOR_NS)

    def step(self, ramp):
        return min(10e-3, max(1e-3, ramp / 10))

    def sharp(self):
        return self.ramp(self.fastest_slew)

    def schedule(self, start, prepare, measured, load, measured_slew, extra=()):
        """Events of one point: prepare edges one window apart, then the measured edge(s)."""
        gap = self.window(load)
        events = []
        time_ns = START_NS
        for step in prepare:
            pin, level = parse_assignment(step, self.entry.name)
            events.append(Event(pin, level, time_ns, self.sharp()))
            time_ns += self.sharp() + gap
        measured_events = []
        for pin, level in [measured, *extra]:
            event = Event(pin, level, time_ns, self.ramp(measured_slew))
            events.append(event)
            measured_events.append(event)
            time_ns += event.ramp + gap
        return events, measured_events, time_ns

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

    def key(self, prefix):
        self.counter += 1
        return f"{prefix}{self.counter}"

    def edge_point(self, edge, slew, load, prefix="p", step_scale=1.0):
        start = dict(edge.start)
        events, (measured,), stop = self.schedule(start, edge.prepare, edge.measured, load, slew)
        key = self.key(prefix)
        out = edge.pin
        vdd = self.use.vdd
        direction = edge.output
        t = self.thresholds
        levels = {
            "o50": t[f"output_{direction}"] / 100 * vdd,
            "olo": t[f"slew_lower_{direction}"] / 100 * vdd,
            "ohi": t[f"slew_upper_{direction}"] / 100 * vdd,
        }
        td = seconds(measured.start)
        measures = [f"meas tran {key}_pre find v({out}) at={td}"]
        for name, volts in levels.items():
            measures.append(f"meas tran {key}_{name} when v({out})={spice_number(volts)} {direction}=1 td={td}")
        step = self.step(measured.ramp) * step_scale
        measures.append(f"meas tran {key}_end find v({out}) at={seconds(stop - 2 * step)}")
        loads = {pin: self.first_load for pin in self.entry.outputs}
        loads[out] = load
        text = template("point.sp").substitute(
            label=f"{edge.name} slew {slew} load {load}",
            alters=self.alters(start, events, loads),
            step=seconds(step), stop=seconds(stop),
            measures="\n".join(measures + [f'echo "{key}_{name} = $&{key}_{name}" >> {{results}}'
                                           for name in ("pre", *levels, "end")]))
        point = Point(key, edge, slew, load, step)
        point.marker = measured
        return point, text

    def read_edge_point(self, point, values):
        """Delay and transition of a point in ns, or None with the reason."""
        key = point.key
        got = {name: values.get(f"{key}_{name}") for name in ("pre", "o50", "olo", "ohi", "end")}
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
        measured = point.marker
        direction = "rise" if measured.level else "fall"
        input_fraction = self.thresholds[f"input_{direction}"] / 100
        if not measured.level:
            input_fraction = 1 - input_fraction
        input_time = measured.start + input_fraction * measured.ramp
        delay = got["o50"] * 1e9 - input_time
        transition = abs(got["ohi"] - got["olo"]) * 1e9
        return (delay, transition), None

    def capacitance_point(self, pin, spec, slew):
        start = dict(spec["start"])
        prepared = dict(start)
        for step in spec.get("prepare", []):
            name, level = parse_assignment(step, self.entry.name)
            prepared[name] = level
        level = prepared[pin]
        events, measured, stop = self.schedule(start, spec.get("prepare", []), (pin, 1 - level),
                                               self.first_load, slew, extra=[(pin, level)])
        key = self.key("c")
        measures = []
        for event in measured:
            edge = "rise" if event.level else "fall"
            measures.append(f"meas tran {key}_{edge} integ i(v{pin.lower()}) "
                            f"from={seconds(event.start)} to={seconds(event.start + event.ramp)}")
            measures.append(f'echo "{key}_{edge} = $&{key}_{edge}" >> {{results}}')
        loads = {name: self.first_load for name in self.entry.outputs}
        text = template("point.sp").substitute(
            label=f"capacitance {pin}", alters=self.alters(start, events, loads),
            step=seconds(self.step(self.ramp(slew))), stop=seconds(stop), measures="\n".join(measures))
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
        loads = "\n".join(f"cl{pin.lower()} {pin} 0 1f" for pin in self.entry.outputs)
        fields = {
            "cell": self.entry.name, "use": self.use.name, "models": str(kitlib.kit_root() / MODELS),
            "section": self.use.section, "netlist": str(self.netlist), "temp": spice_number(self.use.temp),
            "vdd": spice_number(self.use.vdd), "options": deck_options(), "sources": sources,
            "ports": " ".join(self.entry.ports), "loads": loads,
        }
        return Deck(self.entry.name, self.use.name, template("common.sp"), fields, self.netlist,
                    fields["models"])


def deck_options():
    from .deck import OPTIONS
    return OPTIONS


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
            edges.append(Edge(entry.name, arc, spec["output"], dict(spec["start"]), list(spec.get("prepare", [])),
                              (pin, level), list(index[0]), list(index[1])))
    if not edges:
        raise CharError(f"{entry.name}: the catalogue gives no arcs to characterise yet")
    return edges


def run_block(bench, name, items, jobs):
    """Run points as one block of the cell's deck; return {key: values}."""
    if not items:
        return {}
    deck = bench.deck()
    deck.add(name, "\n".join(text for _, text in items))
    (results,) = run_decks(jobs, [deck], log=progress)
    return results[name]


class CellRun:
    def __init__(self, entry, use, kit, netlist, jobs):
        self.entry = entry
        self.use = use
        self.kit = kit
        self.bench = Bench(entry, use, kit, netlist)
        self.jobs = jobs
        self.edges = edges_of(entry, kit)
        self.bench.fastest_slew = min(min(edge.index_1) for edge in self.edges)
        self.bench.first_load = min(edge.index_2[0] for edge in self.edges)
        self.capacitance = {}
        self.study = []
        self.left_out = []

    # CALIBRATION
    def calibrate(self):
        items = []
        for edge in self.edges:
            for load in (edge.index_2[0], edge.index_2[-1]):
                items.append(self.bench.edge_point(edge, edge.index_1[-1], load, prefix="k"))
        values = run_block(self.bench, "calibration", items, self.jobs)
        settle = {}
        for point, _ in items:
            got, reason = self.bench.read_edge_point(point, values)
            if got is None:
                raise CharError(f"{self.entry.name} at {self.use.name}: calibration of {point.edge.name} "
                                f"at {point.load} pF failed: {reason}")
            ramp = self.bench.ramp(point.slew)
            after = got[0] + ramp / 2 + got[1] / 0.6
            settle[point.load] = max(settle.get(point.load, 0.0), after)
        self.bench.settle = sorted(settle.items())

    # GRID AND REFINEMENT
    def grid_items(self, edge, slews, loads):
        return [self.bench.edge_point(edge, slew, load) for slew in slews for load in loads
                if (slew, load) not in edge.values]

    def probe_items(self, edge, only=None):
        items = []
        for _, _, x, y in tables.centres(edge.index_1, edge.index_2, only):
            point, text = self.bench.edge_point(edge, x, y, prefix="q")
            items.append((point, text))
        return items

    def table(self, edge, column):
        return [[edge.values[(x, y)][column] for y in edge.index_2] for x in edge.index_1]

    def collect(self, items, values):
        """Store grid results; a failed grid point fails its edge."""
        probes = []
        for point, _ in items:
            got, reason = self.bench.read_edge_point(point, values)
            if point.key.startswith("q"):
                if got is None:
                    point.edge.failed.append(f"probe at slew {point.slew:.5g} ns, load {point.load:.5g} pF: {reason}")
                else:
                    probes.append((point, got))
                continue
            if got is None:
                point.edge.failed.append(f"slew {point.slew:.5g} ns, load {point.load:.5g} pF: {reason}")
            else:
                point.edge.values[(point.slew, point.load)] = got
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

        progress(f"{name}: grid, capacitance and first probes")
        items = []
        for edge in self.edges:
            items += self.grid_items(edge, edge.index_1, edge.index_2)
        capacitance_items = self.capacitance_items()
        probe_items = [item for edge in self.edges for item in self.probe_items(edge)]
        study_items = self.study_items()
        values = run_block(self.bench, "grid", items + capacitance_items + probe_items + study_items, self.jobs)
        self.collect(items, values)
        self.read_capacitances(capacitance_items, values)
        probes = self.collect(probe_items, values)
        self.read_study(study_items, values)

        for round_number in (1, 2, 3):
            refine = {}
            for edge in self.edges:
                if edge.failed:
                    continue
                records = self.judge(edge, probes)
                edge.probes.append(records)
                misses = [r for r in records if r.refine]
                if misses and round_number < 3:
                    refine[edge.name] = misses
                elif misses:
                    record = tables.worst(misses)
                    edge.failed.append(f"{record.table} misses its centre probe at slew {record.x:.5g} ns, "
                                       f"load {record.y:.5g} pF by {record.error * 1e3:.2f} ps "
                                       f"({100 * record.error / abs(record.probed):.2f} %) after two refinements")
            if not refine:
                break
            progress(f"{name}: refinement round {round_number}")
            items, probe_items = [], []
            for edge in self.edges:
                misses = refine.get(edge.name)
                if not misses:
                    continue
                old_1, old_2 = list(edge.index_1), list(edge.index_2)
                add_1 = {(old_1[tables.interval(old_1, r.x)] + old_1[tables.interval(old_1, r.x) + 1]) / 2 for r in misses}
                add_2 = {(old_2[tables.interval(old_2, r.y)] + old_2[tables.interval(old_2, r.y) + 1]) / 2 for r in misses}
                edge.index_1 = tables.insert(old_1, add_1)
                edge.index_2 = tables.insert(old_2, add_2)
                edge.added.append({"round": round_number, "index_1": sorted(add_1), "index_2": sorted(add_2)})
                items += self.grid_items(edge, edge.index_1, edge.index_2)
                old_cells_1 = set(zip(old_1, old_1[1:]))
                old_cells_2 = set(zip(old_2, old_2[1:]))

                def new_cell(i, j, edge=edge, old_cells_1=old_cells_1, old_cells_2=old_cells_2):
                    return ((edge.index_1[i], edge.index_1[i + 1]) not in old_cells_1
                            or (edge.index_2[j], edge.index_2[j + 1]) not in old_cells_2)
                probe_items += self.probe_items(edge, new_cell)
            values = run_block(self.bench, f"refine{round_number}", items + probe_items, self.jobs)
            self.collect(items, values)
            probes = self.collect(probe_items, values)
        return self.cell()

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
        index = self.edges[0].index_1
        return index[len(index) // 2]

    def read_capacitances(self, items, values):
        for point, _ in items:
            got, reason = self.bench.read_capacitance(point, values)
            if got is None:
                raise CharError(f"{self.entry.name} at {self.use.name}: capacitance of {point.marker}: {reason}")
            self.capacitance[point.marker] = got

    # TIMESTEP STUDY
    def study_items(self):
        items = []
        seen = set()
        for edge in self.edges:
            if edge.name in seen:
                continue
            seen.add(edge.name)
            slew = edge.index_1[len(edge.index_1) // 2]
            load = edge.index_2[len(edge.index_2) // 2]
            fine, text = self.bench.edge_point(edge, slew, load, prefix="s", step_scale=0.1)
            text = "option reltol=1e-4\n" + text + "\noption reltol=1e-3"
            items.append((fine, text))
        return items

    def read_study(self, items, values):
        for point, _ in items:
            fine, reason = self.bench.read_edge_point(point, values)
            coarse = point.edge.values.get((point.slew, point.load))
            if fine is None or coarse is None:
                raise CharError(f"{self.entry.name} at {self.use.name}: timestep study of {point.edge.name} "
                                f"could not be judged ({reason or 'grid point failed'})")
            for column, kind in enumerate(EDGE_TABLES[point.edge.output]):
                error = abs(coarse[column] - fine[column])
                limit = max(STUDY_AGREE_PCT / 100 * abs(fine[column]), STUDY_AGREE_PS * 1e-3)
                self.study.append({"edge": point.edge.name, "table": kind, "slew": point.slew, "load": point.load,
                                   "step_ps": point.step * 10 * 1e3, "coarse_ns": coarse[column],
                                   "fine_ns": fine[column], "error_ps": error * 1e3, "pass": error <= limit})

    # LIBERTY CELL
    def cell(self):
        pins = []
        for spec in self.entry.pins:
            pin = model.Pin(spec["name"], spec["direction"], clock=spec.get("clock", False),
                            function=spec.get("function"))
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
            failed = [edge for edge in edges if edge.failed]
            if failed:
                for edge in failed:
                    self.left_out.append({"arc": edge.name, "reasons": edge.failed})
                continue
            timing = model.Timing(related, timing_type, edges[0].arc.get("timing_sense"), [])
            for edge in edges:
                for column, kind in enumerate(EDGE_TABLES[edge.output]):
                    timing.tables.append(model.Table(kind, list(edge.index_1), list(edge.index_2),
                                                     self.table(edge, column)))
            by_name[pin_name].timings.append(timing)
        storage = None
        if self.entry.storage:
            attributes = {k: v for k, v in self.entry.storage.items() if k not in ("group", "names")}
            storage = model.Storage(self.entry.storage["group"], tuple(self.entry.storage["names"]), attributes)
        pg_pins = [model.PgPin(p["name"], p["pg_type"], p["name"]) for p in self.entry.pg_pins]
        return model.Cell(self.entry.name, kitlib.cell_area(self.entry.name), pg_pins, pins, storage)

    def report(self):
        return {
            "cell": self.entry.name,
            "use": self.use.name,
            "settle_ns": self.bench.settle,
            "capacitance_pf": self.capacitance,
            "added": {edge.name: edge.added for edge in self.edges if edge.added},
            "probe_worst": {edge.name: worst_probe(edge) for edge in self.edges if edge.probes},
            "left_out": self.left_out,
            "study": self.study,
        }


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
    raise CharError("the plain netlist path is not built yet (listed in signoff/pending)")


def characterise(cells, use, netlist="extracted", out="build/lib", jobs=None, method="mc", samples=100, seed=7):
    started = time.monotonic()
    use = corners.load(use)
    if use.outside_models:
        progress(f"warning: {corners.flag_message(use)}")
    kit = kitlib.load(use)
    runs = []
    for cell in cells:
        entry = catalogue.load(cell)
        runs.append(CellRun(entry, use, kit, netlist_path(cell, netlist), jobs))
    library_cells = [run.characterise() for run in runs]
    comments = []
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
    liberty.write_library(library, use, kit, out / f"{use.name}.lib")
    write_text_report(out / f"{use.name}.report.txt", report)
    progress(f"wrote {out / (use.name + '.lib')} in {report['seconds']} s")
    return report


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
        lines += ["", "| timestep study | step (ps) | coarse (ns) | fine (ns) | difference (ps) | agrees |",
                  "| --- | --- | --- | --- | --- | --- |"]
        for row in cell["study"]:
            lines.append(f"| {row['edge']} {row['table']} | {row['step_ps']:.2f} | {row['coarse_ns']:.5f} | "
                         f"{row['fine_ns']:.5f} | {row['error_ps']:.3f} | {'yes' if row['pass'] else 'no'} |")
        if cell["left_out"]:
            lines += ["", "Left out of the library:"]
            lines += [f"- {item['arc']}: {'; '.join(item['reasons'])}" for item in cell["left_out"]]
        lines.append("")
    path.write_text("\n".join(lines))
