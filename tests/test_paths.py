import os
import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from jetlvf import corners, paths
from jetlvf.errors import JetlvfError

USES = ["typ", "hot125", "cold-40"]
LIB_DIR = Path(os.environ.get("JETLVF_LIB_DIR", paths.ROOT / "build" / "lib"))
CHAIN = paths.CHAIN
KEYS = [(point.name, edge) for point in CHAIN.endpoints for edge in paths.EDGES]


def written_library(use):
    path = LIB_DIR / f"{use}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing; build the library with 'jetlvf char' before the slow tests")
    return path


# COMPARISON
@pytest.mark.parametrize("sta, passed", [(1.1001, False), (1.0999, True), (0.8999, False), (0.9001, True)])
def test_bound_is_ten_percent_of_ngspice(sta, passed):
    rows, worst, verdict = paths.compare({("ff2/D", "rise"): sta}, {("ff2/D", "rise"): 1.0})
    assert verdict is passed
    assert rows[0]["passed"] is passed
    assert worst["error_pct"] == pytest.approx(100 * (sta - 1.0))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_the_largest_error_in_either_order(order):
    small = (("ff2/D", "rise"), 1.03, 1.0)
    large = (("ff3/D", "fall"), 0.92, 1.0)
    pair = [small, large] if order == 0 else [large, small]
    sta = {key: value for key, value, _ in pair}
    spice = {key: value for key, _, value in pair}
    rows, worst, passed = paths.compare(sta, spice)
    assert (worst["endpoint"], worst["edge"]) == ("ff3/D", "fall")
    assert worst["error_pct"] == pytest.approx(-8.0)
    assert passed
    assert len(rows) == 2


@pytest.mark.parametrize("order", [0, 1])
def test_one_miss_fails_the_gate_in_either_order(order):
    good = (("ff2/D", "rise"), 1.05, 1.0)
    bad = (("q", "fall"), 1.12, 1.0)
    pair = [good, bad] if order == 0 else [bad, good]
    sta = {key: value for key, value, _ in pair}
    spice = {key: value for key, _, value in pair}
    rows, worst, passed = paths.compare(sta, spice)
    assert not passed
    assert worst["endpoint"] == "q"
    assert [row["passed"] for row in rows] == [key != ("q", "fall") for key, _, _ in pair]


def test_endpoint_on_one_side_only_fails():
    with pytest.raises(JetlvfError, match="disagree"):
        paths.compare({("ff2/D", "rise"): 1.0, ("ff2/D", "fall"): 1.0}, {("ff2/D", "rise"): 1.0})
    with pytest.raises(JetlvfError, match="no arrivals"):
        paths.compare({}, {})


@pytest.mark.parametrize("reference", [0.0, -0.4])
def test_non_positive_reference_fails(reference):
    with pytest.raises(JetlvfError, match="no delay"):
        paths.compare({("ff2/D", "rise"): 0.4}, {("ff2/D", "rise"): reference})


# NGSPICE RESULTS
NAMES = ["d2_rise", "d2_fall"]
GOOD_RESULTS = "* chain typ\nd2_rise = 4.29625E-10\nd2_fall = 5.2333E-10\nend = 1\n"


def test_results_are_read_in_ns():
    values = paths.parse_results(GOOD_RESULTS, "chain.results", NAMES)
    assert values == {"d2_rise": pytest.approx(0.429625), "d2_fall": pytest.approx(0.52333)}


@pytest.mark.parametrize("text, words", [
    ("", "end early"),
    ("d2_rise = 4.29625E-10\nd2_fall = 5.2333E-10\n", "end early"),
    ("d2_rise = 4.29625E-10\nd2_fall = \nend = 1\n", "d2_fall failed"),
    ("d2_rise = 4.29625E-10\nd2_fall = failed\nend = 1\n", "d2_fall failed"),
    ("d2_rise = 4.29625E-10\nend = 1\n", "no result for d2_fall"),
    ("d2_rise = 4.29625E-10\nd2_fall 5.2333E-10\nend = 1\n", "unparsed"),
    ("d2_rise = 4.29625E-10\nd2_fall = 5.2x3E-10\nend = 1\n", "not a number"),
    ("d2_rise = 4.29625E-10\nd2_rise = 4.3E-10\nd2_fall = 5.2E-10\nend = 1\n", "twice"),
    ("d2_rise = 0\nd2_fall = 5.2333E-10\nend = 1\n", "no delay"),
    ("d2_rise = -4.29625E-10\nd2_fall = 5.2333E-10\nend = 1\n", "no delay"),
    ("d2_rise = 4.29625E-10\nd2_fall = 5.2333E-10\nd9_rise = 1E-10\nend = 1\n", "unexpected"),
])
def test_garbled_or_incomplete_results_fail(text, words):
    with pytest.raises(JetlvfError, match=words):
        paths.parse_results(text, "chain.results", NAMES)


