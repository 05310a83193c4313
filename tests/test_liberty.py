import dataclasses
import math
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from jetlvf import corners, kitlib, liberty
from jetlvf.errors import JetlvfError
from jetlvf.model import Cell, InternalPower, LeakagePower, Library, PgPin, Pin, Storage, Table, Timing

CASES = Path(__file__).parent / "cases"
USES = ["typ", "hot125", "cold-40"]


# MADE-UP CELL
def grid(rows, columns, start=0.1):
    return [[start + 0.01 * row + 0.001 * column for column in range(columns)] for row in range(rows)]


def delay(kind, slews=(0.01, 0.5), loads=(0.0005, 0.1)):
    return Table(kind, list(slews), list(loads), grid(len(slews), len(loads)))


def energy(kind, slews=(0.01, 0.5), loads=(0.0005, 0.1)):
    return Table(kind, list(slews), list(loads), grid(len(slews), len(loads), start=0.03))


def input_power(rise=-0.0008, fall=0.006):
    return InternalPower(None, [Table("rise_power", [0.01, 0.5, 1.5], None, [[rise, 0.0, 0.001]]),
                                Table("fall_power", [0.01, 0.5, 1.5], None, [[fall, 0.0061, 0.0062]])])


LEAKAGE = [LeakagePower("RESET_B&CLK&D&Q", 0.0241), LeakagePower("!RESET_B&!CLK&!D&!Q", 0.0244)]


