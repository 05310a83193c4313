import difflib
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import catalogue
from .errors import JetlvfError

ROOT = catalogue.ROOT
TEMPLATE = ROOT / "templates" / "extract.tcl"
SCRATCH = ROOT / "build" / "extract"
MAGIC_SERIES = "8.3"
DEVICE_PARAMETERS = ("ad", "pd", "as", "ps", "w", "l")
MODEL_PREFIX = "sky130_fd_pr__"
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "G": 1e9}
VALUE = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnumkG]?)$")
LOG_FAULT = re.compile(r"error|couldn't be read|creating new cell", re.IGNORECASE)
DONE_MARK = "jetlvf: extracted"
EXT_KINDS = {"timestamp", "version", "tech", "style", "scale", "resistclasses", "parameters",
             "port", "node", "attr", "device", "fet", "substrate", "cap"}
DIFF_LINES = 60


class ExtractError(JetlvfError):
    pass


@dataclass
class Device:
    name: str
    terminals: tuple               # drain, gate, source, bulk
    model: str
    parameters: dict               # um and um2, as Magic writes them with ext2spice scale off


@dataclass
class Capacitor:
    nodes: tuple                   # sorted pair
    farads: float
    printed: str                   # the value as ext2spice wrote it


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


@dataclass
class Result:
    cell: str
    text: str
    devices: int
    capacitors: int
    total_farads: float
    seconds: float


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# PARSING
def spice_value(text):
    match = VALUE.match(text)
    if not match:
        raise ExtractError(f"unreadable value {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def spice_lines(text):
    """Logical lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractError("continuation line before any card")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_netlist(text, origin="netlist"):
    """The one subcircuit of an ext2spice netlist: ports, devices and capacitors."""
    netlist = None
    ended = False
    for line in spice_lines(text):
        fields = line.split()
        card = fields[0].lower()
        if card == ".subckt":
            if netlist is not None:
                raise ExtractError(f"{origin}: more than one .subckt")
            if len(fields) < 2:
                raise ExtractError(f"{origin}: .subckt without a name")
            netlist = Netlist(fields[1], fields[2:])
            continue
        if netlist is None or ended:
            raise ExtractError(f"{origin}: card outside the subcircuit: {line}")
        if card == ".ends":
            ended = True
        elif card.startswith("x"):
            netlist.devices.append(parse_device(fields, origin))
        elif card.startswith("c"):
            if len(fields) != 4:
                raise ExtractError(f"{origin}: garbled capacitor: {line}")
            nodes = tuple(sorted(fields[1:3]))
            netlist.capacitors.append(Capacitor(nodes, spice_value(fields[3]), fields[3]))
        else:
            raise ExtractError(f"{origin}: unexpected card (C-only extraction has devices and capacitors): {line}")
    if netlist is None or not ended:
        raise ExtractError(f"{origin}: no complete .subckt")
    if len(set(netlist.ports)) != len(netlist.ports):
        raise ExtractError(f"{origin}: a port is listed twice in {' '.join(netlist.ports)}")
    if not netlist.devices:
        raise ExtractError(f"{origin}: no devices")
    return netlist


def parse_device(fields, origin):
    line = " ".join(fields)
    if len(fields) != 6 + len(DEVICE_PARAMETERS):
        raise ExtractError(f"{origin}: device does not have four terminals, a model and {', '.join(DEVICE_PARAMETERS)}: {line}")
    model = fields[5]
    if not model.startswith(MODEL_PREFIX):
        raise ExtractError(f"{origin}: device model {model} is not one of the kit's {MODEL_PREFIX}* devices")
    parameters = {}
    for item in fields[6:]:
        key, equals, number = item.partition("=")
        if not equals or key not in DEVICE_PARAMETERS or key in parameters:
            raise ExtractError(f"{origin}: unexpected device parameter {item!r}: {line}")
        parameters[key] = spice_value(number)
    return Device(fields[0], tuple(fields[1:5]), model, parameters)


def ext_capacitance(text, origin="ext"):
    """Capacitance by sorted node pair, in farads, at the .ext file's own precision.

    Coupling comes from cap lines (aF); each node line carries the node's capacitance to the
    substrate node (aF), which ext2spice writes as a capacitor to that node.
    """
    parts = {}
    substrate = None
    node_caps = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        try:
            fields = shlex.split(raw)
        except ValueError:
            raise ExtractError(f"{origin}:{number}: garbled line") from None
        if not fields:
            continue
        kind = fields[0]
        if kind not in EXT_KINDS:
            raise ExtractError(f"{origin}:{number}: unexpected .ext line kind {kind!r}; "
                               "only flat cells without subcells are handled")
        try:
            if kind == "cap":
                pair = tuple(sorted(fields[1:3]))
                parts.setdefault(pair, []).append(float(fields[3]) * 1e-18)
            elif kind == "node":
                node_caps[fields[1]] = float(fields[3]) * 1e-18
            elif kind == "substrate":
                substrate = fields[1]
        except (IndexError, ValueError):
            raise ExtractError(f"{origin}:{number}: garbled {kind} line") from None
    for node, farads in node_caps.items():
        if farads == 0 or node == substrate:
            continue
        if substrate is None:
            raise ExtractError(f"{origin}: node capacitance without a substrate node")
        parts.setdefault(tuple(sorted((node, substrate))), []).append(farads)
    # fsum keeps the sum independent of the line order, which changes from run to run
    return {pair: math.fsum(values) for pair, values in parts.items()}


def printed_agrees(printed, farads):
    """Whether ext2spice's printed value is the .ext value after its own rounding.

    ext2spice prints five decimals of the largest SI unit under the value, from a float,
    and prints 0 for anything under 1 aF.
    """
    match = VALUE.match(printed)
    value = float(match.group(1)) * SUFFIX[match.group(2)]
    if value == 0:
        return farads < 1.0001e-18
    return abs(value - farads) <= 0.5e-5 * SUFFIX[match.group(2)] * 1.001 + 1e-6 * abs(farads)


# CANONICAL FORM
def canonical(magic_text, cell, ports, ext_text=None, header=(), origin="netlist"):
    """The netlist in a fixed form: catalogue port order, Magic's device order,
    capacitors sorted by node pair and renumbered, values in one format."""
    netlist = parse_netlist(magic_text, origin)
    if netlist.name != cell:
        raise ExtractError(f"{origin}: subcircuit is {netlist.name}, not {cell}")
    if set(netlist.ports) != set(ports):
        missing = sorted(set(ports) - set(netlist.ports))
        extra = sorted(set(netlist.ports) - set(ports))
        raise ExtractError(f"{cell}: Magic's ports differ from the catalogue's "
                           f"(missing: {' '.join(missing) or 'none'}; extra: {' '.join(extra) or 'none'})")

    # Magic has never written one pair twice for these cells, so nothing is merged and a
    # repeated pair stops the run rather than being summed unseen.
    capacitors = {}
    for capacitor in netlist.capacitors:
        if capacitor.nodes[0] == capacitor.nodes[1]:
            raise ExtractError(f"{cell}: capacitor from {capacitor.nodes[0]} to itself")
        if capacitor.nodes in capacitors:
            raise ExtractError(f"{cell}: Magic wrote two capacitors between {' and '.join(capacitor.nodes)}")
        capacitors[capacitor.nodes] = capacitor

    # ext2spice writes values under 1 aF as 0, so the values are taken from the .ext file
    # once every printed value has been matched to it.
    values = {pair: capacitor.farads for pair, capacitor in capacitors.items()}
    if ext_text is not None:
        precise = {pair: farads for pair, farads in ext_capacitance(ext_text, f"{cell}.ext").items() if farads > 0}
        if set(precise) != set(capacitors):
            odd = sorted(set(precise) ^ set(capacitors))
            raise ExtractError(f"{cell}: capacitor pairs of the netlist and the .ext file differ: "
                               + ", ".join("-".join(pair) for pair in odd[:5]))
        for pair, capacitor in capacitors.items():
            if not printed_agrees(capacitor.printed, precise[pair]):
                raise ExtractError(f"{cell}: capacitor {'-'.join(pair)} is {capacitor.printed} in the netlist "
                                   f"but {precise[pair]:.6g} F in the .ext file")
        values = precise

    lines = [f"* {line}" for line in header]
    lines.append(f".subckt {cell} {' '.join(ports)}")
    for device in netlist.devices:
        sizes = " ".join(f"{key}={device.parameters[key]:.6g}" for key in DEVICE_PARAMETERS)
        lines.append(f"{device.name} {' '.join(device.terminals)} {device.model} {sizes}")
    for number, pair in enumerate(sorted(values)):
        lines.append(f"C{number} {pair[0]} {pair[1]} {values[pair]:.5e}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def summary(text):
    netlist = parse_netlist(text)
    return len(netlist.devices), len(netlist.capacitors), math.fsum(c.farads for c in netlist.capacitors)


# MAGIC
def magic_version(magic):
    try:
        answer = subprocess.run([magic, "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise ExtractError(f"cannot run {magic}: {error.strerror}") from None
    version = answer.stdout.strip()
    if answer.returncode != 0 or not re.fullmatch(r"\d+\.\d+\.\d+", version):
        raise ExtractError(f"{magic} --version gave {version!r}, not a Magic version")
    if not version.startswith(MAGIC_SERIES + "."):
        raise ExtractError(f"Magic {version} found; jetlvf extract is set up for Magic {MAGIC_SERIES}")
    return version


def header_lines(cell, kit, version, tech_version):
    return [
        f"{cell}, layout extraction with C only (no resistance)",
        "Generated by jetlvf extract (jetlvf/extract.py with templates/extract.tcl). Do not edit by hand.",
        f"Magic {version}, technology {kit.name} {tech_version}, tech file $PDK_ROOT/{kit.name}/libs.tech/magic/{kit.name}.tech",
        f"Layout $PDK_ROOT/{kit.name}/libs.ref/{catalogue.LIBRARY}/mag/{cell}.mag",
        "Sizes are in um and um2 without a unit, because the combined models set .option scale=1.0u.",
        "Capacitor values are read from the .ext file, as ext2spice prints those under 1 aF as 0.",
        "Capacitors are sorted by node pair and renumbered. Magic wrote no parallel pair, so none is merged.",
    ]


def run_magic(cell, ports, magic, version, kit, scratch=SCRATCH):
    start = time.monotonic()
    folder = scratch / cell
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    layout = kit / "libs.ref" / catalogue.LIBRARY / "mag" / f"{cell}.mag"
    script = TEMPLATE.read_text()
    for key, value in (("@CELL@", cell), ("@LAYOUT@", str(layout)), ("@NETLIST@", "magic.spice")):
        script = script.replace(key, value)
    (folder / "extract.tcl").write_text(script)

    rcfile = kit / "libs.tech" / "magic" / f"{kit.name}.magicrc"
    environment = dict(os.environ, MAGTYPE="mag")
    with open(folder / "magic.log", "w") as log, open(folder / "magic.err", "w") as err:
        try:
            process = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                                     cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=err,
                                     env=environment)
        except OSError as error:
            raise ExtractError(f"{cell}: cannot run {magic}: {error.strerror}") from None
    where = shown(folder)
    output = (folder / "magic.log").read_text(errors="replace")
    errors = (folder / "magic.err").read_text(errors="replace").strip()
    faults = [line.strip() for line in output.splitlines() if LOG_FAULT.search(line)]
    if errors:
        faults[:0] = errors.splitlines()
    if process.returncode != 0:
        faults.insert(0, f"Magic exited with {process.returncode}")
    marks = [line for line in output.splitlines() if line.startswith(DONE_MARK)]
    if not faults and len(marks) != 1:
        faults.append("the script did not finish")
    if faults:
        raise ExtractError(f"{cell}: Magic failed ({where}/magic.log): " + "; ".join(faults[:5]))

    # tech name, version and file as Magic reports them
    reported = marks[0].split(maxsplit=6)
    expected = kit / "libs.tech" / "magic" / f"{kit.name}.tech"
    if (len(reported) != 7 or reported[2] != cell or reported[4] != kit.name
            or Path(reported[6]).resolve() != expected.resolve()):
        raise ExtractError(f"{cell}: Magic reports {marks[0]!r}, not {cell} with the kit's {expected}")
    tech_version = reported[5]

    netlist = folder / "magic.spice"
    ext = folder / f"{cell}.ext"
    for path in (netlist, ext):
        if not path.is_file():
            raise ExtractError(f"{cell}: Magic wrote no {path.name} in {where}")
    text = canonical(netlist.read_text(), cell, ports, ext.read_text(),
                     header_lines(cell, kit, version, tech_version), origin=f"{where}/magic.spice")
    (folder / f"{cell}.spice").write_text(text)
    devices, capacitors, total = summary(text)
    return Result(cell, text, devices, capacitors, total, time.monotonic() - start)


def extract_all(cells, jobs=None, scratch=SCRATCH):
    if not cells:
        raise ExtractError("no cells to extract")
    if len(set(cells)) != len(cells):
        raise ExtractError("a cell is listed twice")
    entries = [catalogue.load(cell) for cell in cells]
    kit = catalogue.kit_root()
    magic = shutil.which("magic")
    if magic is None:
        raise ExtractError(f"Magic is not on PATH; jetlvf extract needs Magic {MAGIC_SERIES}")
    version = magic_version(magic)
    if not TEMPLATE.is_file():
        raise ExtractError(f"no template {shown(TEMPLATE)}")
    rcfile = kit / "libs.tech" / "magic" / f"{kit.name}.magicrc"
    if not rcfile.is_file():
        raise ExtractError(f"no Magic startup file {rcfile}")
    for cell in cells:
        if not (kit / "libs.ref" / catalogue.LIBRARY / "mag" / f"{cell}.mag").is_file():
            raise ExtractError(f"{cell}: the kit has no layout {cell}.mag")
    workers = jobs if jobs is not None else (os.cpu_count() or 1)
    if workers < 1:
        raise ExtractError(f"jobs must be at least 1, not {jobs}")

    scratch.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=min(workers, len(cells))) as pool:
        futures = [pool.submit(run_magic, entry.name, entry.ports, magic, version, kit, scratch)
                   for entry in entries]
    results, failures = [], []
    for entry, future in zip(entries, futures):
        try:
            results.append(future.result())
        except JetlvfError as error:
            failures.append(str(error))
        except OSError as error:
            failures.append(f"{entry.name}: {error}")
    if failures:
        raise ExtractError("extraction failed, nothing written:\n" + "\n".join(failures))
    return results


# WRITING AND CHECKING
def write_all(results, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for result in results:
            temporary = out_dir / f".{result.cell}.spice.tmp"
            temporary.write_text(result.text)
            staged.append(temporary)
    except OSError as error:
        for temporary in staged:
            temporary.unlink(missing_ok=True)
        raise ExtractError(f"cannot write into {out_dir}: {error.strerror}") from None
    for result, temporary in zip(results, staged):
        os.replace(temporary, out_dir / f"{result.cell}.spice")


def compare_all(results, out_dir, stream=None):
    out_dir = Path(out_dir)
    stream = stream or sys.stdout
    differing = []
    for result in results:
        committed = out_dir / f"{result.cell}.spice"
        old = committed.read_text() if committed.is_file() else ""
        if old == result.text:
            continue
        if not differing:
            fresh = SCRATCH / result.cell / f"{result.cell}.spice"
            diff = list(difflib.unified_diff(old.splitlines(), result.text.splitlines(),
                                             str(committed) + ("" if old else " (missing)"), str(fresh),
                                             lineterm=""))
            if len(diff) > DIFF_LINES:
                diff = diff[:DIFF_LINES] + [f"... {len(diff) - DIFF_LINES} more diff lines"]
            print("\n".join(diff), file=stream)
        differing.append(result.cell)
    if differing:
        raise ExtractError(f"extracted netlists differ from those in {out_dir}: {', '.join(differing)}")


def extract_cells(cells, out_dir, jobs=None, check=False):
    results = extract_all(list(cells), jobs)
    for result in results:
        print(f"{result.cell}: {result.devices} devices, {result.capacitors} capacitors, "
              f"{result.total_farads * 1e15:.3f} fF in all, {result.seconds:.1f} s")
    if check:
        compare_all(results, out_dir)
        print(f"{len(results)} extracted netlists equal those in {out_dir}")
    else:
        write_all(results, out_dir)
        print(f"wrote {len(results)} netlists into {out_dir}")
    return results