class FakeProcess:
    def __init__(self, stdout="", stderr="", returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, stderr, returncode


def fake_ngspice(monkeypatch, process, results=None):
    def run(command, folder, label, env=None):
        if results is not None:
            (Path(folder) / "chain.results").write_text(results)
        return process
    monkeypatch.setattr(paths, "run_tool", run)


def small_netlist(tmp_path, ports="CLK D RESET_B VGND VNB VPB VPWR Q"):
    path = tmp_path / f"{paths.CELL}.spice"
    path.write_text(f"* stand-in\n.subckt {paths.CELL} {ports}\nr1 D Q 1k\n.ends\n")
    return path


def typ_header():
    return {name: 50.0 for name in paths.THRESHOLDS} | {
        "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
        "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
        "slew_derate_from_library": 1.0}


def test_missing_results_file_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, FakeProcess())
    with pytest.raises(JetlvfError, match="no results"):
        paths.run_spice(CHAIN, corners.load("typ"), typ_header(), small_netlist(tmp_path), tmp_path / "run")


def test_stale_results_file_is_not_read(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "chain.results").write_text(GOOD_RESULTS)
    fake_ngspice(monkeypatch, FakeProcess())
    with pytest.raises(JetlvfError, match="no results"):
        paths.run_spice(CHAIN, corners.load("typ"), typ_header(), small_netlist(tmp_path), folder)


@pytest.mark.parametrize("stream", ["stdout", "stderr"])
def test_ngspice_error_line_fails(tmp_path, monkeypatch, stream):
    complete = "".join(f"{point.node}_{edge} = 4E-10\n" for point in CHAIN.endpoints for edge in paths.EDGES)
    fake_ngspice(monkeypatch, FakeProcess(**{stream: "Error: measure  q_fall  when(WHEN) : out of interval\n"}),
                 complete + "end = 1\n")
    with pytest.raises(JetlvfError, match="out of interval"):
        paths.run_spice(CHAIN, corners.load("typ"), typ_header(), small_netlist(tmp_path), tmp_path / "run")


