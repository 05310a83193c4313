import functools
import hashlib
import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from .errors import JetlvfError

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"
CACHE = ROOT / "build" / "cache"
OPTIONS = "noinit reltol=1e-3"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"     # the kit's start-up settings

# CPU RECORD
# ngspice substitutes every $ of a control line, so the CPU reading lives in a script beside the
# deck. 'exec' makes ngspice the script's parent, whose user and system ticks it prints.
CPU_SCRIPT = "cpu.sh"
CPU_SCRIPT_TEXT = ('read -r _ _ _ _ _ _ _ _ _ _ _ _ _ user system _ < /proc/$PPID/stat\n'
                   'echo "jetlvf cpu $* $user $system"\n')


class DeckError(JetlvfError):
    pass


@functools.cache
def template(name):
    return Template((TEMPLATES / name).read_text())


@functools.cache
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except OSError as error:
        raise DeckError(f"ngspice cannot be run: {error}") from None
    for line in result.stdout.splitlines():
        match = re.search(r"ngspice-\S+", line)
        if match:
            return match.group(0)
    raise DeckError("ngspice -v printed no version line")


def spice_number(value):
    return f"{value:.6g}"


def seconds(value_ns):
    return f"{value_ns:.10g}n"


def on_grid(time_ns):
    """A corner time put on a 1 fs grid."""
    return round(time_ns * 1e6) / 1e6


def stop_time(time_ns):
    """A transient's stop rounded up to a whole ps.

    dfsbp_1's timestep study at hot125 aborted with a timestep too small at its stop of 57.69921833 ns
    (and at 57.699218 ns), but only after the deck's earlier runs, and ended normally stopping at 57.7 ns.
    """
    return math.ceil(time_ns * 1e3 - 1e-6) / 1e3


def nanoseconds(text):
    """A time written by seconds() back in ns."""
    if not text.endswith("n"):
        raise DeckError(f"time {text!r} is not in ns")
    try:
        return float(text[:-1])
    except ValueError:
        raise DeckError(f"time {text!r} is not a number") from None


# STIMULUS
@dataclass
class Event:
    pin: str
    level: int           # 0 or 1
    start: float         # ns, start of the full ramp
    ramp: float          # ns, full 0 to 100 % ramp


START_NS = 0.2                  # first prepare edge


def schedule(steps):
    """Events one after another from (pin, level, ramp, gap after it) steps, and the time after the last gap."""
    events = []
    time_ns = START_NS
    for pin, level, ramp, gap in steps:
        events.append(Event(pin, level, time_ns, ramp))
        time_ns += ramp + gap
    return events, time_ns


def pwl(start_level, events, vdd):
    """PWL vector of one source as 'time value' pairs in seconds and volts."""
    points = [(0.0, start_level * vdd)]
    level = start_level
    for event in events:
        if event.level == level:
            raise DeckError(f"event drives {event.pin} to {event.level}, which it already holds")
        if event.start <= points[-1][0]:
            raise DeckError(f"events on {event.pin} overlap at {event.start} ns")
        points.append((on_grid(event.start), level * vdd))
        points.append((on_grid(event.start + event.ramp), event.level * vdd))
        level = event.level
    return " ".join(f"{seconds(time)} {spice_number(volts)}" for time, volts in points)


def parse_assignment(text, cell):
    pin, _, level = text.partition("=")
    if level.strip() not in ("0", "1") or not pin.strip():
        raise DeckError(f"{cell}: stimulus step {text!r} is not PIN=0 or PIN=1")
    return pin.strip(), int(level)


# BLOCKS AND DECKS
@dataclass
class Block:
    name: str
    text: str                       # control lines; {results} stands for the results file
    key: str = ""
    kind: str = ""                  # calibration, grid, probe, refinement, study or capacitance
    points: int = 0                 # table points that the block measures
    row: str = ""                   # sample row that its CPU time is charged to

    @property
    def runs(self):
        """Transient lines; a block with a loop runs some of them more than once."""
        return sum(line.strip().startswith("tran ") for line in self.text.splitlines())

    @property
    def loops(self):
        return any(line.strip().startswith("while ") for line in self.text.splitlines())

    def with_results(self, path):
        return self.text.replace("{results}", path)


