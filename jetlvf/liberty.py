import math
import os
import re
import tempfile
from pathlib import Path

from . import corners
from .errors import JetlvfError
from .logic import Expression, LogicError


class LibertyError(JetlvfError):
    pass


DIGITS = 10
INDENT = "  "
DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")
DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_AXES = ("related_pin_transition", "constrained_pin_transition")
POWER_KINDS = ("rise_power", "fall_power")
POWER_AXES = ("input_transition_time", "total_output_net_capacitance")
STORAGE_FIELDS = {
    "ff": ("clocked_on", "clocked_on_also", "next_state", "clear", "preset",
           "clear_preset_var1", "clear_preset_var2"),
    "latch": ("enable", "enable_also", "data_in", "clear", "preset", "clear_preset_var1", "clear_preset_var2"),
}
DIRECTIONS = ("input", "output")
CLOCK_GATE_ROLES = ("clock", "enable", "out")
PG_TYPES = ("primary_power", "primary_ground", "nwell", "pwell")


# FORMATTING
def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{what}: {value!r} is not a finite number")
    text = f"{value:.{DIGITS}g}"
    return "0" if text == "-0" else text


def quoted(value, what):
    if not isinstance(value, str) or '"' in value or "\\" in value or "\n" in value:
        raise LibertyError(f"{what}: {value!r} cannot be written as a Liberty string")
    return f'"{value}"'


def number_list(values, what):
    return quoted(", ".join(number(value, what) for value in values), what)


def comment(text, what):
    if "*/" in text or "/*" in text:
        raise LibertyError(f"{what}: comment {text!r} holds a comment delimiter")
    return f"/* {text} */"