def test_ngspice_exit_code_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, FakeProcess(returncode=1), GOOD_RESULTS)
    with pytest.raises(JetlvfError, match="exited with 1"):
        paths.run_spice(CHAIN, corners.load("typ"), typ_header(), small_netlist(tmp_path), tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(JetlvfError, match="missing"):
        paths.run_spice(CHAIN, corners.load("typ"), typ_header(), tmp_path / "none.spice", tmp_path / "run")


# DECK
@pytest.mark.parametrize("use", USES)
def test_deck_runs_at_the_use(tmp_path, use):
    corner = corners.load(use)
    text = paths.deck_text(CHAIN, corner, typ_header(), small_netlist(tmp_path), "/models.spice", "chain.results")
    assert f'.lib "/models.spice" {corner.section}\n' in text
    assert f".temp {corner.temp:g}\n" in text
    assert f"vvpwr vpwr 0 {corner.vdd:g}\n" in text
    assert f"vvpb vpb 0 {corner.vdd:g}\n" in text
    control = text.split(".control", 1)[1]
    assert control.index("set num_threads=1") < control.index("alterparam MC_MM_SWITCH=0") < \
        control.index("reset") < control.index("tran ")
    half = f"val={corner.vdd / 2:.6g} "
    assert text.count("meas tran") == 2 * len(CHAIN.endpoints)
    assert all(line.count(half) == 2 for line in text.splitlines() if line.startswith("meas tran"))
    assert "$" not in text.replace("$&", "")


def test_deck_measures_each_endpoint_from_its_launching_edge(tmp_path):
    text = paths.deck_text(CHAIN, corners.load("typ"), typ_header(), small_netlist(tmp_path), "m", "r")
    measures = {line.split()[2]: line for line in text.splitlines() if line.startswith("meas tran")}
    assert "rise=1 targ v(d2) val=0.9 rise=1" in measures["d2_rise"]
    assert "rise=2 targ v(d2) val=0.9 fall=1" in measures["d2_fall"]
    assert "rise=4 targ v(q) val=0.9 rise=1" in measures["q_rise"]
    assert "rise=5 targ v(q) val=0.9 fall=1" in measures["q_fall"]


def test_deck_follows_the_subckt_port_order(tmp_path):
    netlist = small_netlist(tmp_path, "Q VPWR VPB VNB VGND RESET_B D CLK")
    text = paths.deck_text(CHAIN, corners.load("typ"), typ_header(), netlist, "m", "r")
    assert f"xff2 d3 vpwr vpb vnb vgnd reset_b d2 clk {paths.CELL}" in text


@pytest.mark.parametrize("ports", ["CLK D RESET_B VGND VNB VPB VPWR", "CLK D SET_B VGND VNB VPB VPWR Q"])
def test_netlist_with_other_ports_fails(tmp_path, ports):
    with pytest.raises(JetlvfError, match="expected"):
        paths.deck_text(CHAIN, corners.load("typ"), typ_header(), small_netlist(tmp_path, ports), "m", "r")


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n")
    with pytest.raises(JetlvfError, match="no .subckt"):
        paths.deck_text(CHAIN, corners.load("typ"), typ_header(), netlist, "m", "r")


def test_both_sides_see_the_same_chain(tmp_path):
    text = paths.deck_text(CHAIN, corners.load("typ"), typ_header(), small_netlist(tmp_path), "m", "r")
    spice_pins = {}
    for line in text.splitlines():
        if line.startswith("xff"):
            words = line.split()
            spice_pins[words[0][1:]] = dict(zip("CLK D RESET_B VGND VNB VPB VPWR Q".split(), words[1:9]))
    verilog_pins = {}
    for match in re.finditer(r"(ff\d) \((.*?)\);", paths.verilog(CHAIN)):
        verilog_pins[match.group(1)] = dict(re.findall(r"\.(\w+)\((\w+)\)", match.group(2)))
    assert verilog_pins.keys() == spice_pins.keys() == {"ff1", "ff2", "ff3", "ff4"}
    for name, pins in verilog_pins.items():
        assert all(spice_pins[name][pin] == net for pin, net in pins.items())

    spice_caps = dict(re.findall(r"^cwire_\w+ (\w+) 0 ([\d.]+)f$", text, re.MULTILINE))
    setup = paths.sta_setup(CHAIN, tmp_path / "x.lib", tmp_path / "x.v")
    loads = re.search(r"set net_loads \{(.*)\}", setup).group(1).split()
    loads += re.search(r"set port_loads \{(.*)\}", setup).group(1).split()
    sta_caps = {net: float(cap) * 1e15 for net, cap in zip(loads[::2], loads[1::2])}
    assert {net: float(cap) for net, cap in spice_caps.items()} == pytest.approx(sta_caps)
    assert sorted(sta_caps.values()) == [5.0, 20.0, 50.0, 150.0]


# STIMULUS
@pytest.mark.parametrize("lower, upper, derate, full", [(20, 80, 1.0, 0.1 / 0.6), (10, 90, 1.0, 0.1 / 0.8),
                                                        (20, 80, 0.5, 0.05 / 0.6)])
def test_ramp_length_follows_the_header(lower, upper, derate, full):
    header = typ_header() | {"slew_lower_threshold_pct_rise": lower, "slew_upper_threshold_pct_rise": upper,
                             "slew_derate_from_library": derate}
    assert paths.ramp_ns(0.1, "rise", header) == pytest.approx(full)


def test_clock_edges_cross_the_threshold_on_time():
    text = paths.pwl([(4.0, "rise"), (6.0, "fall")], 0.1, typ_header(), 1.8)
    times = [float(word[:-1]) for word in text.split()[::2]]
    ramp = 0.1 / 0.6
    assert times == pytest.approx([0.0, 4.0 - ramp / 2, 4.0 + ramp / 2, 6.0 - ramp / 2, 6.0 + ramp / 2], abs=1e-5)


def test_overlapping_edges_fail():
    with pytest.raises(JetlvfError, match="overlap"):
        paths.pwl([(4.0, "rise"), (4.1, "fall")], 0.1, typ_header(), 1.8)


# LIBRARY HEADER
def test_missing_header_field_fails():
    library = parse_liberty("library (x) {\n" + "".join(
        f"  {name} : 50;\n" for name in paths.THRESHOLDS if name != "slew_derate_from_library") + "}\n")
    with pytest.raises(JetlvfError, match="slew_derate_from_library"):
        paths.thresholds(library, "x.lib")


def test_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(JetlvfError, match="missing"):
        paths.check_paths(tmp_path / "none.lib", "typ", out_dir=tmp_path / "out")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n  time_unit : \"1ns\"\n  cell (")
    with pytest.raises(JetlvfError, match="does not parse"):
        paths.check_paths(garbled, "typ", out_dir=tmp_path / "out")


