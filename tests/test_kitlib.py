import dataclasses
import re
from pathlib import Path

import pytest

from jetlvf import corners, kitlib
from jetlvf.errors import JetlvfError

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "kit_small.lib"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"


def kit_text_table(path, cell, pin, related_pin, timing_type, kind):
    """The index strings of one kit table, found in the file text by its layout alone."""
    text = Path(path).read_text()
    start = text.index(f'\n    cell ("{cell}")')
    end = text.find("\n    cell (", start + 1)
    body = text[start:end if end > 0 else len(text)]
    pins = re.split(r'\n        pin \(', body)
    section = next(part for part in pins if part.startswith(f'"{pin}")'))
    for timing in section.split("timing () {")[1:]:
        if f'related_pin : "{related_pin}";' in timing and f'timing_type : "{timing_type}";' in timing:
            match = re.search(rf'{kind} \("[^"]*"\) {{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);', timing)
            if match:
                return ([float(item) for item in match.group(1).split(",")],
                        [float(item) for item in match.group(2).split(",")])
    raise AssertionError(f"kit text has no {kind} for {cell} {pin} {related_pin} {timing_type}")


def variant(tmp_path, old, new, source=SMALL):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


# HEADER OF EVERY USE
@pytest.mark.parametrize("name", ["typ", "hot125", "cold-40"])
def test_header_fields(name):
    use = corners.load(name)
    header = kitlib.for_use(use).header
    assert header.name == f"sky130_fd_sc_hd__{use.kit_corner}"
    fields = header.attributes
    for field in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
                  "delay_model", "slew_derate_from_library", "nom_process", "nom_voltage", "default_max_transition"):
        assert field in fields
    assert fields["nom_voltage"] == use.vdd
    assert header.capacitive_load_unit == (1.0, "pf")
    assert {"VPWR", "VGND", "VPB", "VNB"} <= {name for name, _ in header.voltage_map}
    names = {template.name for template in header.templates}
    assert {"del_1_7_7", "vio_3_3_1", "constraint_3_0_1", "power_inputs_1", "power_outputs_1"} <= names
    assert header.driver_waveform.name == "ramp"


@pytest.mark.parametrize("name", ["typ", "hot125", "cold-40"])
def test_thresholds(name):
    limits = kitlib.thresholds(kitlib.for_use(corners.load(name)).header)
    assert (limits.slew_lower_rise, limits.slew_upper_rise) == (20, 80)
    assert (limits.slew_lower_fall, limits.slew_upper_fall) == (20, 80)
    assert (limits.input_rise, limits.input_fall, limits.output_rise, limits.output_fall) == (50, 50, 50, 50)
    assert limits.full_ramp(0.6, "rise") == pytest.approx(1.0)
    assert limits.full_ramp(0.6, "fall") == pytest.approx(1.0)
    with pytest.raises(JetlvfError):
        limits.full_ramp(0.6, "up")


def test_kit_file_is_read_once():
    use = corners.load("hot125")
    assert kitlib.for_use(use) is kitlib.for_use(use)


# INDEX VALUES
@pytest.mark.parametrize("name, last_load", [("cold-40", 0.8865), ("hot125", 1.1864)])
def test_index_values_follow_kit_table(name, last_load):
    use = corners.load(name)
    kit = kitlib.for_use(use)
    index_1, index_2 = kit.index_values(DFRTP, "Q", "CLK", "rising_edge", "cell_rise")
    assert (index_1, index_2) == kit_text_table(use.kit_lib, DFRTP, "Q", "CLK", "rising_edge", "cell_rise")
    assert round(index_2[-1], 4) == last_load
    placeholder = next(template for template in kit.header.templates if template.name == "del_1_7_7")
    assert tuple(index_1) != placeholder.indices[0] and tuple(index_2) != placeholder.indices[1]


def test_index_values_differ_between_uses():
    cold = kitlib.for_use(corners.load("cold-40")).index_values(DFRTP, "Q", "CLK", "rising_edge", "cell_rise")
    hot = kitlib.for_use(corners.load("hot125")).index_values(DFRTP, "Q", "CLK", "rising_edge", "cell_rise")
    assert cold[1] != hot[1]


