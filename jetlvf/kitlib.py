import math
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, LibertyParser
from liberty.types import EscapedString, WithUnit

from .errors import JetlvfError


class KitError(JetlvfError):
    pass


# HEADER FIELDS
UNITS = {
    "time_unit": r"1(0|00)?(s|ms|us|ns|ps|fs)",
    "voltage_unit": r"1(0|00)?(V|mV)",
    "current_unit": r"1(0|00)?(A|mA|uA|nA|pA)",
    "pulling_resistance_unit": r"1(0|00)?(ohm|kohm|Mohm)",
    "leakage_power_unit": r"1(0|00)?(W|mW|uW|nW|pW|fW)",
}
PERCENTAGES = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
POSITIVE = ("slew_derate_from_library", "nom_process", "nom_voltage", "default_max_transition")
OPTIONAL_NUMBERS = (
    "default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap", "default_output_pin_cap",
    "default_cell_leakage_power", "default_leakage_power_density",
)
OPTIONAL_TEXT = ("bus_naming_style", "in_place_swap_mode")
CAPACITANCE_UNITS = ("ff", "pf")

# Ramp check on normalized_driver_waveform, as a slew error in the library's time unit. The kit rounds
# its slews to 1e-7 but computed the times from the unrounded ones, which leaves up to 5.2e-8.
RAMP_TOLERANCE = 1e-7

CELL_START = re.compile(r"^[ \t]*cell[ \t]*\(", re.M)
BRACE_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.S)


@dataclass(frozen=True)
class Template:
    group: str                     # lu_table_template, power_lut_template
    name: str
    variables: tuple[str, ...]
    indices: tuple[tuple[float, ...], ...]   # the kit's placeholders, never used as grid

    @property
    def sizes(self):
        return tuple(len(index) for index in self.indices)


@dataclass(frozen=True)
class DriverWaveform:
    template: str
    name: str | None               # driver_waveform_name
    index_1: tuple[float, ...]     # slew, ns
    index_2: tuple[float, ...]     # normalized voltage
    values: tuple[tuple[float, ...], ...]   # time, ns


@dataclass(frozen=True)
class Header:
    source: Path
    name: str                      # kit library name
    technology: str | None
    attributes: dict               # field name to float or str, in the order written
    capacitive_load_unit: tuple[float, str]
    voltage_map: tuple[tuple[str, float], ...]
    tree_type: str | None
    templates: tuple[Template, ...]
    driver_waveform: DriverWaveform


@dataclass(frozen=True)
class Thresholds:
    input_rise: float              # delay thresholds, % of swing
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float
    waveform: DriverWaveform
    ramp_rise: float               # full ramp time per unit of slew index
    ramp_fall: float

    def full_ramp(self, slew, edge):
        if edge not in ("rise", "fall"):
            raise KitError(f"edge must be rise or fall, not {edge!r}")
        return slew * (self.ramp_rise if edge == "rise" else self.ramp_fall)


# VALUES
def text_of(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    if isinstance(value, str):
        return value
    return None


def number_of(value):
    if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value):
        return float(value)
    return None


def numbers_of(values, what):
    """A comma list, as written in index_N and values rows."""
    parts = []
    for value in values:
        text = text_of(value)
        if text is None:
            number = number_of(value)
            if number is None:
                raise KitError(f"{what}: garbled list item {value!r}")
            parts.append(number)
            continue
        for item in text.split(","):
            try:
                number = float(item)
            except ValueError:
                raise KitError(f"{what}: garbled number {item.strip()!r}") from None
            if not math.isfinite(number):
                raise KitError(f"{what}: number {item.strip()!r} is not finite")
            parts.append(number)
    if not parts:
        raise KitError(f"{what}: empty list")
    return tuple(parts)


def single(group, name, where, required=True):
    values = group.get_attributes(name)
    if len(values) > 1:
        raise KitError(f"{where}: field {name} is given {len(values)} times")
    if not values:
        if required:
            raise KitError(f"{where}: required field {name} is missing")
        return None
    return values[0]


# TEXT SLICING
def group_end(text, start, where):
    depth = 0
    for match in BRACE_TOKEN.finditer(text, start):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    raise KitError(f"{where}: group is never closed")