def test_unknown_use_fails(tmp_path):
    with pytest.raises(JetlvfError, match="nokit"):
        paths.check_paths(tmp_path / "none.lib", "nokit", out_dir=tmp_path / "out")


# OPENSTA REPORT
def sta_log(arrivals=None, unit="9.999999717180685e-10", slew="0.100000", extra=""):
    arrivals = arrivals or {key: 0.4 + 0.01 * number for number, key in enumerate(KEYS)}
    lines = [f"UNIT time {unit}"]
    for point in CHAIN.endpoints:
        for edge in paths.EDGES:
            if (point.name, edge) in arrivals:
                lines.append(f"ARRIVAL {point.name} {edge} {arrivals[(point.name, edge)]:.6f} {point.launch}/Q clk")
        lines.append(f"CLOCK_SLEW {point.launch}/CLK rise {slew}")
    return "\n".join(lines) + "\n" + extra + "END\n"


def test_sta_report_is_read_in_ns():
    arrivals = paths.parse_sta(sta_log(), "sta.log", CHAIN)
    assert set(arrivals) == set(KEYS)
    assert arrivals[("ff2/D", "rise")] == pytest.approx(0.4, rel=1e-6)
    assert arrivals[("q", "fall")] == pytest.approx(0.47, rel=1e-6)


def test_sta_report_in_ps_is_scaled():
    arrivals = {key: 400.0 + number for number, key in enumerate(KEYS)}
    read = paths.parse_sta(sta_log(arrivals, unit="1e-12", slew="100.000000"), "sta.log", CHAIN)
    assert read[("ff2/D", "rise")] == pytest.approx(0.4)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("END\n", ""), "ends early"),
    (lambda text: "", "ends early"),
    (lambda text: text.replace("UNIT time 9.999999717180685e-10\n", ""), "no time unit"),
    (lambda text: "Warning: x.lib line 12, default_operating_condition nokit not found.\n" + text, "OpenSTA says"),
    (lambda text: text.replace("END", "Error: x.v line 3, module chain not found.\nEND"), "OpenSTA says"),
    (lambda text: re.sub(r"ARRIVAL ff3/D fall .*\n", "MISSING ff3/D fall\n", text), "no arrival for ff3/D fall"),
    (lambda text: re.sub(r"ARRIVAL ff3/D fall \S+", "ARRIVAL ff3/D fall 0.5x", text), "unparsed"),
    (lambda text: re.sub(r"(ARRIVAL ff3/D fall .*\n)", r"\1\1", text), "twice"),
    (lambda text: text.replace("ff3/D fall 0.430000 ff2/Q", "ff3/D fall 0.430000 ff1/Q"), "starts at ff1/Q"),
    (lambda text: text.replace("ff3/D fall 0.430000 ff2/Q clk", "ff3/D fall 0.430000 ff2/Q other"), "on clock"),
    (lambda text: text.replace("CLOCK_SLEW ff1/CLK rise 0.100000", "CLOCK_SLEW ff1/CLK rise 0.000000"),
     "not the input transition"),
    (lambda text: text.replace("CLOCK_SLEW ff4/CLK rise 0.100000\n", ""), "no clock slew at ff4/CLK"),
])
def test_garbled_or_incomplete_sta_report_fails(change, words):
    text = change(sta_log())
    with pytest.raises(JetlvfError, match=words):
        paths.parse_sta(text, "sta.log", CHAIN)


# OPENSTA ON A MADE-UP LIBRARY
SLEWS = [0.01, 0.05, 0.3]
LOADS = [0.001, 0.01, 0.2]