@dataclass
class Deck:
    cell: str
    use: str
    common: Template
    fields: dict
    netlist: Path
    models: str
    blocks: list[Block] = field(default_factory=list)

    def common_text(self):
        return self.common.safe_substitute(self.fields, control="{control}", blocks="{blocks}")

    def add(self, name, text, kind="", points=0, row=""):
        block = Block(name, text, kind=kind, points=points, row=row)
        block.key = block_key(self, block)
        self.blocks.append(block)
        return block

    def text(self, blocks, results_name):
        control = []
        for block in blocks:
            results = results_name(block)
            control.append(f"* BLOCK {block.name}")
            control.append(f'echo "jetlvf block {block.name}"')
            control.append(f"shell exec sh {CPU_SCRIPT} block {block.name}")
            control.append(f'echo "* {block.name} {block.key}" > {results}')
            control.append(block.with_results(results))
            control.append(f'echo "end = {block.key}" >> {results}')
        names = ", ".join(block.name for block in blocks)
        return self.common_text().replace("{control}", "\n".join(control)).replace("{blocks}", names)


INCLUDE = re.compile(r"^\s*\.(?:include\s+[\"']?([^\s\"']+)|lib\s+[\"']?([^\s\"']+)[\"']?\s+\w+)", re.I | re.M)


def model_files(path):
    """The model library and every file it includes or calls, in any section, followed to the end."""
    found = {}
    pending = [Path(path).resolve()]
    while pending:
        item = pending.pop()
        if item in found:
            continue
        try:
            text = item.read_text(errors="replace")
        except OSError as error:
            raise DeckError(f"model file {item}: {error.strerror}") from None
        found[item] = text
        for included, called in INCLUDE.findall(text):
            pending.append((item.parent / (included or called)).resolve())
    return found


@functools.cache
def models_digest(path):
    """SHA-256 of the model library and all it reads, so that a changed kit misses the cache."""
    digest = hashlib.sha256()
    for item, text in sorted(model_files(path).items()):
        digest.update(str(item).encode())
        digest.update(b"\0")
        digest.update(text.encode())
    return digest.hexdigest()


def block_key(deck, block):
    """Cache key of a block: its own text and everything of the deck that can change its results.

    The netlist counts by its text and not by where it lies, so that a copy of the project (a
    sign-off fault's) finds the blocks that the original ran.
    """
    digest = hashlib.sha256()
    common = deck.common_text().replace(str(deck.netlist), "NETLIST")
    for part in (SPICEINIT, common, block.text, Path(deck.netlist).read_text(), deck.models,
                 models_digest(deck.models), ngspice_version()):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


# RESULTS
def parse_results(text, origin):
    """'name = value' lines to a dict; an empty value or 'failed' reads as None."""
    values = {}
    complete = False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        name, equals, value = line.partition("=")
        name, value = name.strip(), value.strip()
        if not equals or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise DeckError(f"{origin}:{number}: unparsed results line {line!r}")
        if name == "end":
            complete = True
            continue
        if name in values:
            raise DeckError(f"{origin}:{number}: {name} is given twice")
        if value in ("", "failed"):
            values[name] = None
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise DeckError(f"{origin}:{number}: value of {name} is not a number: {value!r}") from None
    if not complete:
        raise DeckError(f"{origin}: results end early (no end line)")
    return values


def cache_path(key):
    return CACHE / f"{key}.txt"


def cached(block):
    path = cache_path(block.key)
    if path.is_file():
        return parse_results(path.read_text(), path)
    return None


def store(block, text):
    CACHE.mkdir(parents=True, exist_ok=True)
    path = cache_path(block.key)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(text)
    temporary.replace(path)