def parse(text, where, first_line=1):
    try:
        return LibertyParser().parse_liberty(text)
    except ExceptionWithLineNum as error:
        raise KitError(f"{where}: does not parse at line {first_line + error.line_num} ({error.e!r})") from None
    except Exception as error:
        raise KitError(f"{where}: does not parse ({error!r})") from None


# KIT LIBERTY
class KitLib:
    def __init__(self, path):
        self.path = Path(path)
        try:
            self.text = self.path.read_text()
        except OSError as error:
            raise KitError(f"{self.path}: {error.strerror}") from None
        except UnicodeDecodeError:
            raise KitError(f"{self.path}: not a text file") from None
        self._header = None
        self._cells = {}

    @property
    def header(self):
        if self._header is None:
            self._header = self.read_header()
        return self._header

    def read_header(self):
        where = str(self.path)
        first_cell = CELL_START.search(self.text)
        text = self.text[:first_cell.start()] + "\n}\n" if first_cell else self.text
        library = parse(text, f"{where} header")
        if library.group_name != "library" or not library.args:
            raise KitError(f"{where}: does not begin with a named library group")
        name = text_of(library.args[0])

        attributes = {}
        for field, pattern in UNITS.items():
            value = text_of(single(library, field, where))
            if value is None or not re.fullmatch(pattern, value):
                raise KitError(f"{where}: garbled field {field} ({value!r})")
            attributes[field] = value
        delay_model = text_of(single(library, "delay_model", where))
        if delay_model != "table_lookup":
            raise KitError(f"{where}: garbled field delay_model ({delay_model!r}); table_lookup is needed")
        attributes["delay_model"] = delay_model
        for field in PERCENTAGES:
            value = number_of(single(library, field, where))
            if value is None or not 0 < value < 100:
                raise KitError(f"{where}: garbled field {field}; a percentage between 0 and 100 is needed")
            attributes[field] = value
        for edge in ("rise", "fall"):
            if attributes[f"slew_lower_threshold_pct_{edge}"] >= attributes[f"slew_upper_threshold_pct_{edge}"]:
                raise KitError(f"{where}: garbled field slew_upper_threshold_pct_{edge}; "
                               f"it must lie above slew_lower_threshold_pct_{edge}")
        for field in POSITIVE:
            value = number_of(single(library, field, where))
            if value is None or value <= 0:
                raise KitError(f"{where}: garbled field {field}; a number above zero is needed")
            attributes[field] = value
        for field in OPTIONAL_NUMBERS:
            raw = single(library, field, where, required=False)
            if raw is not None:
                value = number_of(raw)
                if value is None:
                    raise KitError(f"{where}: garbled field {field} ({raw!r})")
                attributes[field] = value
        for field in OPTIONAL_TEXT:
            raw = single(library, field, where, required=False)
            if raw is not None:
                value = text_of(raw)
                if value is None:
                    raise KitError(f"{where}: garbled field {field} ({raw!r})")
                attributes[field] = value

        technology = None
        raw = single(library, "technology", where, required=False)
        if raw is not None:
            technology = text_of(raw[0]) if isinstance(raw, list) and len(raw) == 1 else None
            if technology is None:
                raise KitError(f"{where}: garbled field technology")

        raw = single(library, "capacitive_load_unit", where)
        if (not isinstance(raw, list) or len(raw) != 2 or number_of(raw[0]) is None
                or (text_of(raw[1]) or "").lower() not in CAPACITANCE_UNITS):
            raise KitError(f"{where}: garbled field capacitive_load_unit ({raw!r})")
        capacitive_load_unit = (number_of(raw[0]), text_of(raw[1]).lower())

        voltage_map = []
        for raw in library.get_attributes("voltage_map"):
            if not isinstance(raw, list) or len(raw) != 2 or text_of(raw[0]) is None or number_of(raw[1]) is None:
                raise KitError(f"{where}: garbled field voltage_map ({raw!r})")
            voltage_map.append((text_of(raw[0]), number_of(raw[1])))
        if not voltage_map:
            raise KitError(f"{where}: required field voltage_map is missing")

        tree_type = None
        conditions = library.get_groups("operating_conditions")
        if conditions:
            tree_type = text_of(single(conditions[0], "tree_type", f"{where} operating_conditions", required=False))

        templates = []
        for kind in ("lu_table_template", "power_lut_template"):
            groups = library.get_groups(kind)
            if not groups:
                raise KitError(f"{where}: required group {kind} is missing")
            templates.extend(read_template(group, kind, where) for group in groups)

        return Header(source=self.path, name=name, technology=technology, attributes=attributes,
                      capacitive_load_unit=capacitive_load_unit, voltage_map=tuple(voltage_map),
                      tree_type=tree_type, templates=tuple(templates),
                      driver_waveform=read_driver_waveform(library, where))

    def cell(self, name):
        if name not in self._cells:
            where = f"{self.path}"
            starts = list(re.finditer(rf'^[ \t]*cell[ \t]*\([ \t]*"?{re.escape(name)}"?[ \t]*\)[ \t]*{{',
                                      self.text, re.M))
            if not starts:
                raise KitError(f"{where}: no cell {name}")
            if len(starts) > 1:
                raise KitError(f"{where}: cell {name} is defined {len(starts)} times")
            start = starts[0].start()
            end = group_end(self.text, start, f"{where} cell {name}")
            line = self.text.count("\n", 0, start) + 1
            self._cells[name] = parse(self.text[start:end], f"{where} cell {name}", line)
        return self._cells[name]

    def pin(self, cell, pin):
        for group in self.cell(cell).get_groups("pin"):
            if any(text_of(arg) == pin for arg in group.args):
                return group
        raise KitError(f"{self.path}: cell {cell} has no pin {pin}")

    def index_values(self, cell, pin, related_pin, timing_type, table_kind, when=None):
        arc = f"{cell} pin {pin} related_pin {related_pin} timing_type {timing_type} {table_kind}"
        if when is not None:
            arc += f" when {when}"
        try:
            pin_group = self.pin(cell, pin)
        except KitError as error:
            raise KitError(f"no kit table for {arc}: {error}") from None

        candidates = []
        for timing in pin_group.get_groups("timing"):
            if text_of(timing.get("related_pin")) != related_pin:
                continue
            if (text_of(timing.get("timing_type")) or "combinational") != timing_type:
                continue
            for table in timing.get_groups(table_kind):
                candidates.append((text_of(timing.get("when")), table))

        # The kit's sequential cells carry no when on their timing groups, so an arc with a when
        # takes its grid from the unconditional group unless the kit has one for that state.
        chosen = [table for state, table in candidates if state == when]
        if not chosen and when is not None:
            chosen = [table for state, table in candidates if state is None]
        if not chosen:
            raise KitError(f"{self.path}: no kit table for {arc}")
        if len(chosen) > 1:
            raise KitError(f"{self.path}: {len(chosen)} kit tables for {arc}")

        return table_index(chosen[0], f"{self.path}: {arc}")

    def power_index(self, cell, pin, kind, related_pin=None):
        """Index values of the kit's internal_power table of a pin; an input pin's own group has no related_pin."""
        what = f"{cell} pin {pin} internal_power"
        if related_pin is not None:
            what += f" related_pin {related_pin}"
        what += f" {kind}"
        try:
            pin_group = self.pin(cell, pin)
        except KitError as error:
            raise KitError(f"no kit table for {what}: {error}") from None
        chosen = [table for group in pin_group.get_groups("internal_power")
                  if text_of(group.get("related_pin")) == related_pin for table in group.get_groups(kind)]
        if not chosen:
            raise KitError(f"{self.path}: no kit table for {what}")
        if len(chosen) > 1:
            raise KitError(f"{self.path}: {len(chosen)} kit tables for {what}")
        return table_index(chosen[0], f"{self.path}: {what}")

    def pin_attribute(self, cell, pin, name):
        where = f"{self.path}: cell {cell} pin {pin}"
        raw = single(self.pin(cell, pin), name, where)
        value = number_of(raw)
        if value is None:
            raise KitError(f"{where}: garbled field {name} ({raw!r})")
        return value