def made_up_table(base, slope_slew, slope_load, bend):
    return [[base + slope_slew * s + slope_load * c + bend * s * c ** 0.5 for c in LOADS] for s in SLEWS]


MADE_UP = {"cell_rise": made_up_table(0.30, 1.1, 2.5, 0.7), "cell_fall": made_up_table(0.36, 0.9, 1.6, 0.4),
           "rise_transition": made_up_table(0.03, 0.2, 6.0, 0.1), "fall_transition": made_up_table(0.04, 0.2, 4.0, 0.1)}


def made_up_library(path, time_scale=1.0, cap_scale=1.0, extra=""):
    """A dfrtp_4 stand-in whose units are ns and pF times the scales given."""
    time_unit, cap_unit = {1.0: "1ns", 1000.0: "1ps"}[time_scale], {1.0: "pf", 1000.0: "ff"}[cap_scale]

    def row(values, scale):
        return ", ".join(f"{value * scale:.7f}" for value in values)

    tables = []
    for kind, values in MADE_UP.items():
        rows = ", ".join(f'"{row(line, time_scale)}"' for line in values)
        tables.append(f'        {kind} (delay) {{ index_1 ("{row(SLEWS, time_scale)}"); '
                      f'index_2 ("{row(LOADS, cap_scale)}"); values ({rows}); }}')
    text = f"""library (jetlvf_paths_case) {{
  delay_model : table_lookup;
  time_unit : "{time_unit}";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, {cap_unit});
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
{extra}  lu_table_template (delay) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }}
  cell ({paths.CELL}) {{
    area : 28.7776;
    ff (IQ, IQ_N) {{ clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }}
    pin (CLK) {{ direction : input; clock : true; capacitance : {0.0018 * cap_scale}; }}
    pin (RESET_B) {{ direction : input; capacitance : {0.0035 * cap_scale}; }}
    pin (D) {{
      direction : input;
      capacitance : {0.0020 * cap_scale};
      rise_capacitance : {0.0024 * cap_scale};
      fall_capacitance : {0.0016 * cap_scale};
      timing () {{
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {{ values ("{0.1 * time_scale}"); }}
        fall_constraint (scalar) {{ values ("{0.1 * time_scale}"); }}
      }}
    }}
    pin (Q) {{
      direction : output;
      function : "IQ";
      timing () {{
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
{chr(10).join(tables)}
      }}
    }}
  }}
}}
"""
    path.write_text(text)
    return path


