import argparse
import json
import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from string import Template

from liberty.parser import parse_liberty

from . import catalogue, corners, deck
from .errors import JetlvfError

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "templates" / "chain.sp"
STA_SCRIPT = ROOT / "sta" / "paths.tcl"
MODELS = Path("libs.tech") / "combined" / "sky130.lib.spice"
FLOP = "sky130_fd_sc_hd__dfrtp_4"
LATCH = "sky130_fd_sc_hd__dlxtn_1"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_2"
BOUND_PCT = 10.0
EDGES = ("rise", "fall")
SUPPLIES = {"VGND": "vgnd", "VNB": "vnb", "VPB": "vpb", "VPWR": "vpwr"}


class PathError(JetlvfError):
    pass


# CHAINS
@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple          # (pin, net) pairs in Verilog order


@dataclass(frozen=True)
class Endpoint:
    name: str            # OpenSTA pin or port
    node: str            # SPICE node
    launch: str | None   # flop whose Q starts the path; None on a clock pin
    wire_ff: float       # lumped wire capacitance on the node
    rise_edge: int       # clock edge that launches the rise, counted from 1
    fall_edge: int

    @property
    def on_clock(self):
        return self.launch is None

    def trigger(self, edge):
        """Clock port edge and its number that the given edge of this endpoint follows."""
        count = self.rise_edge if edge == "rise" else self.fall_edge
        return (edge if self.on_clock else "rise"), count


@dataclass(frozen=True)
class Chain:
    name: str
    top: str
    instances: tuple
    endpoints: tuple
    clock_edges: int
    ties: tuple = ()                             # (port, level) by case analysis and a constant source
    clock: str = "clk"
    reset: str = "reset_b"
    data: str = "din"
    output: str = "q"
    clock_slew_ns: float = 0.1                   # 20-80 %, off the kit's index points
    data_slew_ns: float = 0.1
    period_ns: float = 4.0
    first_edge_ns: float = 4.0                   # 50 % point of the first rising clock edge
    reset_release_ns: float = 1.0
    step_ps: float = 5.0

    @property
    def cells(self):
        return list(dict.fromkeys(instance.cell for instance in self.instances))

    @property
    def inputs(self):
        return [self.clock, self.reset, self.data] + [port for port, _ in self.ties]

    @property
    def wires(self):
        nets = [net for instance in self.instances for _, net in instance.pins]
        return [net for net in dict.fromkeys(nets) if net not in self.inputs and net != self.output]

    @property
    def clock_pins(self):
        """Pins on the clock port's net, which must see the port's own transition."""
        return [f"{instance.name}/{pin}" for instance in self.instances
                for pin, net in instance.pins if net == self.clock]

    @property
    def stop_ns(self):
        return self.first_edge_ns + (self.clock_edges - 1) * self.period_ns + self.period_ns / 2


def flop(name, clock, data, output):
    return Instance(name, FLOP, (("CLK", clock), ("D", data), ("RESET_B", "reset_b"), ("Q", output)))


# The latch is held transparent, so its D to Q arc is timed as a combinational step between the
# flops. The gated clock times CLK to GCLK as part of the clock network, at the flop's CLK pin.
CHAINS = {
    "dfrtp_4": Chain(
        "dfrtp_4", "chain",
        instances=(flop("ff1", "clk", "din", "d2"), flop("ff2", "clk", "d2", "d3"),
                   flop("ff3", "clk", "d3", "d4"), flop("ff4", "clk", "d4", "q")),
        endpoints=(Endpoint("ff2/D", "d2", "ff1", 5.0, 1, 2), Endpoint("ff3/D", "d3", "ff2", 20.0, 2, 3),
                   Endpoint("ff4/D", "d4", "ff3", 50.0, 3, 4), Endpoint("q", "q", "ff4", 150.0, 4, 5)),
        clock_edges=5),
    "latch": Chain(
        "latch", "latch_path",
        instances=(flop("ff1", "clk", "din", "d2"),
                   Instance("lat", LATCH, (("D", "d2"), ("GATE_N", "gate_n"), ("Q", "d3"))),
                   flop("ff2", "clk", "d3", "q")),
        endpoints=(Endpoint("lat/D", "d2", "ff1", 20.0, 1, 2), Endpoint("ff2/D", "d3", "ff1", 50.0, 1, 2),
                   Endpoint("q", "q", "ff2", 150.0, 2, 3)),
        ties=(("gate_n", 0),), clock_edges=3),
    "gated_clock": Chain(
        "gated_clock", "gated_clock",
        instances=(Instance("cg", CLOCK_GATE, (("CLK", "clk"), ("GATE", "en"), ("GCLK", "gclk"))),
                   flop("ff1", "gclk", "din", "q")),
        endpoints=(Endpoint("ff1/CLK", "gclk", None, 20.0, 1, 1), Endpoint("q", "q", "ff1", 150.0, 1, 2)),
        ties=(("en", 1),), clock_edges=2),
}
CHAIN = CHAINS["dfrtp_4"]
DEFAULT_CHAINS = ("dfrtp_4",)