def test_one_axis_table():
    kit = kitlib.for_use(corners.load("cold-40"))
    index_1, index_2 = kit.index_values(DFRTP, "CLK", "CLK", "min_pulse_width", "rise_constraint")
    assert index_1 == [0.01, 2.5, 5.0] and index_2 is None


def test_pin_attribute():
    use = corners.load("cold-40")
    text = use.kit_lib.read_text()
    start = text.index(f'cell ("{DFRTP}")')
    section = text[text.index('pin ("Q")', start):]
    expected = float(re.search(r"max_capacitance : ([0-9.]+);", section).group(1))
    assert kitlib.for_use(use).pin_attribute(DFRTP, "Q", "max_capacitance") == expected


def test_missing_pin_attribute_is_named():
    with pytest.raises(JetlvfError, match="max_transition"):
        kitlib.load(SMALL).pin_attribute(DFRTP, "Q", "max_transition")


def test_missing_table_names_the_arc():
    with pytest.raises(JetlvfError) as error:
        kitlib.load(SMALL).index_values(DFRTP, "Q", "CLK", "rising_edge", "cell_rise")
    message = str(error.value)
    for word in (DFRTP, "pin Q", "related_pin CLK", "rising_edge", "cell_rise"):
        assert word in message


@pytest.mark.parametrize("cell, pin", [("sky130_fd_sc_hd__dfrtp_8", "Q"), (DFRTP, "Q_N")])
def test_missing_cell_or_pin_names_the_arc(cell, pin):
    with pytest.raises(JetlvfError) as error:
        kitlib.load(SMALL).index_values(cell, pin, "CLK", "rising_edge", "cell_fall")
    assert cell in str(error.value) and pin in str(error.value)


def test_input_power_index_of_the_kit():
    kit = kitlib.for_use(corners.load("typ"))
    index_1, index_2 = kit.power_index(DFRTP, "CLK", "fall_power")
    assert index_1[0] == 0.01 and index_1[-1] == 1.5 and len(index_1) == 7 and index_2 is None
    index_1, index_2 = kit.power_index(DFRTP, "Q", "fall_power", "RESET_B")
    assert index_2[-1] == pytest.approx(0.5511573)


@pytest.mark.parametrize("pin, related_pin", [("CLK", None), ("Q", "CLK"), ("Q_N", None)])
def test_missing_power_table_names_the_pin(pin, related_pin):
    with pytest.raises(JetlvfError) as error:
        kitlib.load(SMALL).power_index(DFRTP, pin, "rise_power", related_pin)
    assert f"pin {pin}" in str(error.value) and "internal_power" in str(error.value)


def test_when_selects_its_own_table():
    kit = kitlib.load(SMALL)
    assert kit.index_values(DFRTP, "Q", "RESET_B", "clear", "cell_fall") == ([0.01, 0.5, 1.5], [0.0005, 0.2])
    assert kit.index_values(DFRTP, "Q", "RESET_B", "clear", "cell_fall", when="CLK") == \
        ([0.01, 0.7, 1.5], [0.0005, 0.1, 0.2])


def test_when_without_kit_table_takes_unconditional_one():
    kit = kitlib.load(SMALL)
    assert kit.index_values(DFRTP, "Q", "RESET_B", "clear", "cell_fall", when="!CLK") == \
        ([0.01, 0.5, 1.5], [0.0005, 0.2])


def test_two_kit_tables_for_one_arc_fail():
    with pytest.raises(JetlvfError, match="2 kit tables"):
        kitlib.load(SMALL).index_values("sky130_fd_sc_hd__dfrtp_1", "Q", "CLK", "rising_edge", "cell_rise")


def test_unclosed_cell_fails():
    with pytest.raises(JetlvfError, match="never closed"):
        kitlib.load(CASES / "kit_truncated.lib").index_values(DFRTP, "Q", "CLK", "rising_edge", "cell_fall")