def table_index(table, where):
    """index_1 and index_2 (None for a one-axis table) of a kit table group."""
    if "index_1" not in table:
        raise KitError(f"{where}: table has no index_1")
    index_1 = list(numbers_of(single(table, "index_1", where), f"{where} index_1"))
    index_2 = None
    if "index_2" in table:
        index_2 = list(numbers_of(single(table, "index_2", where), f"{where} index_2"))
    return index_1, index_2


def read_template(group, kind, where):
    name = text_of(group.args[0]) if len(group.args) == 1 else None
    if not name:
        raise KitError(f"{where}: {kind} without a name")
    where = f"{where} {kind} {name}"
    variables = []
    indices = []
    for axis in (1, 2, 3):
        variable = single(group, f"variable_{axis}", where, required=axis == 1)
        if variable is None:
            break
        if text_of(variable) is None:
            raise KitError(f"{where}: garbled field variable_{axis}")
        variables.append(text_of(variable))
        raw = single(group, f"index_{axis}", where)
        indices.append(numbers_of(raw, f"{where} index_{axis}"))
    return Template(group=kind, name=name, variables=tuple(variables), indices=tuple(indices))


def read_driver_waveform(library, where):
    groups = library.get_groups("normalized_driver_waveform")
    if not groups:
        raise KitError(f"{where}: required group normalized_driver_waveform is missing")
    if len(groups) > 1:
        raise KitError(f"{where}: {len(groups)} normalized_driver_waveform groups; one is expected")
    group = groups[0]
    template = text_of(group.args[0]) if len(group.args) == 1 else None
    if not template:
        raise KitError(f"{where}: normalized_driver_waveform without a template")
    where = f"{where} normalized_driver_waveform"
    index_1 = numbers_of(single(group, "index_1", where), f"{where} index_1")
    index_2 = numbers_of(single(group, "index_2", where), f"{where} index_2")
    rows = single(group, "values", where)
    if not isinstance(rows, list):
        raise KitError(f"{where}: garbled field values")
    values = tuple(numbers_of([row], f"{where} values") for row in rows)
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise KitError(f"{where}: values are not {len(index_1)} rows of {len(index_2)}")
    name = single(group, "driver_waveform_name", where, required=False)
    return DriverWaveform(template=template, name=text_of(name) if name is not None else None,
                          index_1=index_1, index_2=index_2, values=values)