def select_chains(names):
    chosen = []
    for name in names:
        if name not in CHAINS:
            raise PathError(f"unknown chain {name!r}; the chains are {', '.join(CHAINS)}")
        if name in chosen:
            raise PathError(f"chain {name} is given twice")
        chosen.append(name)
    if not chosen:
        raise PathError("no chain given")
    return [CHAINS[name] for name in chosen]


def verilog(chain):
    lines = [f"module {chain.top} ({', '.join(chain.inputs + [chain.output])});",
             f"  input {', '.join(chain.inputs)};",
             f"  output {chain.output};",
             f"  wire {', '.join(chain.wires)};"]
    for instance in chain.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins)
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# LIBRARY HEADER
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")


def parse_library(lib_path):
    path = Path(lib_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PathError(f"{path}: {error.strerror}") from None
    try:
        return parse_liberty(text)
    except Exception as error:
        raise PathError(f"{path}: the library does not parse ({error})") from None


def thresholds(library, origin):
    values = {}
    for name in THRESHOLDS:
        value = library[name]
        if value is None:
            raise PathError(f"{origin}: the library header has no {name}")
        try:
            values[name] = float(value)
        except (TypeError, ValueError):
            raise PathError(f"{origin}: garbled {name} {value!r}") from None
    for edge in EDGES:
        lower = values[f"slew_lower_threshold_pct_{edge}"]
        upper = values[f"slew_upper_threshold_pct_{edge}"]
        if not 0 <= lower < upper <= 100:
            raise PathError(f"{origin}: slew thresholds {lower} and {upper} % for {edge} are not in order")
    if values["slew_derate_from_library"] <= 0:
        raise PathError(f"{origin}: slew_derate_from_library must be above zero")
    return values


def ramp_ns(slew_ns, edge, header):
    """Full 0-100 % length of a linear ramp whose table slew is slew_ns."""
    span = header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]
    return slew_ns * header["slew_derate_from_library"] * 100.0 / span


# STIMULUS
def pwl(edges, slew_ns, header, vdd):
    """PWL text for a source starting low; edges are (time of the 50 % point in ns, edge)."""
    points = [(0.0, 0.0)]
    level = 0.0
    for centre, edge in edges:
        ramp = ramp_ns(slew_ns, edge, header)
        pct = header[f"input_threshold_pct_{edge}"] / 100.0
        start = centre - (pct if edge == "rise" else 1.0 - pct) * ramp
        if start <= points[-1][0]:
            raise PathError(f"stimulus edges overlap at {centre} ns")
        target = vdd if edge == "rise" else 0.0
        points += [(start, level), (start + ramp, target)]
        level = target
    return " ".join(f"{when:.6g}n {volts:.6g}" for when, volts in points)


def clock_edges(chain):
    edges = []
    for number in range(chain.clock_edges):
        rise = chain.first_edge_ns + number * chain.period_ns
        edges += [(rise, "rise"), (rise + chain.period_ns / 2, "fall")]
    return edges


# SPICE DECK
def subckt_ports(netlist, cell):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise PathError(f"{netlist}: {error.strerror}") from None
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise PathError(f"{netlist}: no .subckt {cell}")


def netlist_path(netlist_dir, cell):
    return Path(netlist_dir) / f"{cell}.spice"


def instance_line(instance, ports):
    nets = dict(SUPPLIES, **dict(instance.pins))
    loose = [port for port in ports if port not in nets]
    if loose:
        raise PathError(f"instance {instance.name} leaves {' '.join(loose)} of {instance.cell} unconnected")
    return f"x{instance.name} {' '.join(nets[port] for port in ports)} {instance.cell}"