# HEADER FAULTS
def test_missing_header_field_is_named():
    with pytest.raises(JetlvfError) as error:
        kitlib.load(CASES / "kit_header_missing.lib").header
    assert "slew_lower_threshold_pct_rise" in str(error.value)
    assert "kit_header_missing.lib" in str(error.value)


@pytest.mark.parametrize("case, field", [
    ("kit_header_garbled.lib", "slew_upper_threshold_pct_rise"),
    ("kit_unit_garbled.lib", "time_unit"),
])
def test_garbled_header_field_is_named(case, field):
    with pytest.raises(JetlvfError) as error:
        kitlib.load(CASES / case).header
    assert field in str(error.value) and case in str(error.value)


def test_unparsable_kit_names_file_and_line():
    with pytest.raises(JetlvfError, match=r"kit_unparsable.lib header: does not parse at line 54"):
        kitlib.load(CASES / "kit_unparsable.lib").header


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(JetlvfError, match="absent.lib"):
        kitlib.load(tmp_path / "absent.lib")


@pytest.mark.parametrize("old, new, field", [
    ("slew_upper_threshold_pct_rise :  80.00000000;", "slew_upper_threshold_pct_rise :  100.00000000;",
     "slew_upper_threshold_pct_rise"),
    ("slew_lower_threshold_pct_fall : 20.000000000;", "slew_lower_threshold_pct_fall : 0.0000000000;",
     "slew_lower_threshold_pct_fall"),
    ("slew_lower_threshold_pct_rise : 20.000000000;", "slew_lower_threshold_pct_rise : 80.000000000;",
     "slew_upper_threshold_pct_rise"),
    ("nom_voltage : 1.6000000000;", "nom_voltage : 0.0000000000;", "nom_voltage"),
    ("nom_voltage : 1.6000000000;", "nom_voltage : 1.6000000000;\n    nom_voltage : 1.6000000000;", "nom_voltage"),
    ('delay_model : "table_lookup";', 'delay_model : "polynomial";', "delay_model"),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit(1.0000000000, "nf");',
     "capacitive_load_unit"),
    ('voltage_map("VPB", 1.6000000000);', 'voltage_map("VPB", high);', "voltage_map"),
    ('index_1("1, 2, 3");', 'index_1("1, 2, three");', "constraint_3_0_1"),
    ('"0.0000000000, 1.2500000000, 2.5000000000");', '"0.0000000000, 1.2500000000");',
     "normalized_driver_waveform"),
])
def test_header_limits(tmp_path, old, new, field):
    with pytest.raises(JetlvfError, match=field):
        kitlib.load(variant(tmp_path, old, new)).header


def test_header_just_inside_limits(tmp_path):
    path = variant(tmp_path, "slew_upper_threshold_pct_rise :  80.00000000;",
                   "slew_upper_threshold_pct_rise :  99.99000000;")
    assert kitlib.load(path).header.attributes["slew_upper_threshold_pct_rise"] == 99.99


def test_missing_template_group_is_named(tmp_path):
    text = SMALL.read_text()
    start = text.index('    power_lut_template ("power_inputs_1")')
    end = text.index("    }\n", start) + len("    }\n")
    path = tmp_path / "kit.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(JetlvfError, match="power_lut_template"):
        kitlib.load(path).header


# DRIVER WAVEFORM
def bent(header, fraction):
    waveform = header.driver_waveform
    values = [list(row) for row in waveform.values]
    values[-1][-1] += fraction * kitlib.RAMP_TOLERANCE / 0.6
    return dataclasses.replace(header, driver_waveform=dataclasses.replace(
        waveform, values=tuple(tuple(row) for row in values)))


def test_ramp_check_just_inside():
    header = kitlib.load(SMALL).header
    assert kitlib.thresholds(bent(header, 0.9)).ramp_rise == pytest.approx(1 / 0.6)
    assert kitlib.thresholds(bent(header, -0.9)).ramp_rise == pytest.approx(1 / 0.6)


@pytest.mark.parametrize("fraction", [1.1, -1.1])
def test_ramp_check_just_past(fraction):
    with pytest.raises(JetlvfError, match="normalized_driver_waveform"):
        kitlib.thresholds(bent(kitlib.load(SMALL).header, fraction))