# MEASUREMENT
def thresholds(header):
    fields = header.attributes
    derate = fields["slew_derate_from_library"]
    ramp = {}
    for edge in ("rise", "fall"):
        span = fields[f"slew_upper_threshold_pct_{edge}"] - fields[f"slew_lower_threshold_pct_{edge}"]
        ramp[edge] = 100.0 / (derate * span)

    # Measurement drives a linear ramp, so the kit's waveform must be one at every tabulated slew.
    waveform = header.driver_waveform
    for edge in ("rise", "fall"):
        for slew, row in zip(waveform.index_1, waveform.values):
            full = slew * ramp[edge]
            for voltage, time in zip(waveform.index_2, row):
                if abs(time - voltage * full) > RAMP_TOLERANCE * ramp[edge]:
                    raise KitError(f"{header.source}: normalized_driver_waveform is no linear ramp for the "
                                   f"{edge} slew thresholds (slew {slew:g}, voltage {voltage:g}: {time:g} "
                                   f"against {voltage * full:g})")

    return Thresholds(
        input_rise=fields["input_threshold_pct_rise"], input_fall=fields["input_threshold_pct_fall"],
        output_rise=fields["output_threshold_pct_rise"], output_fall=fields["output_threshold_pct_fall"],
        slew_lower_rise=fields["slew_lower_threshold_pct_rise"],
        slew_upper_rise=fields["slew_upper_threshold_pct_rise"],
        slew_lower_fall=fields["slew_lower_threshold_pct_fall"],
        slew_upper_fall=fields["slew_upper_threshold_pct_fall"],
        slew_derate=derate, waveform=waveform,
        ramp_rise=ramp["rise"], ramp_fall=ramp["fall"])


# CACHE
_opened = {}


def load(path):
    path = Path(path)
    try:
        status = path.resolve().stat()
    except OSError as error:
        raise KitError(f"{path}: {error.strerror}") from None
    key = (str(path.resolve()), status.st_mtime_ns, status.st_size)
    if key not in _opened:
        _opened[key] = KitLib(path)
    return _opened[key]


def for_use(use):
    return load(use.kit_lib)