def deck_text(chain, use, header, netlist_dir, models, results):
    includes, ports = [], {}
    for cell in chain.cells:
        netlist = netlist_path(netlist_dir, cell)
        ports[cell] = subckt_ports(netlist, cell)
        expected = catalogue.load(cell).ports
        if sorted(ports[cell]) != sorted(expected):
            raise PathError(f"{netlist}: subckt {cell} has ports {' '.join(ports[cell])}, "
                            f"expected {' '.join(expected)}")
        includes.append(f'.include "{netlist.resolve()}"')
    instances = [instance_line(instance, ports[instance.cell]) for instance in chain.instances]
    ties = [f"v{port} {port} 0 {level * use.vdd:g}" for port, level in chain.ties]
    wires = [f"cwire_{point.node} {point.node} 0 {point.wire_ff:g}f" for point in chain.endpoints]

    measures, echoes = [], []
    for point in chain.endpoints:
        for edge in EDGES:
            name = f"{point.node}_{edge}"
            level = use.vdd * header[f"output_threshold_pct_{edge}"] / 100.0
            trigger, count = point.trigger(edge)
            trigger_level = use.vdd * header[f"input_threshold_pct_{trigger}"] / 100.0
            measures.append(f"meas tran {name} trig v({chain.clock}) val={trigger_level:.6g} {trigger}={count} "
                            f"targ v({point.node}) val={level:.6g} {edge}=1")
            echoes.append(f'echo "{name} = $&{name}" >> {results}')

    data_centre = chain.first_edge_ns - chain.period_ns / 2
    fields = {
        "chain": chain.name, "use": use.name, "models": models, "section": use.section,
        "includes": "\n".join(includes), "temp": f"{use.temp:g}", "vdd": f"{use.vdd:g}", "options": deck.OPTIONS,
        "clock": chain.clock, "reset": chain.reset, "data": chain.data,
        "clock_pwl": pwl(clock_edges(chain), chain.clock_slew_ns, header, use.vdd),
        "reset_pwl": pwl([(chain.reset_release_ns, "rise")], chain.data_slew_ns, header, use.vdd),
        "data_pwl": pwl([(data_centre, "rise"), (data_centre + chain.period_ns, "fall")],
                        chain.data_slew_ns, header, use.vdd),
        "ties": "\n".join(ties), "instances": "\n".join(instances), "wires": "\n".join(wires),
        "step": f"{chain.step_ps:g}p", "stop": f"{chain.stop_ns:g}n",
        "measures": "\n".join(measures), "echoes": "\n".join(echoes), "results": results,
    }
    try:
        return Template(TEMPLATE.read_text()).substitute(fields)
    except OSError as error:
        raise PathError(f"{TEMPLATE}: {error.strerror}") from None
    except (KeyError, ValueError) as error:
        raise PathError(f"{TEMPLATE}: bad placeholder {error}") from None


def parse_results(text, origin, names):
    """Delays in ns from the deck's 'name = value' lines; every name must be there once, as a number."""
    try:
        read = deck.parse_results(text, origin)
    except JetlvfError as error:
        raise PathError(str(error)) from None
    values = {}
    for name, value in read.items():
        if name not in names:
            raise PathError(f"{origin}: unexpected result {name}")
        if value is None:
            raise PathError(f"{origin}: measurement {name} failed")
        if not math.isfinite(value) or value <= 0:
            raise PathError(f"{origin}: {name} = {value} is no delay")
        values[name] = value * 1e9
    missing = [name for name in names if name not in values]
    if missing:
        raise PathError(f"{origin}: no result for {', '.join(missing)}")
    return values


def error_lines(text, origin):
    for number, line in enumerate(text.splitlines(), start=1):
        if line.lstrip().lower().startswith("error"):
            raise PathError(f"{origin}:{number}: {line.strip()}")


def run_tool(command, folder, label, env=None):
    try:
        process = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env)
    except FileNotFoundError:
        raise PathError(f"{label}: {command[0]} is not on PATH") from None
    except OSError as error:
        raise PathError(f"{label}: {command[0]} cannot be run ({error})") from None
    return process