def by_hand(kind, slew, load):
    """Bilinear interpolation on the made-up grid, worked without the project's own code."""
    values = MADE_UP[kind]
    i = 0 if slew < SLEWS[1] else 1
    j = 0 if load < LOADS[1] else 1
    u = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (load - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


@pytest.mark.slow
@pytest.mark.parametrize("time_scale, cap_scale", [(1.0, 1.0), (1000.0, 1000.0)])
def test_sta_arrivals_match_the_hand_calculation(tmp_path, time_scale, cap_scale):
    library = made_up_library(tmp_path / "case.lib", time_scale, cap_scale)
    arrivals = paths.run_sta(library, tmp_path / "sta")
    assert set(arrivals) == set(KEYS)
    pin_cap = {"rise": 0.0024, "fall": 0.0016}
    for point in CHAIN.endpoints:
        for edge in paths.EDGES:
            load = point.wire_ff * 1e-3 + (0 if point.name == CHAIN.output else pin_cap[edge])
            expected = by_hand(f"cell_{edge}", CHAIN.clock_slew_ns, load)
            assert arrivals[(point.name, edge)] == pytest.approx(expected, abs=2e-6), (point.name, edge)


@pytest.mark.slow
def test_sta_warning_fails(tmp_path):
    library = made_up_library(tmp_path / "case.lib", extra='  default_operating_conditions : "nokit";\n')
    with pytest.raises(JetlvfError, match="OpenSTA says"):
        paths.run_sta(library, tmp_path / "sta")


@pytest.mark.slow
def test_sta_on_a_library_without_the_cell_fails(tmp_path):
    library = made_up_library(tmp_path / "case.lib")
    library.write_text(library.read_text().replace(paths.CELL, "sky130_fd_sc_hd__dfrtp_1"))
    with pytest.raises(JetlvfError):
        paths.run_sta(library, tmp_path / "sta")


@pytest.mark.slow
def test_sta_on_a_truncated_library_fails(tmp_path):
    library = made_up_library(tmp_path / "case.lib")
    library.write_text(library.read_text()[:2000])
    with pytest.raises(JetlvfError):
        paths.run_sta(library, tmp_path / "sta")


# WRITTEN LIBRARY
def interpolate(table, slew, load):
    index_1 = table.get_array("index_1")[0]
    index_2 = table.get_array("index_2")[0]
    values = table.get_array("values")
    i = min(max(np.searchsorted(index_1, slew) - 1, 0), len(index_1) - 2)
    j = min(max(np.searchsorted(index_2, load) - 1, 0), len(index_2) - 2)
    u = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def unit_scales(library):
    time_unit = str(library["time_unit"]).strip('"')
    match = re.fullmatch(r"(\d+)(ns|ps)", time_unit)
    assert match, f"time_unit {time_unit}"
    time_ns = int(match.group(1)) * {"ns": 1.0, "ps": 1e-3}[match.group(2)]
    scale, unit = library["capacitive_load_unit"]
    cap_pf = float(scale) * {"pf": 1.0, "ff": 1e-3}[str(unit).strip('"').lower()]
    return time_ns, cap_pf


@pytest.mark.slow
def test_first_stage_against_a_hand_calculation(tmp_path):
    path = written_library("typ")
    library = parse_liberty(path.read_text())
    time_ns, cap_pf = unit_scales(library)
    cell = library.get_group("cell", paths.CELL)
    d_pin = cell.get_group("pin", "D")
    timings = [timing for timing in cell.get_group("pin", "Q").get_groups("timing")
               if str(timing["related_pin"]).strip('"') == "CLK"
               and str(timing["timing_type"]).strip('"') == "rising_edge" and timing["when"] is None]
    assert len(timings) == 1
    slew = CHAIN.clock_slew_ns / time_ns
    wire = CHAIN.wires_ff[0] * 1e-3 / cap_pf

    expected = {}
    for edge in paths.EDGES:
        pin_cap = d_pin[f"{edge}_capacitance"] or d_pin["capacitance"]
        table = timings[0].get_groups(f"cell_{edge}")[0]
        expected[edge] = interpolate(table, slew, wire + pin_cap) * time_ns
        other = timings[0].get_groups(f"cell_{'fall' if edge == 'rise' else 'rise'}")[0]
        swapped = interpolate(other, slew, wire + pin_cap) * time_ns
        doubled = interpolate(table, slew, 2 * (wire + pin_cap)) * time_ns
        # The point is only useful if a swapped edge or a doubled load would miss by more than 1 %.
        assert abs(swapped / expected[edge] - 1) > 0.01
        assert abs(doubled / expected[edge] - 1) > 0.01

    arrivals = paths.run_sta(path, tmp_path / "sta")
    for edge in paths.EDGES:
        assert arrivals[("ff2/D", edge)] == pytest.approx(expected[edge], rel=0.01), edge


@pytest.mark.slow
@pytest.mark.parametrize("use", USES)
def test_timed_paths_agree_with_ngspice(tmp_path, use):
    report = paths.check_paths(written_library(use), use, out_dir=tmp_path / use)
    print(paths.table(report))
    assert {(row["endpoint"], row["edge"]) for row in report["rows"]} == set(KEYS)
    assert report["models"] == corners.load(use).section
    assert report["passed"], paths.table(report)


def test_command_returns_nonzero_on_a_failed_gate(tmp_path, monkeypatch, capsys):
    report = {"use": "typ", "library": "x.lib", "cell": paths.CELL, "bound_pct": 10.0, "clock_slew_ns": 0.1,
              "spice_seconds": 1.0, "passed": False}
    rows, worst, passed = paths.compare({("ff2/D", "rise"): 1.2}, {("ff2/D", "rise"): 1.0})
    report |= {"rows": [row | {"wire_ff": 5.0} for row in rows], "worst": worst, "passed": passed}
    monkeypatch.setattr(paths, "check_paths", lambda *args, **kwargs: report)
    assert paths.main(["x.lib", "--use", "typ"]) == 1
    assert "MISS" in capsys.readouterr().out

    def broken(*args, **kwargs):
        raise JetlvfError("library x.lib is missing")
    monkeypatch.setattr(paths, "check_paths", broken)
    assert paths.main(["x.lib", "--use", "typ"]) == 2
    assert "missing" in capsys.readouterr().err
