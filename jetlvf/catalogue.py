import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import JetlvfError

ROOT = Path(__file__).resolve().parent.parent
CELL_DIR = ROOT / "cells"
LIBRARY = "sky130_fd_sc_hd"
CELL_NAME = re.compile(r"^[A-Za-z0-9_]+$")


class CatalogueError(JetlvfError):
    pass


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CatalogueError("PDK_ROOT is not set; the sky130A kit is needed")
    kit = Path(pdk_root) / os.environ.get("PDK", "sky130A")
    if not kit.is_dir():
        raise CatalogueError(f"no kit at {kit}")
    return kit


def kit_cell_exists(name):
    return (kit_root() / "libs.ref" / LIBRARY / "mag" / f"{name}.mag").is_file()


def cell_area(name):
    """Area in um2 from the SIZE of the cell's macro in the kit's LEF."""
    lef = kit_root() / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    try:
        text = lef.read_text()
    except OSError as error:
        raise CatalogueError(f"{lef}: {error.strerror}") from None
    match = re.search(rf"^MACRO {name}\s*$(.*?)^END {name}\s*$", text, re.S | re.M)
    if not match:
        raise CatalogueError(f"{name}: no MACRO in {lef}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.M)
    if not size:
        raise CatalogueError(f"{name}: its MACRO in {lef} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


@dataclass
class Entry:
    name: str
    ports: list[str]                       # subcircuit port order
    pins: list[dict]
    pg_pins: list[dict]
    storage: dict | None = None
    arcs: list[dict] = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    constraints: list[dict] = field(default_factory=list)
    leakage: list[dict] = field(default_factory=list)     # static states: when, start, prepare
    clock_gating: str | None = None
    source: Path | None = None

    def pin(self, name):
        for pin in self.pins:
            if pin["name"] == name:
                return pin
        raise CatalogueError(f"{self.name}: no pin {name}")

    @property
    def inputs(self):
        return [p["name"] for p in self.pins if p["direction"] == "input"]

    @property
    def outputs(self):
        return [p["name"] for p in self.pins if p["direction"] == "output"]


# FUNCTION STRINGS
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()*+'])|(\S))")


def check_function(text, names, cell):
    """Parse a Liberty boolean expression; raise naming the cell on any fault."""
    tokens = []
    for match in TOKEN.finditer(text):
        name, operator, bad = match.groups()
        if bad:
            raise CatalogueError(f"{cell}: garbled function string {text!r} at {bad!r}")
        if name:
            if name not in names:
                raise CatalogueError(f"{cell}: function string {text!r} names {name}, which is no pin or state of the cell")
            tokens.append(("name", name))
        elif operator:
            tokens.append(("op", operator))
    position = 0

    def primary():
        nonlocal position
        if position >= len(tokens):
            raise CatalogueError(f"{cell}: garbled function string {text!r} (ends early)")
        kind, value = tokens[position]
        if kind == "op" and value == "!":
            position += 1
            primary()
        elif kind == "op" and value == "(":
            position += 1
            expression()
            if position >= len(tokens) or tokens[position] != ("op", ")"):
                raise CatalogueError(f"{cell}: garbled function string {text!r} (unbalanced parenthesis)")
            position += 1
        elif kind == "name":
            position += 1
        else:
            raise CatalogueError(f"{cell}: garbled function string {text!r} at {value!r}")
        while position < len(tokens) and tokens[position] == ("op", "'"):
            position += 1

    def expression():
        nonlocal position
        primary()
        while position < len(tokens):
            kind, value = tokens[position]
            if kind == "op" and value in "&|^*+":
                position += 1
                primary()
            elif kind == "name" or (kind == "op" and value in "!("):
                primary()
            else:
                break

    expression()
    if position != len(tokens):
        raise CatalogueError(f"{cell}: garbled function string {text!r}")


def load(name):
    path = CELL_DIR / f"{name}.toml"
    if not path.is_file():
        raise CatalogueError(f"{name}: the catalogue does not describe this cell (no {path.relative_to(ROOT)})")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CatalogueError(f"{path.relative_to(ROOT)}: {error}") from None
    try:
        entry = Entry(name=data["name"], ports=list(data["ports"]), pins=list(data["pin"]),
                      pg_pins=list(data["pg_pin"]), storage=data.get("storage"),
                      arcs=list(data.get("arc", [])), capacitance=dict(data.get("capacitance", {})),
                      constraints=list(data.get("constraint", [])), leakage=list(data.get("leakage", [])),
                      clock_gating=data.get("clock_gating_integrated_cell"), source=path)
    except KeyError as error:
        raise CatalogueError(f"{name}: catalogue entry lacks {error.args[0]}") from None
    if entry.name != name:
        raise CatalogueError(f"{path.relative_to(ROOT)} describes {entry.name}, not {name}")
    validate(entry)
    return entry


def validate(entry):
    cell = entry.name
    pins = {p.get("name") for p in entry.pins}
    pg = {p.get("name") for p in entry.pg_pins}
    for pin in entry.pins:
        if pin.get("direction") not in ("input", "output"):
            raise CatalogueError(f"{cell}: pin {pin.get('name')} has no direction input or output")
    if set(entry.ports) != pins | pg or len(entry.ports) != len(pins | pg):
        missing = sorted((set(entry.ports) ^ (pins | pg)))
        raise CatalogueError(f"{cell}: ports and pins disagree on {', '.join(missing)}")
    names = set(pins)
    if entry.storage:
        names |= set(entry.storage.get("names", []))
        for key in ("next_state", "clocked_on", "clear", "preset", "enable", "data_in"):
            if key in entry.storage:
                check_function(entry.storage[key], names, cell)
    for pin in entry.pins:
        for key in ("function", "state_function"):
            if key in pin:
                check_function(pin[key], names, cell)
    check_clock_gate(entry)
    for arc in entry.arcs + entry.constraints:
        for key in ("pin", "related_pin"):
            if arc.get(key) not in pins:
                raise CatalogueError(f"{cell}: arc names pin {arc.get(key)}, which the cell does not have")


CLOCK_GATE_PINS = {"clock_gate_clock_pin": "input", "clock_gate_enable_pin": "input", "clock_gate_out_pin": "output"}
CLOCK_GATING = ("latch_posedge", "latch_negedge")


def check_clock_gate(entry):
    """A clock gate names its kind and has exactly one pin of each clock_gate role."""
    cell = entry.name
    roles = {key: [pin["name"] for pin in entry.pins if pin.get(key)] for key in CLOCK_GATE_PINS}
    if entry.clock_gating is None:
        marked = sorted(name for names in roles.values() for name in names)
        if marked:
            raise CatalogueError(f"{cell}: pins {', '.join(marked)} carry a clock_gate role, "
                                 f"but the cell gives no clock_gating_integrated_cell")
        return
    if entry.clock_gating not in CLOCK_GATING:
        raise CatalogueError(f"{cell}: clock_gating_integrated_cell {entry.clock_gating!r} is none of "
                             f"{', '.join(CLOCK_GATING)}")
    for key, direction in CLOCK_GATE_PINS.items():
        if len(roles[key]) != 1:
            raise CatalogueError(f"{cell}: a clock gate needs one {direction} pin with {key}, "
                                 f"has {len(roles[key])}")
        if entry.pin(roles[key][0])["direction"] != direction:
            raise CatalogueError(f"{cell}: {key} {roles[key][0]} is not an {direction}")


# CELL LISTS
def read_cell_list(path):
    """Names from a cells.txt, in order; any bad line stops with every fault named."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CatalogueError(f"{path}: {error.strerror}") from None
    faults = []
    names = []
    seen = {}
    for number, raw in enumerate(lines, start=1):
        text = raw.split("#", 1)[0].strip()
        where = f"{path}:{number}"
        if not text:
            continue
        if not CELL_NAME.match(text):
            faults.append(f"{where}: garbled line {raw.strip()!r}; one full cell name a line")
            continue
        if text in seen:
            faults.append(f"{where}: {text} is listed twice (first on line {seen[text]})")
            continue
        seen[text] = number
        if not text.startswith(LIBRARY + "__") or not kit_cell_exists(text):
            faults.append(f"{where}: unknown cell {text}; {LIBRARY} has no such cell")
            continue
        try:
            load(text)
        except CatalogueError as error:
            faults.append(f"{where}: {error}")
            continue
        names.append(text)
    if faults:
        raise CatalogueError("\n".join(faults))
    if not names:
        raise CatalogueError(f"{path}: no cells listed")
    return names