def run_spice(chain, use, header, netlist_dir, folder):
    kit_models = catalogue.kit_root() / MODELS
    if not kit_models.is_file():
        raise PathError(f"the model library {kit_models} is missing")
    for cell in chain.cells:
        netlist = netlist_path(netlist_dir, cell)
        if not netlist.is_file():
            raise PathError(f"netlist {netlist} is missing")

    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "chain.results"
    results.unlink(missing_ok=True)
    (folder / "chain.sp").write_text(deck_text(chain, use, header, netlist_dir, kit_models, results.name))
    (folder / ".spiceinit").write_text(deck.SPICEINIT)

    started = time.monotonic()
    process = run_tool(["ngspice", "-b", "chain.sp"], folder, f"chain {chain.name} at {use.name}")
    seconds = time.monotonic() - started
    (folder / "ngspice.out").write_text(process.stdout)
    (folder / "ngspice.err").write_text(process.stderr)
    error_lines(process.stdout, folder / "ngspice.out")
    error_lines(process.stderr, folder / "ngspice.err")
    if process.returncode != 0:
        raise PathError(f"ngspice exited with {process.returncode} on chain {chain.name}; see {folder}")
    if not results.is_file():
        raise PathError(f"ngspice wrote no results ({results})")

    names = [f"{point.node}_{edge}" for point in chain.endpoints for edge in EDGES]
    values = parse_results(results.read_text(), results, names)
    delays = {(point.name, edge): values[f"{point.node}_{edge}"] for point in chain.endpoints for edge in EDGES}
    return delays, seconds


# OPENSTA
def tcl_list(items):
    return "{" + " ".join(str(item) for item in items) + "}"


def sta_setup(chain, lib_path, verilog_path):
    loads = []
    port_loads = []
    for point in chain.endpoints:
        target = port_loads if point.node == chain.output else loads
        target += [point.node, f"{point.wire_ff * 1e-15:.6g}"]
    endpoints = []
    for point in chain.endpoints:
        if not point.on_clock:
            endpoints += [point.name, point.launch]
    case_values = [chain.reset, 1]
    for port, level in chain.ties:
        case_values += [port, level]
    return "\n".join([
        f"set liberty_file {{{Path(lib_path).resolve()}}}",
        f"set verilog_file {{{Path(verilog_path).resolve()}}}",
        f"set top {chain.top}",
        f"set clock_port {chain.clock}",
        f"set period {chain.period_ns * 1e-9:.6g}",
        f"set clock_slew {chain.clock_slew_ns * 1e-9:.6g}",
        f"set data_ports {tcl_list([chain.data])}",
        f"set data_slew {chain.data_slew_ns * 1e-9:.6g}",
        f"set output_ports {tcl_list([chain.output])}",
        f"set case_values {tcl_list(case_values)}",
        f"set net_loads {tcl_list(loads)}",
        f"set port_loads {tcl_list(port_loads)}",
        f"set endpoints {tcl_list(endpoints)}",
        f"set clock_endpoints {tcl_list(point.name for point in chain.endpoints if point.on_clock)}",
        f"set clock_pins {tcl_list(chain.clock_pins)}",
        f"source {{{STA_SCRIPT}}}",
    ]) + "\n"


PROBLEM = re.compile(r"\b(warning|error)\b", re.IGNORECASE)
KEYWORDS = ("UNIT", "ARRIVAL", "CLOCK_ARRIVAL", "CLOCK_SLEW", "END")