def small_cell(q_tables=None, q_timings=(), reset_timings=(), q_power=None, leakage=None):
    q_tables = q_tables or [delay(kind) for kind in liberty.DELAY_KINDS]
    constraint = [Table(kind, [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], grid(3, 3)) for kind in liberty.CONSTRAINT_KINDS]
    pulse = [Table("rise_constraint", [0.01, 0.5, 1.5], None, [[0.2], [0.25], [0.3]])]
    q_power = q_power if q_power is not None else [
        InternalPower("CLK", [energy("rise_power"), energy("fall_power")]),
        InternalPower("RESET_B", [energy("fall_power")])]
    leakage = list(LEAKAGE if leakage is None else leakage)
    return Cell(
        name="jetlvf_test_dff", area=28.7776,
        pg_pins=[PgPin("VGND", "primary_ground", "VGND"), PgPin("VNB", "pwell", "VNB"),
                 PgPin("VPB", "nwell", "VPB"), PgPin("VPWR", "primary_power", "VPWR")],
        pins=[
            Pin("CLK", "input", clock=True, capacitance=0.0016, rise_capacitance=0.0017, fall_capacitance=0.0015,
                max_transition=1.5, timings=[Timing("CLK", "min_pulse_width", None, pulse)],
                internal_power=[input_power(0.016, 0.025)]),
            Pin("D", "input", capacitance=0.0017, timings=[Timing("CLK", "setup_rising", None, constraint)],
                internal_power=[input_power()]),
            Pin("RESET_B", "input", capacitance=0.0032, timings=list(reset_timings), internal_power=[input_power()]),
            Pin("Q", "output", function="IQ", max_transition=1.5, max_capacitance=0.26,
                timings=[Timing("CLK", "rising_edge", "non_unate", q_tables), *q_timings],
                internal_power=list(q_power)),
        ],
        storage=Storage("ff", ("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}),
        leakage_power=leakage, cell_leakage_power=sum(state.value for state in leakage) / max(len(leakage), 1))


def header_of(name):
    return kitlib.for_use(corners.load(name)).header


def written(tmp_path, name="hot125", cell=None, use=None, header=None):
    use = use or corners.load(name)
    path = tmp_path / f"{use.name}.lib"
    liberty.write_library(Library(use.name, [cell or small_cell()]), use, header or header_of(use.name), path)
    return path


def parsed(path):
    return parse_liberty(path.read_text())


def text_value(value):
    return getattr(value, "value", value)


def timing_of(library, related_pin="CLK", pin="Q"):
    cell = library.get_groups("cell")[0]
    pin = next(group for group in cell.get_groups("pin") if text_value(group.args[0]) == pin)
    return next(group for group in pin.get_groups("timing") if text_value(group["related_pin"]) == related_pin)


# USE SET TOGETHER
@pytest.mark.parametrize("name", USES)
def test_library_names_only_the_use(tmp_path, name):
    use = corners.load(name)
    path = written(tmp_path, name)
    library = parsed(path)
    assert text_value(library.args[0]) == f"jetlvf_sky130_fd_sc_hd__{name}"
    conditions = library.get_groups("operating_conditions")
    assert [text_value(group.args[0]) for group in conditions] == [name]
    assert conditions[0]["temperature"] == use.temp
    assert conditions[0]["voltage"] == use.vdd
    assert conditions[0]["process"] == 1
    assert text_value(conditions[0]["process_corner"]) == use.process
    assert text_value(library["default_operating_conditions"]) == name
    assert library["nom_temperature"] == use.temp
    assert library["nom_voltage"] == use.vdd
    text = path.read_text()
    assert use.kit_corner not in text
    assert "sky130_fd_sc_hd__" + use.process + "_" not in text


def test_hot125_header(tmp_path):
    library = parsed(written(tmp_path, "hot125"))
    assert text_value(library.args[0]) == "jetlvf_sky130_fd_sc_hd__hot125"
    assert text_value(library["default_operating_conditions"]) == "hot125"
    assert library["nom_temperature"] == 125
    assert "ss_100C_1v60" not in (tmp_path / "hot125.lib").read_text()


@pytest.mark.parametrize("name, vdd", [("typ", 1.8), ("hot125", 1.6), ("cold-40", 1.6)])
def test_voltage_map_at_use_supply(tmp_path, name, vdd):
    library = parsed(written(tmp_path, name))
    supplies = {text_value(name): value for name, value in library.get_attributes("voltage_map")}
    assert supplies["VPWR"] == supplies["VPB"] == vdd
    assert supplies["VGND"] == supplies["VNB"] == 0


def test_voltage_map_moves_from_kit_supply(tmp_path):
    header = header_of("hot125")
    use = dataclasses.replace(corners.load("hot125"), vdd=1.55)
    library = parsed(written(tmp_path, use=use, header=header))
    supplies = dict(library.get_attributes("voltage_map"))
    assert all(value in (0, 1.55) for value in supplies.values())
    assert library["nom_voltage"] == 1.55


def test_odd_kit_supply_fails(tmp_path):
    header = header_of("hot125")
    header = dataclasses.replace(header, voltage_map=header.voltage_map + (("VPWRLO", 1.2),))
    with pytest.raises(JetlvfError, match="VPWRLO"):
        written(tmp_path, header=header)


def test_header_from_another_kit_corner_fails(tmp_path):
    with pytest.raises(JetlvfError, match="ss_100C_1v60"):
        written(tmp_path, "hot125", header=header_of("typ"))


def test_library_of_another_use_fails(tmp_path):
    with pytest.raises(JetlvfError, match="cold-40"):
        liberty.write_library(Library("cold-40", [small_cell()]), corners.load("hot125"), header_of("hot125"),
                              tmp_path / "hot125.lib")


def test_header_fields_copied(tmp_path):
    header = header_of("cold-40")
    library = parsed(written(tmp_path, "cold-40"))
    for key, value in header.attributes.items():
        if key != "nom_voltage":
            assert text_value(library[key]) == value, key
    assert library["capacitive_load_unit"] == [1, "pf"]
    waveform = library.get_group("normalized_driver_waveform")
    assert len(waveform["values"]) == len(header.driver_waveform.index_1)


# TEMPERATURE FLAG
def test_flag_comment_outside_models(tmp_path):
    use = corners.load("hot150", path=CASES / "corners_user.toml")
    text = written(tmp_path, use=use, header=header_of("hot125")).read_text()
    assert "outside the -40 C to 125 C range of the device models" in text
    assert "150 C" in text
    assert "nom_temperature : 150;" in text


def test_no_flag_comment_inside_models(tmp_path):
    assert "outside" not in written(tmp_path, "hot125").read_text()


# TABLES
def test_tables_round_trip(tmp_path):
    tables = [delay(kind) for kind in liberty.DELAY_KINDS]
    tables[0].values[1][1] = 0.123456789012
    library = parsed(written(tmp_path, cell=small_cell(tables)))
    timing = timing_of(library)
    for table in tables:
        group = timing.get_group(table.kind)
        assert [float(value) for value in text_value(group["index_1"][0]).split(",")] == table.index_1
        assert [float(value) for value in text_value(group["index_2"][0]).split(",")] == table.index_2
        values = group.get_array("values")
        for row, expected in zip(values, table.values):
            for value, want in zip(row, expected):
                assert value == pytest.approx(want, rel=1e-9)
    assert '0.123456789")' in (tmp_path / "hot125.lib").read_text()


def test_index_values_from_kit_written(tmp_path):
    kit = kitlib.for_use(corners.load("cold-40"))
    slews, loads = kit.index_values("sky130_fd_sc_hd__dfrtp_4", "Q", "CLK", "rising_edge", "cell_rise")
    table = Table("cell_rise", slews, loads, grid(len(slews), len(loads)))
    library = parsed(written(tmp_path, "cold-40", cell=small_cell([table])))
    group = timing_of(library).get_group("cell_rise")
    assert text_value(group.args[0]) == "del_1_7_7"
    assert [float(value) for value in text_value(group["index_2"][0]).split(",")] == loads


@pytest.mark.parametrize("kind, slews, loads, template", [
    ("cell_rise", 2, 2, "del_1_2_2"),
    ("cell_rise", 7, 7, "del_1_7_7"),
    ("cell_rise", 8, 7, "del_1_8_7"),
    ("fall_transition", 7, 9, "del_1_7_9"),
    ("rise_constraint", 3, 3, "vio_3_3_1"),
    ("rise_constraint", 4, 3, "vio_4_3_1"),
    ("fall_constraint", 3, None, "constraint_3_0_1"),
    ("fall_constraint", 5, None, "constraint_5_0_1"),
])
def test_template_per_size(tmp_path, kind, slews, loads, template):
    index_1 = [0.01 * (point + 1) for point in range(slews)]
    index_2 = None if loads is None else [0.001 * (point + 1) for point in range(loads)]
    table = Table(kind, index_1, index_2, grid(slews, loads or 1))
    if kind in liberty.DELAY_KINDS:
        cell = small_cell(q_timings=[Timing("RESET_B", "clear", "positive_unate", [table])])
        pin, related_pin = "Q", "RESET_B"
    else:
        cell = small_cell(reset_timings=[Timing("CLK", "recovery_rising", None, [table])])
        pin, related_pin = "RESET_B", "CLK"
    library = parsed(written(tmp_path, cell=cell))
    group = timing_of(library, related_pin, pin).get_group(kind)
    assert text_value(group.args[0]) == template
    templates = [text_value(group.args[0]) for group in library.get_groups("lu_table_template")]
    assert templates.count(template) == 1
    kit = {item.name for item in header_of("hot125").templates if item.group == "lu_table_template"}
    assert kit <= set(templates)
    definition = next(item for item in library.get_groups("lu_table_template") if text_value(item.args[0]) == template)
    sizes = [len(text_value(definition[f"index_{axis}"][0]).split(","))
             for axis in (1, 2) if f"index_{axis}" in definition]
    assert sizes == [slews] + ([] if loads is None else [loads])


def test_one_axis_values_in_either_layout(tmp_path):
    rows = Table("fall_constraint", [0.01, 0.5, 1.5], None, [[0.2], [0.25], [0.3]])
    line = Table("rise_constraint", [0.01, 0.5, 1.5], None, [[0.2, 0.25, 0.3]])
    pulse = Timing("RESET_B", "min_pulse_width", None, [rows, line])
    text = written(tmp_path, cell=small_cell(reset_timings=[pulse])).read_text()
    assert text.count('values ("0.2, 0.25, 0.3");') == 3


# POWER
def power_group(library, pin, related_pin):
    cell = library.get_groups("cell")[0]
    pin = next(group for group in cell.get_groups("pin") if text_value(group.args[0]) == pin)
    return next(group for group in pin.get_groups("internal_power")
                if text_value(group.get("related_pin")) == related_pin)


def test_leakage_round_trip(tmp_path):
    cell = parsed(written(tmp_path)).get_groups("cell")[0]
    assert cell["cell_leakage_power"] == pytest.approx((0.0241 + 0.0244) / 2)
    states = {text_value(group["when"]): group["value"] for group in cell.get_groups("leakage_power")}
    assert states == {"RESET_B&CLK&D&Q": pytest.approx(0.0241), "!RESET_B&!CLK&!D&!Q": pytest.approx(0.0244)}


def test_internal_power_round_trip(tmp_path):
    library = parsed(written(tmp_path))
    clock = power_group(library, "Q", "CLK")
    rise = clock.get_group("rise_power")
    assert text_value(rise.args[0]) == "power_outputs_1_2_2"
    assert [float(value) for value in text_value(rise["index_2"][0]).split(",")] == [0.0005, 0.1]
    assert rise.get_array("values")[1][1] == pytest.approx(0.041)
    reset = power_group(library, "Q", "RESET_B")
    assert reset.get_groups("rise_power") == [] and len(reset.get_groups("fall_power")) == 1
    own = power_group(library, "D", None)
    assert own.get_group("rise_power").get_array("values")[0][0] == pytest.approx(-0.0008)
    assert text_value(own.get_group("fall_power").args[0]) == "power_inputs_1_3"


@pytest.mark.parametrize("slews, loads, template", [
    (7, 7, "power_outputs_1"),
    (8, 9, "power_outputs_1_8_9"),
    (7, None, "power_inputs_1"),
    (5, None, "power_inputs_1_5"),
])
def test_power_template_per_size(tmp_path, slews, loads, template):
    index_1 = [0.01 * (point + 1) for point in range(slews)]
    if loads is None:
        group = InternalPower(None, [Table("rise_power", index_1, None, [[0.01] * slews])])
        cell = small_cell()
        cell.pins[0].internal_power = [group]
        pin, related_pin = "CLK", None
    else:
        index_2 = [0.001 * (point + 1) for point in range(loads)]
        cell = small_cell(q_power=[InternalPower("CLK", [Table("fall_power", index_1, index_2, grid(slews, loads))])])
        pin, related_pin = "Q", "CLK"
    library = parsed(written(tmp_path, cell=cell))
    table = power_group(library, pin, related_pin).get_group("rise_power" if loads is None else "fall_power")
    assert text_value(table.args[0]) == template
    names = [text_value(group.args[0]) for group in library.get_groups("power_lut_template")]
    assert names.count(template) == 1
    assert {"power_inputs_1", "power_outputs_1"} <= set(names)


# STORAGE
def test_latch_group(tmp_path):
    cell = small_cell()
    cell.storage = Storage("latch", ("IQ", "IQ_N"), {"enable": "!CLK", "data_in": "D"})
    storage = parsed(written(tmp_path, cell=cell)).get_groups("cell")[0].get_group("latch")
    assert [text_value(arg) for arg in storage.args] == ["IQ", "IQ_N"]
    assert text_value(storage["enable"]) == "!CLK" and text_value(storage["data_in"]) == "D"


def test_ff_group(tmp_path):
    storage = parsed(written(tmp_path)).get_groups("cell")[0].get_group("ff")
    assert text_value(storage["clear"]) == "!RESET_B" and text_value(storage["clocked_on"]) == "CLK"


# FAULTS
def faulty_cells():
    shape = small_cell([Table("cell_rise", [0.01, 0.5], [0.0005, 0.1], [[0.1, 0.2]])])
    not_a_number = small_cell([Table("cell_rise", [0.01, 0.5], [0.0005, 0.1], [[0.1, math.nan], [0.2, 0.3]])])
    falling = small_cell([Table("cell_rise", [0.5, 0.01], [0.0005, 0.1], grid(2, 2))])
    one_axis_delay = small_cell([Table("cell_rise", [0.01, 0.5], None, [[0.1], [0.2]])])
    kind = small_cell([Table("cell_glide", [0.01, 0.5], [0.0005, 0.1], grid(2, 2))])
    related = small_cell(q_timings=[Timing("SET_B", "preset", "negative_unate", [delay("cell_rise")])])
    twice = small_cell([delay("cell_rise"), delay("cell_rise")])
    empty = small_cell(q_timings=[Timing("RESET_B", "clear", "positive_unate", [])])
    no_power = small_cell()
    no_power.pg_pins = [pin for pin in no_power.pg_pins if pin.pg_type != "primary_power"]
    voltage = small_cell()
    voltage.pg_pins[0] = PgPin("VGND", "primary_ground", "VSSX")
    storage = small_cell()
    storage.storage = Storage("ff", ("IQ", "IQ_N"), {"clocked_on": "CLK", "next": "D"})
    remark = small_cell()
    remark.comments = ["ends early */"]
    direction = small_cell()
    direction.pins[1].direction = "sideways"
    power_nan = small_cell(q_power=[InternalPower("CLK", [Table("rise_power", [0.01, 0.5], [0.0005, 0.1],
                                                                [[0.03, math.inf], [0.04, 0.05]])])])
    power_shape = small_cell(q_power=[InternalPower("CLK", [Table("rise_power", [0.01, 0.5], [0.0005, 0.1],
                                                                  [[0.03, 0.04, 0.05], [0.04, 0.05, 0.06]])])])
    power_related = small_cell(q_power=[InternalPower("SET_B", [energy("rise_power")])])
    power_kind = small_cell(q_power=[InternalPower("CLK", [energy("cell_rise")])])
    power_empty = small_cell(q_power=[InternalPower("CLK", [])])
    power_twice = small_cell(q_power=[InternalPower("CLK", [energy("rise_power"), energy("rise_power")])])
    input_shape = small_cell()
    input_shape.pins[1].internal_power = [InternalPower(None, [Table("fall_power", [0.01, 0.5, 1.5], None,
                                                                     [[0.006, 0.0061]])])]
    leakage_nan = small_cell(leakage=[LeakagePower("RESET_B&Q", math.nan)])
    leakage_nan.cell_leakage_power = 0.02
    leakage_pin = small_cell(leakage=[LeakagePower("SET_B&!Q", 0.02)])
    leakage_garbled = small_cell(leakage=[LeakagePower("RESET_B&&Q", 0.02)])
    leakage_twice = small_cell(leakage=[LeakagePower("RESET_B&Q", 0.02), LeakagePower("RESET_B&Q", 0.03)])
    cell_leakage = small_cell()
    cell_leakage.cell_leakage_power = math.nan
    return [
        (shape, "jetlvf_test_dff pin Q related_pin CLK timing_type rising_edge cell_rise"),
        (not_a_number, "nan"),
        (falling, "does not rise"),
        (one_axis_delay, "index_2"),
        (kind, "cell_glide"),
        (related, "SET_B"),
        (twice, "twice"),
        (empty, "no tables"),
        (no_power, "primary_power"),
        (voltage, "VSSX"),
        (storage, "next"),
        (remark, "comment"),
        (direction, "sideways"),
        (power_nan, "jetlvf_test_dff pin Q internal_power related_pin CLK rise_power values: inf"),
        (power_shape, "jetlvf_test_dff pin Q internal_power related_pin CLK rise_power: values are not 2 rows of 2"),
        (power_related, "the cell has no pin SET_B"),
        (power_kind, "internal_power related_pin CLK: table kind cell_rise is no power table"),
        (power_empty, "internal_power related_pin CLK: no tables"),
        (power_twice, "internal_power related_pin CLK: a table kind is given twice"),
        (input_shape, "jetlvf_test_dff pin D internal_power fall_power: values do not match the 3 points"),
        (leakage_nan, "jetlvf_test_dff leakage_power when RESET_B&Q: nan"),
        (leakage_pin, "jetlvf_test_dff leakage_power when SET_B&!Q: 'SET_B&!Q' names SET_B, which is no pin"),
        (leakage_garbled, "jetlvf_test_dff leakage_power when RESET_B&&Q: garbled"),
        (leakage_twice, "leakage_power when RESET_B&Q: the state is given twice"),
        (cell_leakage, "jetlvf_test_dff cell_leakage_power: nan"),
    ]


@pytest.mark.parametrize("cell, words", faulty_cells())
def test_fault_fails_and_writes_nothing(tmp_path, cell, words):
    path = tmp_path / "hot125.lib"
    path.write_text("previous library\n")
    with pytest.raises(JetlvfError) as error:
        liberty.write_library(Library("hot125", [cell]), corners.load("hot125"), header_of("hot125"), path)
    assert words in str(error.value)
    assert path.read_text() == "previous library\n"
    assert sorted(item.name for item in tmp_path.iterdir()) == ["hot125.lib"]


def test_failed_write_leaves_no_temporary(tmp_path, monkeypatch):
    def refuse(source, target):
        raise OSError("disk full")
    monkeypatch.setattr(liberty.os, "replace", refuse)
    with pytest.raises(OSError):
        written(tmp_path)
    assert list(tmp_path.iterdir()) == []


# READERS
def run(command, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError:
        pytest.fail(f"{command[0]} is not on PATH")
    return result.returncode, result.stdout + result.stderr


def sta_read(path):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    script = path.parent / "read.tcl"
    script.write_text(
        f"read_liberty {path}\n"
        "set library [lindex [get_libs *] 0]\n"
        'puts "library [get_name $library]"\n'
        'puts "cells [llength [get_lib_cells [get_name $library]/*]]"\n')
    return run(["sta", "-no_init", "-no_splash", "-exit", str(script)], path.parent)


def complaints(output):
    return [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()]


@pytest.mark.parametrize("name", USES)
def test_opensta_reads_cleanly(tmp_path, name):
    path = written(tmp_path, name)
    code, output = sta_read(path)
    assert code == 0, output
    assert complaints(output) == []
    assert f"library jetlvf_sky130_fd_sc_hd__{name}" in output
    assert "cells 1" in output


def test_opensta_check_sees_kit_corner_left_behind(tmp_path):
    path = written(tmp_path, "hot125")
    path.write_text(path.read_text().replace('default_operating_conditions : "hot125"',
                                             'default_operating_conditions : "ss_100C_1v60"'))
    code, output = sta_read(path)
    assert any("ss_100C_1v60" in line for line in complaints(output)), output


@pytest.mark.parametrize("name", USES)
def test_yosys_reads_cleanly(tmp_path, name):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    path = written(tmp_path, name)
    code, output = run(["yosys", "-p", f"read_liberty -lib {path}"], tmp_path)
    assert code == 0, output
    assert complaints(output) == []
    assert "Imported 1 cell types" in output
