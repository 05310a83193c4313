import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import catalogue
from .errors import JetlvfError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ROOT / "corners.toml"
USE_NAME = re.compile(r"^[A-Za-z0-9_-]+$")
KIT_CORNER = re.compile(r"^[A-Za-z0-9_]+$")
FIELDS = ("models", "process", "vdd", "temp", "kit")


class CornerError(JetlvfError):
    pass


@dataclass(frozen=True)
class Use:
    name: str
    section: str                   # model library section, tt_mm or ss_mm
    process: str                   # tt, ss
    vdd: float                     # V
    temp: float                    # C
    kit_corner: str                # tt_025C_1v80, ...
    kit_lib: Path
    model_range: tuple[float, float]   # C, inclusive

    @property
    def outside_models(self):
        low, high = self.model_range
        return not low <= self.temp <= high


def celsius(value):
    return f"{value:g} C"


def flag_message(use):
    if not use.outside_models:
        return None
    low, high = use.model_range
    return (f"use {use.name} runs at {celsius(use.temp)}, outside the {celsius(low)} to {celsius(high)} "
            f"range of the device models")


# TOML FILES
def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CornerError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None


def model_range(data, path):
    models = data.get("models")
    value = models.get("temperature") if isinstance(models, dict) else None
    if (not isinstance(value, list) or len(value) != 2
            or not all(is_number(item) for item in value) or not value[0] < value[1]):
        raise CornerError(f"{path}: models.temperature must be [lowest, highest] in C")
    return float(value[0]), float(value[1])


def use_tables(data, path):
    uses = data.get("use", {})
    if not isinstance(uses, dict):
        raise CornerError(f"{path}: use must be a table of named uses")
    for name, entry in uses.items():
        if not USE_NAME.match(name):
            raise CornerError(f"{path}: use name {name!r} may hold only letters, digits, '_' and '-'")
        if not isinstance(entry, dict):
            raise CornerError(f"{path}: use {name} must be a table")
    return uses


def catalogue_of_uses(path=None):
    project = read_toml(CORNERS)
    limits = model_range(project, CORNERS)
    uses = {name: (entry, CORNERS) for name, entry in use_tables(project, CORNERS).items()}
    if path is not None:
        extra = read_toml(path)
        if "models" in extra:
            raise CornerError(f"{path}: the device model range is set in {CORNERS.name} only")
        for name, entry in use_tables(extra, path).items():
            if name in uses:
                raise CornerError(f"{path}: use {name} is already defined in {uses[name][1]}")
            uses[name] = (entry, Path(path))
    return uses, limits


def names(path=None):
    uses, _ = catalogue_of_uses(path)
    return sorted(uses)


# USES
def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load(name, path=None):
    uses, limits = catalogue_of_uses(path)
    if name not in uses:
        raise CornerError(f"unknown use {name!r}; known uses: {', '.join(sorted(uses))}")
    entry, source = uses[name]
    where = f"{source}: use {name}"

    for key in entry:
        if key not in FIELDS:
            raise CornerError(f"{where}: unknown field {key}")
    for key in FIELDS:
        if key not in entry:
            raise CornerError(f"{where}: field {key} is missing")

    process = entry["process"]
    if not isinstance(process, str) or not re.fullmatch(r"[a-z]{2}", process):
        raise CornerError(f"{where}: garbled field process {process!r}; two lower-case letters such as ss")
    section = entry["models"]
    if section != f"{process}_mm":
        raise CornerError(f"{where}: field models is {section!r}, but process {process} takes {process}_mm")
    vdd = entry["vdd"]
    if not is_number(vdd) or vdd <= 0:
        raise CornerError(f"{where}: garbled field vdd {vdd!r}; a supply in V above zero")
    temp = entry["temp"]
    if not is_number(temp):
        raise CornerError(f"{where}: garbled field temp {temp!r}; a temperature in C")
    kit = entry["kit"]
    if not isinstance(kit, str) or not KIT_CORNER.match(kit):
        raise CornerError(f"{where}: garbled field kit {kit!r}")

    kit_lib = catalogue.kit_root() / "libs.ref" / catalogue.LIBRARY / "lib" / f"{catalogue.LIBRARY}__{kit}.lib"
    if not kit_lib.is_file():
        raise CornerError(f"{where}: kit corner {kit} has no Liberty file ({kit_lib} is missing)")

    return Use(name=name, section=section, process=process, vdd=float(vdd), temp=float(temp),
               kit_corner=kit, kit_lib=kit_lib, model_range=limits)