def parse_sta(text, origin, chain):
    """Arrivals in ns from the OpenSTA log; any warning, error or missing line fails.

    A clock pin's arrival is given from the clock port's edge of the same direction."""
    scale = None
    arrivals = {}
    clock_arrivals = {}
    clock_slews = {}
    complete = False
    expected = {point.name: point for point in chain.endpoints if not point.on_clock}
    clock_expected = [point.name for point in chain.endpoints if point.on_clock]
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{origin}:{number}"
        if PROBLEM.search(line):
            raise PathError(f"{where}: OpenSTA says {line.strip()!r}")
        words = line.split()
        if not words or words[0] not in KEYWORDS:
            continue
        try:
            if words[0] == "UNIT":
                if len(words) != 3 or words[1] != "time":
                    raise ValueError
                scale = float(words[2])
            elif words[0] == "ARRIVAL":
                if len(words) != 6 or words[1] not in expected or words[2] not in EDGES:
                    raise ValueError
                key = (words[1], words[2])
                if key in arrivals:
                    raise PathError(f"{where}: arrival at {words[1]} {words[2]} given twice")
                launch = expected[words[1]].launch
                if words[4] != f"{launch}/Q" or words[5] != "clk":
                    raise PathError(f"{where}: the path to {words[1]} starts at {words[4]} on clock {words[5]}, "
                                    f"not at {launch}/Q on clk")
                arrivals[key] = float(words[3])
            elif words[0] == "CLOCK_ARRIVAL":
                if len(words) != 4 or words[1] not in clock_expected or words[2] not in EDGES:
                    raise ValueError
                key = (words[1], words[2])
                if key in clock_arrivals:
                    raise PathError(f"{where}: clock arrival at {words[1]} {words[2]} given twice")
                clock_arrivals[key] = float(words[3])
            elif words[0] == "CLOCK_SLEW":
                if len(words) != 4 or words[2] not in EDGES:
                    raise ValueError
                clock_slews[(words[1], words[2])] = float(words[3])
            else:
                if len(words) != 1:
                    raise ValueError
                complete = True
        except ValueError:
            raise PathError(f"{where}: unparsed line {line.strip()!r}") from None
    if not complete:
        raise PathError(f"{origin}: the OpenSTA report ends early (no END line)")
    if scale is None or not scale > 0:
        raise PathError(f"{origin}: the OpenSTA report gives no time unit")

    missing = [f"{name} {edge}" for name in expected for edge in EDGES if (name, edge) not in arrivals]
    missing += [f"{name} {edge}" for name in clock_expected for edge in EDGES if (name, edge) not in clock_arrivals]
    if missing:
        raise PathError(f"{origin}: no arrival for {', '.join(missing)}")
    # A clock pin slew other than the port's input transition means OpenSTA timed an ideal clock.
    for pin in chain.clock_pins:
        slew = clock_slews.get((pin, "rise"))
        if slew is None:
            raise PathError(f"{origin}: no clock slew at {pin}")
        if abs(slew * scale * 1e9 - chain.clock_slew_ns) > 1e-6:
            raise PathError(f"{origin}: clock slew at {pin} is {slew}, "
                            f"not the input transition of {chain.clock_slew_ns} ns")

    values = {key: value * scale * 1e9 for key, value in arrivals.items()}
    for (pin, edge), value in clock_arrivals.items():
        latency = value * scale * 1e9 - (0.0 if edge == "rise" else chain.period_ns / 2)
        # An ideal clock, or one stopped at the gate, reaches the pin with no latency at all.
        if not math.isfinite(latency) or latency <= 0:
            raise PathError(f"{origin}: clock latency at {pin} {edge} is {latency:g} ns, "
                            f"so the clock was not propagated to it")
        values[(pin, edge)] = latency
    return values


def run_sta(lib_path, folder, chain=CHAIN):
    """OpenSTA arrivals in ns at every endpoint of the chain, keyed by (endpoint, edge)."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise PathError(f"library {lib_path} is missing")
    if not STA_SCRIPT.is_file():
        raise PathError(f"{STA_SCRIPT} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog_path = folder / f"{chain.top}.v"
    verilog_path.write_text(verilog(chain))
    (folder / "run.tcl").write_text(sta_setup(chain, lib_path, verilog_path))

    process = run_tool(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], folder,
                       f"OpenSTA on chain {chain.name}")
    log = folder / "sta.log"
    log.write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise PathError(f"OpenSTA exited with {process.returncode}; see {log}")
    return parse_sta(process.stdout + process.stderr, log, chain)


# COMPARISON
def compare(sta, spice, bound_pct=BOUND_PCT):
    """Rows of (endpoint, edge, sta, spice, error %) and the worst; an arrival on one side only fails."""
    if set(sta) != set(spice):
        only = sorted(set(sta) ^ set(spice))
        raise PathError(f"OpenSTA and ngspice disagree on the endpoints: {only}")
    if not sta:
        raise PathError("no arrivals to compare")
    rows = []
    for key in spice:
        reference = spice[key]
        if not reference > 0:
            raise PathError(f"ngspice delay at {key[0]} {key[1]} is {reference} ns, which is no delay")
        error = 100.0 * (sta[key] - reference) / reference
        rows.append({"endpoint": key[0], "edge": key[1], "sta_ns": sta[key], "spice_ns": reference,
                     "error_pct": error, "passed": abs(error) <= bound_pct})
    worst = max(rows, key=lambda row: abs(row["error_pct"]))
    return rows, worst, all(row["passed"] for row in rows)


def judge(chain, sta, spice, bound_pct=BOUND_PCT, seconds=0.0):
    """Rows of one chain, each naming the chain and its wire, and the chain's summary."""
    rows, worst, passed = compare(sta, spice, bound_pct)
    wires = {point.name: point.wire_ff for point in chain.endpoints}
    for row in rows:
        row["chain"] = chain.name
        row["wire_ff"] = wires[row["endpoint"]]
    summary = {"name": chain.name, "cells": chain.cells, "worst": worst, "passed": passed,
               "spice_seconds": round(seconds, 2)}
    return rows, summary