class Lines:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def add(self, text):
        self.lines.append(INDENT * self.depth + text)

    def open(self, head):
        self.add(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.add("}")

    def text(self):
        return "\n".join(self.lines) + "\n"


# TEMPLATES
def placeholder(size):
    return '"' + ", ".join(str(point) for point in range(1, size + 1)) + '"'


def padded(sizes):
    return tuple(sizes) + (0,) * (2 - len(sizes))


def renamed(name, old_sizes, new_sizes):
    """Kit template name with its size fields replaced, del_1_7_7 to del_1_8_7."""
    fields = name.split("_")
    width = len(old_sizes)
    for start in range(len(fields) - width + 1):
        window = fields[start:start + width]
        if all(field.isdigit() for field in window) and tuple(int(field) for field in window) == old_sizes:
            return "_".join(fields[:start] + [str(size) for size in new_sizes] + fields[start + width:])
    return None


class Templates:
    def __init__(self, header):
        self.kit = list(header.templates)
        self.by_name = {template.name: template for template in self.kit}
        self.added = {}            # name to (group, variables, sizes)

    def name_for(self, variables, sizes, what, group="lu_table_template"):
        for template in self.kit:
            if template.group == group and template.variables == variables and template.sizes == sizes:
                return template.name
        for name, (known_group, known_variables, known_sizes) in self.added.items():
            if known_group == group and known_variables == variables and known_sizes == sizes:
                return name

        patterns = [template for template in self.kit if template.group == group and template.variables == variables]
        if not patterns:
            raise LibertyError(f"{what}: the kit has no {group} over {', '.join(variables)}")
        pattern = patterns[0]
        name = renamed(pattern.name, padded(pattern.sizes), padded(sizes))
        # The kit's power templates carry no sizes in their names (power_outputs_1), so the sizes are appended.
        if name is None and group == "power_lut_template":
            name = "_".join([pattern.name, *(str(size) for size in sizes)])
        if name is None:
            raise LibertyError(f"{what}: kit template {pattern.name} has no size fields to rename")
        if name in self.by_name or name in self.added:
            raise LibertyError(f"{what}: template name {name} is taken by another template")
        self.added[name] = (group, variables, sizes)
        return name

    def write(self, out):
        for template in self.kit:
            out.open(f'{template.group} ("{template.name}")')
            for axis, variable in enumerate(template.variables, start=1):
                out.add(f"variable_{axis} : {variable};")
            for axis, index in enumerate(template.indices, start=1):
                out.add(f"index_{axis} ({number_list(index, template.name)});")
            out.close()
        # New templates carry placeholder indices in the kit's style, because every table writes its own.
        for name, (group, variables, sizes) in sorted(self.added.items()):
            out.open(f'{group} ("{name}")')
            for axis, variable in enumerate(variables, start=1):
                out.add(f"variable_{axis} : {variable};")
            for axis, size in enumerate(sizes, start=1):
                out.add(f"index_{axis} ({placeholder(size)});")
            out.close()


# TABLES
def check_index(index, what):
    if not index:
        raise LibertyError(f"{what}: empty index")
    for value in index:
        number(value, what)
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise LibertyError(f"{what}: index {index} does not rise strictly")


def table_rows(table, what):
    check_index(table.index_1, f"{what} index_1")
    if table.index_2 is not None:
        check_index(table.index_2, f"{what} index_2")
        if len(table.values) != len(table.index_1) or any(len(row) != len(table.index_2) for row in table.values):
            raise LibertyError(f"{what}: values are not {len(table.index_1)} rows of {len(table.index_2)}")
        return table.values
    size = len(table.index_1)
    if len(table.values) == size and all(len(row) == 1 for row in table.values):
        return [[row[0] for row in table.values]]
    if len(table.values) == 1 and len(table.values[0]) == size:
        return table.values
    raise LibertyError(f"{what}: values do not match the {size} points of index_1")


def write_table(out, table, templates, what):
    group = "lu_table_template"
    if table.kind in DELAY_KINDS:
        if table.index_2 is None:
            raise LibertyError(f"{what}: a delay table needs index_2 (load)")
        variables = DELAY_AXES
    elif table.kind in CONSTRAINT_KINDS:
        variables = CONSTRAINT_AXES if table.index_2 is not None else CONSTRAINT_AXES[:1]
    elif table.kind in POWER_KINDS:
        variables = POWER_AXES if table.index_2 is not None else POWER_AXES[:1]
        group = "power_lut_template"
    else:
        raise LibertyError(f"{what}: table kind {table.kind} is not written")
    rows = table_rows(table, what)
    sizes = (len(table.index_1),) if table.index_2 is None else (len(table.index_1), len(table.index_2))
    name = templates.name_for(variables, sizes, what, group)

    out.open(f'{table.kind} ("{name}")')
    out.add(f"index_1 ({number_list(table.index_1, what)});")
    if table.index_2 is not None:
        out.add(f"index_2 ({number_list(table.index_2, what)});")
    formatted = [number_list(row, f"{what} values") for row in rows]
    if len(formatted) == 1:
        out.add(f"values ({formatted[0]});")
    else:
        out.add(f"values ({formatted[0]}, \\")
        for row in formatted[1:-1]:
            out.add(f"{INDENT * 2}{row}, \\")
        out.add(f"{INDENT * 2}{formatted[-1]});")
    out.close()


# CELLS
def write_cell(out, cell, templates, voltage_names):
    where = f"cell {cell.name}"
    out.open(f"cell ({quoted(cell.name, where)})")
    for text in cell.comments:
        out.add(comment(text, where))
    out.add(f"area : {number(cell.area, f'{where} area')};")
    if cell.clock_gating is not None:
        out.add(f"clock_gating_integrated_cell : {quoted(cell.clock_gating, f'{where} clock_gating_integrated_cell')};")
    pins = {pin.name for pin in cell.pins}
    write_leakage(out, cell, pins, where)

    supplies = {}
    for pg_pin in cell.pg_pins:
        what = f"{where} pg_pin {pg_pin.name}"
        if pg_pin.pg_type not in PG_TYPES:
            raise LibertyError(f"{what}: pg_type {pg_pin.pg_type!r} is none of {', '.join(PG_TYPES)}")
        if pg_pin.voltage_name not in voltage_names:
            raise LibertyError(f"{what}: voltage_name {pg_pin.voltage_name} is not in the voltage_map")
        supplies.setdefault(pg_pin.pg_type, []).append(pg_pin.name)
        out.open(f"pg_pin ({quoted(pg_pin.name, what)})")
        out.add(f"pg_type : {pg_pin.pg_type};")
        out.add(f"voltage_name : {quoted(pg_pin.voltage_name, what)};")
        out.close()
    for kind in ("primary_power", "primary_ground"):
        if len(supplies.get(kind, [])) != 1:
            raise LibertyError(f"{where}: needs exactly one {kind} pg_pin, has {len(supplies.get(kind, []))}")
    power = supplies["primary_power"][0]
    ground = supplies["primary_ground"][0]

    if cell.storage is not None:
        write_storage(out, cell.storage, where)

    if len(pins) != len(cell.pins):
        raise LibertyError(f"{where}: a pin name is given twice")
    for pin in cell.pins:
        write_pin(out, pin, pins, power, ground, templates, where)
    out.close()


def checked_when(text, pins, what):
    written = quoted(text, what)
    try:
        Expression(text, what).check_names(pins)
    except LogicError as error:
        raise LibertyError(str(error)) from None
    return written


def write_leakage(out, cell, pins, where):
    if cell.cell_leakage_power is not None:
        out.add(f"cell_leakage_power : {number(cell.cell_leakage_power, f'{where} cell_leakage_power')};")
    seen = set()
    for state in cell.leakage_power:
        what = f"{where} leakage_power when {state.when}"
        when = checked_when(state.when, pins, what)
        if state.when in seen:
            raise LibertyError(f"{what}: the state is given twice")
        seen.add(state.when)
        out.open("leakage_power ()")
        out.add(f"when : {when};")
        out.add(f"value : {number(state.value, what)};")
        out.close()


def write_internal_power(out, group, pins, templates, where):
    what = f"{where} internal_power"
    if group.related_pin is not None:
        what += f" related_pin {group.related_pin}"
        if group.related_pin not in pins:
            raise LibertyError(f"{what}: the cell has no pin {group.related_pin}")
    if group.when is not None:
        what += f" when {group.when}"
    if not group.tables:
        raise LibertyError(f"{what}: no tables")
    kinds = [table.kind for table in group.tables]
    if len(set(kinds)) != len(kinds):
        raise LibertyError(f"{what}: a table kind is given twice")
    for kind in kinds:
        if kind not in POWER_KINDS:
            raise LibertyError(f"{what}: table kind {kind} is no power table")
    out.open("internal_power ()")
    if group.related_pin is not None:
        out.add(f"related_pin : {quoted(group.related_pin, what)};")
    if group.when is not None:
        out.add(f"when : {checked_when(group.when, pins, what)};")
    for table in group.tables:
        write_table(out, table, templates, f"{what} {table.kind}")
    out.close()


def write_storage(out, storage, where):
    what = f"{where} {storage.group}"
    if storage.group not in STORAGE_FIELDS:
        raise LibertyError(f"{what}: storage group must be one of {', '.join(STORAGE_FIELDS)}")
    if len(storage.names) != 2:
        raise LibertyError(f"{what}: needs two state names")
    fields = STORAGE_FIELDS[storage.group]
    for key in storage.attributes:
        if key not in fields:
            raise LibertyError(f"{what}: unknown attribute {key}")
    out.open(f"{storage.group} ({', '.join(quoted(name, what) for name in storage.names)})")
    for key in fields:
        if key in storage.attributes:
            out.add(f"{key} : {quoted(storage.attributes[key], f'{what} {key}')};")
    out.close()


def write_pin(out, pin, pins, power, ground, templates, where):
    what = f"{where} pin {pin.name}"
    if pin.direction not in DIRECTIONS:
        raise LibertyError(f"{what}: direction {pin.direction!r} is none of {', '.join(DIRECTIONS)}")
    out.open(f"pin ({quoted(pin.name, what)})")
    out.add(f"direction : {pin.direction};")
    if pin.clock:
        out.add("clock : true;")
    if pin.clock_gate is not None:
        if pin.clock_gate not in CLOCK_GATE_ROLES:
            raise LibertyError(f"{what}: clock gate role {pin.clock_gate!r} is none of {', '.join(CLOCK_GATE_ROLES)}")
        out.add(f"clock_gate_{pin.clock_gate}_pin : true;")
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        value = getattr(pin, key)
        if value is not None:
            out.add(f"{key} : {number(value, f'{what} {key}')};")
    if pin.function is not None:
        out.add(f"function : {quoted(pin.function, f'{what} function')};")
    if pin.state_function is not None:
        out.add(f"state_function : {quoted(pin.state_function, f'{what} state_function')};")
    out.add(f'related_power_pin : "{power}";')
    out.add(f'related_ground_pin : "{ground}";')
    for key in ("max_transition", "max_capacitance"):
        value = getattr(pin, key)
        if value is not None:
            out.add(f"{key} : {number(value, f'{what} {key}')};")
    for group in pin.internal_power:
        write_internal_power(out, group, pins, templates, what)

    for timing in pin.timings:
        arc = f"{where} pin {pin.name} related_pin {timing.related_pin} timing_type {timing.timing_type}"
        if timing.when is not None:
            arc += f" when {timing.when}"
        if timing.related_pin not in pins:
            raise LibertyError(f"{arc}: the cell has no pin {timing.related_pin}")
        if not timing.timing_type or not re.fullmatch(r"[a-z_]+", timing.timing_type):
            raise LibertyError(f"{arc}: garbled timing_type")
        if timing.timing_sense is not None and not re.fullmatch(r"[a-z_]+", timing.timing_sense):
            raise LibertyError(f"{arc}: garbled timing_sense {timing.timing_sense!r}")
        if not timing.tables:
            raise LibertyError(f"{arc}: no tables")
        kinds = [table.kind for table in timing.tables]
        if len(set(kinds)) != len(kinds):
            raise LibertyError(f"{arc}: a table kind is given twice")

        out.open("timing ()")
        out.add(f"related_pin : {quoted(timing.related_pin, arc)};")
        out.add(f"timing_type : {timing.timing_type};")
        if timing.timing_sense is not None:
            out.add(f"timing_sense : {timing.timing_sense};")
        if timing.when is not None:
            out.add(f"when : {quoted(timing.when, arc)};")
        for table in timing.tables:
            write_table(out, table, templates, f"{arc} {table.kind}")
        out.close()
    out.close()


# LIBRARY
def library_name(header, use):
    suffix = f"__{use.kit_corner}"
    if not header.name.endswith(suffix):
        raise LibertyError(f"{header.source}: library {header.name} is not the kit corner {use.kit_corner} "
                           f"of use {use.name}")
    return f"jetlvf_{header.name[:-len(suffix)]}__{use.name}"


def supply_map(header, use):
    """The kit's voltage_map at the use's supply, with grounds kept at zero."""
    nominal = header.attributes["nom_voltage"]
    entries = []
    for name, voltage in header.voltage_map:
        if voltage == 0:
            entries.append((name, 0.0))
        elif voltage == nominal:
            entries.append((name, use.vdd))
        else:
            raise LibertyError(f"{header.source}: voltage_map {name} is {voltage:g} V, neither ground nor "
                               f"nom_voltage {nominal:g} V, so it cannot be moved to {use.vdd:g} V")
    return entries


def render(library, use, header):
    if library.use != use.name:
        raise LibertyError(f"library of use {library.use} cannot be written for use {use.name}")
    where = f"library {use.name}"
    out = Lines()
    out.open(f"library ({quoted(library_name(header, use), where)})")
    for text in library.comments:
        out.add(comment(text, where))
    flag = corners.flag_message(use)
    if flag is not None:
        out.add(comment(flag[0].upper() + flag[1:] + ".", where))

    # UNITS AND THRESHOLDS
    if header.technology is not None:
        out.add(f"technology ({quoted(header.technology, where)});")
    overridden = ("nom_process", "nom_voltage", "nom_temperature")
    for key, value in header.attributes.items():
        if key in overridden:
            continue
        text = quoted(value, key) if isinstance(value, str) else number(value, key)
        out.add(f"{key} : {text};")
    scale, unit = header.capacitive_load_unit
    out.add(f"capacitive_load_unit ({number(scale, 'capacitive_load_unit')}, {unit});")

    # OPERATING CONDITIONS
    process = header.attributes["nom_process"]
    out.add(f"nom_process : {number(process, 'nom_process')};")
    out.add(f"nom_temperature : {number(use.temp, 'nom_temperature')};")
    out.add(f"nom_voltage : {number(use.vdd, 'nom_voltage')};")
    out.open(f"operating_conditions ({quoted(use.name, where)})")
    out.add(f"process : {number(process, 'process')};")
    out.add(f"process_corner : {quoted(use.process, where)};")
    out.add(f"temperature : {number(use.temp, 'temperature')};")
    out.add(f"voltage : {number(use.vdd, 'voltage')};")
    if header.tree_type is not None:
        out.add(f"tree_type : {header.tree_type};")
    out.close()
    out.add(f"default_operating_conditions : {quoted(use.name, where)};")

    supplies = supply_map(header, use)
    for name, voltage in supplies:
        out.add(f"voltage_map ({quoted(name, where)}, {number(voltage, f'voltage_map {name}')});")

    # TEMPLATES AND DRIVER
    body = Lines()
    body.depth = 1
    templates = Templates(header)
    for cell in library.cells:
        write_cell(body, cell, templates, {name for name, _ in supplies})
    templates.write(out)

    waveform = header.driver_waveform
    out.open(f'normalized_driver_waveform ("{waveform.template}")')
    if waveform.name is not None:
        out.add(f"driver_waveform_name : {quoted(waveform.name, 'driver_waveform_name')};")
    out.add(f"index_1 ({number_list(waveform.index_1, 'normalized_driver_waveform')});")
    out.add(f"index_2 ({number_list(waveform.index_2, 'normalized_driver_waveform')});")
    rows = [number_list(row, "normalized_driver_waveform") for row in waveform.values]
    out.add(f"values ({rows[0]}, \\" if len(rows) > 1 else f"values ({rows[0]});")
    for position, row in enumerate(rows[1:], start=2):
        out.add(f"{INDENT * 2}{row}" + (");" if position == len(rows) else ", \\"))
    out.close()

    # CELLS
    names = [cell.name for cell in library.cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"{where}: a cell is given twice")
    out.lines.extend(body.lines)
    out.close()
    return out.text()


def write_library(library, use, header, path):
    text = render(library, use, header)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        os.fchmod(handle, 0o644)
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path