def combine(judged):
    """All rows, the worst over every chain and the verdict."""
    if not judged:
        raise PathError("no chain was timed")
    rows = [row for chain_rows, _ in judged for row in chain_rows]
    worst = max((summary["worst"] for _, summary in judged), key=lambda row: abs(row["error_pct"]))
    return rows, worst, all(summary["passed"] for _, summary in judged)


def library_cells(library):
    return {str(group.args[0]).strip('"') for group in library.get_groups("cell") if group.args}


def check_paths(lib_path, use_name, netlist_dir="netlists/extracted", out_dir=None, bound_pct=BOUND_PCT,
                chains=DEFAULT_CHAINS):
    use = corners.load(use_name)
    chosen = select_chains(chains)
    lib_path = Path(lib_path)
    netlist_dir = Path(netlist_dir)
    if not netlist_dir.is_absolute():
        netlist_dir = ROOT / netlist_dir
    out_dir = Path(out_dir) if out_dir else ROOT / "build" / "paths" / use.name
    (out_dir / "paths.json").unlink(missing_ok=True)

    if not lib_path.is_file():
        raise PathError(f"library {lib_path} is missing")
    library = parse_library(lib_path)
    header = thresholds(library, lib_path)
    held = library_cells(library)
    for chain in chosen:
        for cell in chain.cells:
            if cell not in held:
                raise PathError(f"{lib_path}: chain {chain.name} needs {cell}, which the library does not hold")

    judged = []
    for chain in chosen:
        folder = out_dir / chain.name
        sta = run_sta(lib_path, folder / "sta", chain)
        spice, seconds = run_spice(chain, use, header, netlist_dir, folder / "spice")
        judged.append(judge(chain, sta, spice, bound_pct, seconds))
    rows, worst, passed = combine(judged)

    report = {
        "use": use.name, "library": str(lib_path), "bound_pct": bound_pct,
        "models": use.section, "vdd": use.vdd, "temp": use.temp,
        "clock_slew_ns": chosen[0].clock_slew_ns, "data_slew_ns": chosen[0].data_slew_ns,
        "period_ns": chosen[0].period_ns, "step_ps": chosen[0].step_ps,
        "chains": [summary for _, summary in judged], "rows": rows, "worst": worst, "passed": passed,
        "out_dir": str(out_dir),
    }
    (out_dir / "paths.json").write_text(json.dumps(report, indent=2) + "\n")
    return report


# REPORT
def table(report):
    lines = [f"timed paths at {report['use']} ({report['library']}), "
             f"clock slew {report['clock_slew_ns']} ns, bound {report['bound_pct']:g} %",
             f"{'chain':<12} {'endpoint':<10} {'wire fF':>8} {'edge':<5} {'OpenSTA ns':>11} {'ngspice ns':>11} "
             f"{'error %':>8}"]
    for row in report["rows"]:
        mark = "" if row["passed"] else "  MISS"
        lines.append(f"{row['chain']:<12} {row['endpoint']:<10} {row['wire_ff']:>8g} {row['edge']:<5} "
                     f"{row['sta_ns']:>11.4f} {row['spice_ns']:>11.4f} {row['error_pct']:>+8.2f}{mark}")
    for summary in report["chains"]:
        worst = summary["worst"]
        verdict = "pass" if summary["passed"] else "FAIL"
        lines.append(f"chain {summary['name']}: worst {worst['endpoint']} {worst['edge']} "
                     f"{worst['error_pct']:+.2f} %, {verdict} (ngspice {summary['spice_seconds']} s)")
    worst = report["worst"]
    verdict = "pass" if report["passed"] else "FAIL"
    lines.append(f"worst {worst['chain']} {worst['endpoint']} {worst['edge']} {worst['error_pct']:+.2f} %: {verdict}")
    return "\n".join(lines)


def chain_names(text):
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError(f"empty chain name in {text!r}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jetlvf paths",
                                     description="compare OpenSTA arrivals on chains of cells with ngspice")
    parser.add_argument("library")
    parser.add_argument("--use", required=True)
    parser.add_argument("--chains", type=chain_names, default=list(DEFAULT_CHAINS),
                        help=f"comma list of {', '.join(CHAINS)} (default {', '.join(DEFAULT_CHAINS)})")
    parser.add_argument("--netlist-dir", default="netlists/extracted")
    parser.add_argument("-o", "--out", default=None)
    args = parser.parse_args(argv)
    try:
        report = check_paths(args.library, args.use, args.netlist_dir, args.out, chains=args.chains)
    except JetlvfError as error:
        print(f"jetlvf: {error}", file=sys.stderr)
        return 2
    print(table(report))
    return 0 if report["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
