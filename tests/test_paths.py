import dataclasses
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
    """Folder holding a dfrtp_4 stand-in with the given port order."""
    path = tmp_path / f"{paths.FLOP}.spice"
    path.write_text(f"* stand-in\n.subckt {paths.FLOP} {ports}\nr1 D Q 1k\n.ends\n")
    return tmp_path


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
        paths.run_spice(CHAIN, corners.load("typ"), typ_header(), tmp_path / "none", tmp_path / "run")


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
    assert f"xff2 d3 vpwr vpb vnb vgnd reset_b d2 clk {paths.FLOP}" in text


@pytest.mark.parametrize("ports", ["CLK D RESET_B VGND VNB VPB VPWR", "CLK D SET_B VGND VNB VPB VPWR Q"])
def test_netlist_with_other_ports_fails(tmp_path, ports):
    with pytest.raises(JetlvfError, match="expected"):
        paths.deck_text(CHAIN, corners.load("typ"), typ_header(), small_netlist(tmp_path, ports), "m", "r")


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / f"{paths.FLOP}.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n")
    with pytest.raises(JetlvfError, match="no .subckt"):
        paths.deck_text(CHAIN, corners.load("typ"), typ_header(), tmp_path, "m", "r")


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


# CHAINS
EXTRACTED = paths.ROOT / "netlists" / "extracted"
LATCH_CHAIN = paths.CHAINS["latch"]
GATED = paths.CHAINS["gated_clock"]


def test_default_is_the_flop_chain_alone():
    assert paths.DEFAULT_CHAINS == ("dfrtp_4",)
    assert [chain.name for chain in paths.select_chains(paths.DEFAULT_CHAINS)] == ["dfrtp_4"]
    assert paths.CHAIN is paths.CHAINS["dfrtp_4"]


@pytest.mark.parametrize("names, words", [(["dfrtp_4", "latches"], "unknown chain 'latches'"),
                                          (["gated_clock", "gated_clock"], "twice"), ([], "no chain")])
def test_unknown_repeated_or_no_chain_fails(names, words):
    with pytest.raises(JetlvfError, match=words):
        paths.select_chains(names)


def test_flop_chain_verilog_is_unchanged():
    assert paths.verilog(CHAIN) == (
        "module chain (clk, reset_b, din, q);\n"
        "  input clk, reset_b, din;\n"
        "  output q;\n"
        "  wire d2, d3, d4;\n"
        f"  {paths.FLOP} ff1 (.CLK(clk), .D(din), .RESET_B(reset_b), .Q(d2));\n"
        f"  {paths.FLOP} ff2 (.CLK(clk), .D(d2), .RESET_B(reset_b), .Q(d3));\n"
        f"  {paths.FLOP} ff3 (.CLK(clk), .D(d3), .RESET_B(reset_b), .Q(d4));\n"
        f"  {paths.FLOP} ff4 (.CLK(clk), .D(d4), .RESET_B(reset_b), .Q(q));\n"
        "endmodule\n")


def test_latch_chain_verilog():
    assert paths.verilog(LATCH_CHAIN) == (
        "module latch_path (clk, reset_b, din, gate_n, q);\n"
        "  input clk, reset_b, din, gate_n;\n"
        "  output q;\n"
        "  wire d2, d3;\n"
        f"  {paths.FLOP} ff1 (.CLK(clk), .D(din), .RESET_B(reset_b), .Q(d2));\n"
        f"  {paths.LATCH} lat (.D(d2), .GATE_N(gate_n), .Q(d3));\n"
        f"  {paths.FLOP} ff2 (.CLK(clk), .D(d3), .RESET_B(reset_b), .Q(q));\n"
        "endmodule\n")


def test_gated_clock_verilog():
    assert paths.verilog(GATED) == (
        "module gated_clock (clk, reset_b, din, en, q);\n"
        "  input clk, reset_b, din, en;\n"
        "  output q;\n"
        "  wire gclk;\n"
        f"  {paths.CLOCK_GATE} cg (.CLK(clk), .GATE(en), .GCLK(gclk));\n"
        f"  {paths.FLOP} ff1 (.CLK(gclk), .D(din), .RESET_B(reset_b), .Q(q));\n"
        "endmodule\n")


def setup_values(chain, tmp_path):
    setup = paths.sta_setup(chain, tmp_path / "x.lib", tmp_path / "x.v")
    return {line.split()[1]: re.search(r"\{(.*)\}", line).group(1).split()
            for line in setup.splitlines() if line.startswith("set ") and "{" in line}


def test_sta_ties_of_each_chain(tmp_path):
    assert setup_values(CHAIN, tmp_path)["case_values"] == ["reset_b", "1"]
    latch = setup_values(LATCH_CHAIN, tmp_path)
    assert latch["case_values"] == ["reset_b", "1", "gate_n", "0"]
    assert latch["endpoints"] == ["lat/D", "ff1", "ff2/D", "ff1", "q", "ff2"]
    assert latch["clock_pins"] == ["ff1/CLK", "ff2/CLK"]
    assert latch["clock_endpoints"] == []
    gated = setup_values(GATED, tmp_path)
    assert gated["case_values"] == ["reset_b", "1", "en", "1"]
    assert gated["endpoints"] == ["q", "ff1"]
    assert gated["clock_pins"] == ["cg/CLK"]
    assert gated["clock_endpoints"] == ["ff1/CLK"]
    assert gated["net_loads"] == ["gclk", "2e-14"]


def deck_lines(chain, use="typ", netlist_dir=EXTRACTED):
    return paths.deck_text(chain, corners.load(use), typ_header(), netlist_dir, "m", "r").splitlines()


@pytest.mark.parametrize("name", list(paths.CHAINS))
def test_deck_includes_every_instantiated_subckt_once(name):
    lines = deck_lines(paths.CHAINS[name])
    included = [Path(line.split('"')[1]).name for line in lines if line.startswith(".include")]
    instantiated = {line.split()[-1] for line in lines if line.startswith("x")}
    assert sorted(included) == sorted(f"{cell}.spice" for cell in instantiated)
    for cell in instantiated:
        netlist = (EXTRACTED / f"{cell}.spice").read_text()
        assert f".subckt {cell} " in netlist


def test_latch_deck(tmp_path):
    lines = deck_lines(LATCH_CHAIN)
    assert f"xlat d2 gate_n vgnd vnb vpb vpwr d3 {paths.LATCH}" in lines
    assert f"xff1 clk din reset_b vgnd vnb vpb vpwr d2 {paths.FLOP}" in lines
    assert f"xff2 clk d3 reset_b vgnd vnb vpb vpwr q {paths.FLOP}" in lines
    assert "vgate_n gate_n 0 0" in lines
    assert ["cwire_d2 d2 0 20f", "cwire_d3 d3 0 50f", "cwire_q q 0 150f"] == \
        [line for line in lines if line.startswith("cwire_")]
    measures = {line.split()[2]: line for line in lines if line.startswith("meas tran")}
    assert "trig v(clk) val=0.9 rise=1 targ v(d3) val=0.9 rise=1" in measures["d3_rise"]
    assert "trig v(clk) val=0.9 rise=2 targ v(d3) val=0.9 fall=1" in measures["d3_fall"]
    assert "trig v(clk) val=0.9 rise=3 targ v(q) val=0.9 fall=1" in measures["q_fall"]
    assert "tran 5p 14n 0 5p" in lines


@pytest.mark.parametrize("use", USES)
def test_gated_clock_deck(use):
    lines = deck_lines(GATED, use)
    vdd = corners.load(use).vdd
    assert f"ven en 0 {vdd:g}" in lines
    assert f"xcg clk en vgnd vnb vpb vpwr gclk {paths.CLOCK_GATE}" in lines
    assert f"xff1 gclk din reset_b vgnd vnb vpb vpwr q {paths.FLOP}" in lines
    measures = {line.split()[2]: line for line in lines if line.startswith("meas tran")}
    half = f"{vdd / 2:.6g}"
    assert f"trig v(clk) val={half} rise=1 targ v(gclk) val={half} rise=1" in measures["gclk_rise"]
    assert f"trig v(clk) val={half} fall=1 targ v(gclk) val={half} fall=1" in measures["gclk_fall"]
    assert f"trig v(clk) val={half} rise=2 targ v(q) val={half} fall=1" in measures["q_fall"]


def test_flop_chain_deck_keeps_its_stimulus():
    lines = deck_lines(CHAIN)
    assert "vclk clk 0 PWL(0n 0 3.91667n 0 4.08333n 1.8 5.91667n 1.8 6.08333n 0 7.91667n 0 8.08333n 1.8 " \
           "9.91667n 1.8 10.0833n 0 11.9167n 0 12.0833n 1.8 13.9167n 1.8 14.0833n 0 15.9167n 0 16.0833n 1.8 " \
           "17.9167n 1.8 18.0833n 0 19.9167n 0 20.0833n 1.8 21.9167n 1.8 22.0833n 0)" in lines
    assert "vdata din 0 PWL(0n 0 1.91667n 0 2.08333n 1.8 5.91667n 1.8 6.08333n 0)" in lines
    assert "tran 5p 22n 0 5p" in lines
    assert not [line for line in lines if re.match(r"v(gate_n|en) ", line)]


def test_netlist_missing_for_one_cell_of_a_chain_fails(tmp_path):
    with pytest.raises(JetlvfError, match=f"{paths.CLOCK_GATE}.spice is missing"):
        paths.run_spice(GATED, corners.load("typ"), typ_header(), small_netlist(tmp_path), tmp_path / "run")


def test_instance_with_a_loose_port_fails():
    loose = paths.Instance("lat", paths.LATCH, (("D", "d2"), ("Q", "d3")))
    with pytest.raises(JetlvfError, match="GATE_N"):
        paths.instance_line(loose, ["D", "GATE_N", "VGND", "VNB", "VPB", "VPWR", "Q"])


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


def gated_log(rise="0.228956", fall="2.215384", extra=""):
    return ("UNIT time 1e-09\n"
            "ARRIVAL q rise 0.961310 ff1/Q clk\n"
            "ARRIVAL q fall 0.956865 ff1/Q clk\n"
            f"CLOCK_ARRIVAL ff1/CLK rise {rise}\n"
            f"CLOCK_ARRIVAL ff1/CLK fall {fall}\n"
            "CLOCK_SLEW cg/CLK rise 0.100000\n" + extra + "END\n")


def test_clock_pin_arrival_is_the_latency_from_its_own_edge():
    arrivals = paths.parse_sta(gated_log(), "sta.log", GATED)
    assert set(arrivals) == {("q", "rise"), ("q", "fall"), ("ff1/CLK", "rise"), ("ff1/CLK", "fall")}
    assert arrivals[("ff1/CLK", "rise")] == pytest.approx(0.228956)
    assert arrivals[("ff1/CLK", "fall")] == pytest.approx(0.215384)
    assert arrivals[("q", "rise")] == pytest.approx(0.96131)


@pytest.mark.parametrize("rise, fall, words", [
    ("0.000000", "2.215384", "latency at ff1/CLK rise is 0 ns"),
    ("-0.000001", "2.215384", "not propagated"),
    ("0.228956", "2.000000", "latency at ff1/CLK fall is 0 ns"),
    ("0.228956", "INF", "not propagated"),
    ("0.228956", "2.2x", "unparsed"),
])
def test_clock_pin_without_latency_fails(rise, fall, words):
    with pytest.raises(JetlvfError, match=words):
        paths.parse_sta(gated_log(rise, fall), "sta.log", GATED)


def test_clock_pin_just_past_zero_latency_is_read():
    arrivals = paths.parse_sta(gated_log("0.000001", "2.000001"), "sta.log", GATED)
    assert arrivals[("ff1/CLK", "rise")] == pytest.approx(1e-6)
    assert arrivals[("ff1/CLK", "fall")] == pytest.approx(1e-6, abs=1e-9)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("CLOCK_ARRIVAL ff1/CLK fall 2.215384\n", ""), "no arrival for ff1/CLK fall"),
    (lambda text: text.replace("CLOCK_ARRIVAL ff1/CLK fall 2.215384\n", "CLOCK_ARRIVAL ff1/CLK fall 2.2 3\n"),
     "unparsed"),
    (lambda text: text.replace("CLOCK_ARRIVAL ff1/CLK fall", "CLOCK_ARRIVAL ff2/CLK fall"), "unparsed"),
    (lambda text: re.sub(r"(CLOCK_ARRIVAL ff1/CLK rise .*\n)", r"\1\1", text), "twice"),
    (lambda text: text.replace("CLOCK_SLEW cg/CLK rise 0.100000\n", ""), "no clock slew at cg/CLK"),
    (lambda text: text.replace("cg/CLK rise 0.100000", "cg/CLK rise 0.000000"), "not the input transition"),
])
def test_garbled_or_incomplete_gated_clock_report_fails(change, words):
    with pytest.raises(JetlvfError, match=words):
        paths.parse_sta(change(gated_log()), "sta.log", GATED)


# OPENSTA ON A MADE-UP LIBRARY
SLEWS = [0.01, 0.05, 0.3]
LOADS = [0.001, 0.01, 0.2]


def made_up_table(base, slope_slew, slope_load, bend):
    return [[base + slope_slew * s + slope_load * c + bend * s * c ** 0.5 for c in LOADS] for s in SLEWS]


MADE_UP = {"cell_rise": made_up_table(0.30, 1.1, 2.5, 0.7), "cell_fall": made_up_table(0.36, 0.9, 1.6, 0.4),
           "rise_transition": made_up_table(0.03, 0.2, 6.0, 0.1), "fall_transition": made_up_table(0.04, 0.2, 4.0, 0.1)}


def made_up_tables(indent, time_scale=1.0, cap_scale=1.0, factor=1.0):
    """The four made-up tables times factor, in ns and pF times the scales given."""
    def row(values, scale):
        return ", ".join(f"{value * scale:.7f}" for value in values)

    tables = []
    for kind, values in MADE_UP.items():
        rows = ", ".join(f'"{row(line, time_scale * factor)}"' for line in values)
        tables.append(f'{indent}{kind} (delay) {{ index_1 ("{row(SLEWS, time_scale)}"); '
                      f'index_2 ("{row(LOADS, cap_scale)}"); values ({rows}); }}')
    return "\n".join(tables)


LATCH_D_Q = 0.5           # made-up tables of each stand-in, as a share of the flop's
LATCH_GATE_Q = 0.6
GATE_CLK_GCLK = 0.4
LATCH_D_CAP = 0.0017
FLOP_CLK_CAP = 0.0018


def stand_in_cells():
    """dlxtn_1 and dlclkp_2 stand-ins in ns and pF, built as the written library builds them."""
    return f"""  cell ({paths.LATCH}) {{
    area : 15.0144;
    latch (IQ, IQ_N) {{ enable : "!GATE_N"; data_in : "D"; }}
    pin (D) {{ direction : input; capacitance : {LATCH_D_CAP}; }}
    pin (GATE_N) {{ direction : input; clock : true; capacitance : 0.0018; }}
    pin (Q) {{
      direction : output;
      function : "IQ";
      timing () {{
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
{made_up_tables("        ", factor=LATCH_D_Q)}
      }}
      timing () {{
        related_pin : "GATE_N";
        timing_type : falling_edge;
        timing_sense : non_unate;
{made_up_tables("        ", factor=LATCH_GATE_Q)}
      }}
    }}
  }}
  cell ({paths.CLOCK_GATE}) {{
    area : 18.768;
    clock_gating_integrated_cell : "latch_posedge";
    latch (IQ, IQ_N) {{ enable : "!CLK"; data_in : "GATE"; }}
    pin (CLK) {{ direction : input; clock : true; clock_gate_clock_pin : true; capacitance : 0.0042; }}
    pin (GATE) {{ direction : input; clock_gate_enable_pin : true; capacitance : 0.0018; }}
    pin (GCLK) {{
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK&IQ";
      timing () {{
        related_pin : "CLK";
        timing_type : combinational;
        timing_sense : positive_unate;
{made_up_tables("        ", factor=GATE_CLK_GCLK)}
      }}
    }}
  }}
"""


def made_up_library(path, time_scale=1.0, cap_scale=1.0, extra="", more_cells=""):
    """A dfrtp_4 stand-in whose units are ns and pF times the scales given, and any further cells."""
    time_unit, cap_unit = {1.0: "1ns", 1000.0: "1ps"}[time_scale], {1.0: "pf", 1000.0: "ff"}[cap_scale]
    tables = made_up_tables("        ", time_scale, cap_scale)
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
  cell ({paths.FLOP}) {{
    area : 28.7776;
    ff (IQ, IQ_N) {{ clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }}
    pin (CLK) {{ direction : input; clock : true; capacitance : {FLOP_CLK_CAP * cap_scale}; }}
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
{tables}
      }}
    }}
  }}
{more_cells}}}
"""
    path.write_text(text)
    return path


def by_hand(kind, slew, load, factor=1.0):
    """Bilinear interpolation on the made-up grid, worked without the project's own code."""
    values = [[value * factor for value in line] for line in MADE_UP[kind]]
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
    library.write_text(library.read_text().replace(paths.FLOP, "sky130_fd_sc_hd__dfrtp_1"))
    with pytest.raises(JetlvfError):
        paths.run_sta(library, tmp_path / "sta")


@pytest.mark.slow
def test_sta_on_a_truncated_library_fails(tmp_path):
    library = made_up_library(tmp_path / "case.lib")
    library.write_text(library.read_text()[:2000])
    with pytest.raises(JetlvfError):
        paths.run_sta(library, tmp_path / "sta")


@pytest.mark.slow
def test_sta_times_through_the_transparent_latch(tmp_path):
    library = made_up_library(tmp_path / "case.lib", more_cells=stand_in_cells())
    arrivals = paths.run_sta(library, tmp_path / "sta", LATCH_CHAIN)
    assert set(arrivals) == {(point.name, edge) for point in LATCH_CHAIN.endpoints for edge in paths.EDGES}
    d_cap = {"rise": 0.0024, "fall": 0.0016}
    for edge in paths.EDGES:
        d2_load = 0.020 + LATCH_D_CAP
        launch = by_hand(f"cell_{edge}", CHAIN.clock_slew_ns, d2_load)
        slew = by_hand(f"{edge}_transition", CHAIN.clock_slew_ns, d2_load)
        through = by_hand(f"cell_{edge}", slew, 0.050 + d_cap[edge], LATCH_D_Q)
        assert arrivals[("lat/D", edge)] == pytest.approx(launch, abs=2e-6), edge
        assert arrivals[("ff2/D", edge)] == pytest.approx(launch + through, abs=2e-6), edge
        assert arrivals[("q", edge)] == pytest.approx(by_hand(f"cell_{edge}", CHAIN.clock_slew_ns, 0.150), abs=2e-6)


@pytest.mark.slow
def test_sta_times_the_clock_through_the_gate(tmp_path):
    library = made_up_library(tmp_path / "case.lib", more_cells=stand_in_cells())
    arrivals = paths.run_sta(library, tmp_path / "sta", GATED)
    gclk_load = 0.020 + FLOP_CLK_CAP
    latency = {edge: by_hand(f"cell_{edge}", CHAIN.clock_slew_ns, gclk_load, GATE_CLK_GCLK) for edge in paths.EDGES}
    gclk_slew = by_hand("rise_transition", CHAIN.clock_slew_ns, gclk_load, GATE_CLK_GCLK)
    for edge in paths.EDGES:
        assert arrivals[("ff1/CLK", edge)] == pytest.approx(latency[edge], abs=2e-6), edge
        expected = latency["rise"] + by_hand(f"cell_{edge}", gclk_slew, 0.150)
        assert arrivals[("q", edge)] == pytest.approx(expected, abs=2e-6), edge


@pytest.mark.slow
def test_sta_with_the_gate_held_off_fails(tmp_path):
    library = made_up_library(tmp_path / "case.lib", more_cells=stand_in_cells())
    held_off = dataclasses.replace(GATED, ties=(("en", 0),))
    with pytest.raises(JetlvfError, match="starts at ff1/Q on clock none"):
        paths.run_sta(library, tmp_path / "sta", held_off)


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
    cell = library.get_group("cell", paths.FLOP)
    d_pin = cell.get_group("pin", "D")
    timings = [timing for timing in cell.get_group("pin", "Q").get_groups("timing")
               if str(timing["related_pin"]).strip('"') == "CLK"
               and str(timing["timing_type"]).strip('"') == "rising_edge" and timing["when"] is None]
    assert len(timings) == 1
    slew = CHAIN.clock_slew_ns / time_ns
    wire = CHAIN.endpoints[0].wire_ff * 1e-3 / cap_pf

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


def made_up_report(judged):
    rows, worst, passed = paths.combine(judged)
    return {"use": "typ", "library": "x.lib", "bound_pct": 10.0, "clock_slew_ns": 0.1,
            "chains": [summary for _, summary in judged], "rows": rows, "worst": worst, "passed": passed}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_over_chains_in_either_order(order):
    flops = paths.judge(CHAIN, {("ff2/D", "rise"): 1.04}, {("ff2/D", "rise"): 1.0})
    gated = paths.judge(GATED, {("ff1/CLK", "fall"): 0.93}, {("ff1/CLK", "fall"): 1.0})
    judged = [flops, gated] if order == 0 else [gated, flops]
    rows, worst, passed = paths.combine(judged)
    assert (worst["chain"], worst["endpoint"], worst["edge"]) == ("gated_clock", "ff1/CLK", "fall")
    assert worst["error_pct"] == pytest.approx(-7.0)
    assert passed
    assert {row["chain"] for row in rows} == {"dfrtp_4", "gated_clock"}


@pytest.mark.parametrize("order", [0, 1])
def test_one_chain_past_the_bound_fails_all(order):
    flops = paths.judge(CHAIN, {("q", "rise"): 1.1001}, {("q", "rise"): 1.0})
    gated = paths.judge(GATED, {("q", "rise"): 1.0999}, {("q", "rise"): 1.0})
    rows, worst, passed = paths.combine([flops, gated] if order == 0 else [gated, flops])
    assert not passed
    assert worst["chain"] == "dfrtp_4"
    with pytest.raises(JetlvfError, match="no chain"):
        paths.combine([])


def test_table_names_the_chain_of_every_row():
    report = made_up_report([paths.judge(CHAIN, {("ff2/D", "rise"): 1.0}, {("ff2/D", "rise"): 1.0}),
                             paths.judge(GATED, {("ff1/CLK", "rise"): 0.25, ("q", "fall"): 0.9},
                                         {("ff1/CLK", "rise"): 0.24, ("q", "fall"): 0.92})])
    lines = paths.table(report).splitlines()
    rows = lines[2:5]
    assert [line.split()[:2] for line in rows] == [["dfrtp_4", "ff2/D"], ["gated_clock", "ff1/CLK"],
                                                   ["gated_clock", "q"]]
    assert rows[1].split()[2:4] == ["20", "rise"]
    assert lines[5].startswith("chain dfrtp_4: worst ff2/D rise +0.00 %, pass")
    assert lines[6].startswith("chain gated_clock: worst ff1/CLK rise +4.17 %, pass")
    assert lines[7] == "worst gated_clock ff1/CLK rise +4.17 %: pass"


@pytest.mark.parametrize("chain, cell", [("latch", paths.LATCH), ("gated_clock", paths.CLOCK_GATE)])
def test_chain_whose_cell_the_library_lacks_fails_naming_it(tmp_path, monkeypatch, chain, cell):
    def no_tool(*args, **kwargs):
        raise AssertionError("no tool may run before every cell is found")
    monkeypatch.setattr(paths, "run_tool", no_tool)
    library = made_up_library(tmp_path / "case.lib")
    with pytest.raises(JetlvfError, match=f"chain {chain} needs {cell}, which the library does not hold"):
        paths.check_paths(library, "typ", out_dir=tmp_path / "out", chains=["dfrtp_4", chain])


def test_unknown_chain_fails_before_the_library_is_read(tmp_path, capsys):
    assert paths.main([str(tmp_path / "none.lib"), "--use", "typ", "--chains", "dfrtp_4,latchh"]) == 2
    error = capsys.readouterr().err
    assert "unknown chain 'latchh'" in error
    assert "dfrtp_4, latch, gated_clock" in error


@pytest.mark.parametrize("given, chains", [(None, ["dfrtp_4"]), ("dfrtp_4,gated_clock", ["dfrtp_4", "gated_clock"]),
                                           ("latch", ["latch"]), (" latch , dfrtp_4", ["latch", "dfrtp_4"])])
def test_chains_option(monkeypatch, given, chains):
    seen = {}

    def check(*args, **kwargs):
        seen["chains"] = kwargs["chains"]
        raise JetlvfError("stop")
    monkeypatch.setattr(paths, "check_paths", check)
    assert paths.main(["x.lib", "--use", "typ", *(["--chains", given] if given is not None else [])]) == 2
    assert seen["chains"] == chains


@pytest.mark.parametrize("given", ["", "dfrtp_4,", ",latch"])
def test_empty_chain_name_is_refused(given):
    with pytest.raises(SystemExit) as stop:
        paths.main(["x.lib", "--use", "typ", "--chains", given])
    assert stop.value.code == 2


def test_jetlvf_command_passes_the_chains_on(monkeypatch):
    from jetlvf import cli
    seen = []
    monkeypatch.setattr(paths, "main", lambda argv: seen.append(argv) or 0)
    assert cli.main(["paths", "x.lib", "--use", "typ", "--chains", "latch,gated_clock"]) == 0
    assert cli.main(["paths", "x.lib", "--use", "typ"]) == 0
    assert seen == [["x.lib", "--use", "typ", "--chains", "latch,gated_clock"], ["x.lib", "--use", "typ"]]


def test_command_returns_nonzero_on_a_failed_gate(tmp_path, monkeypatch, capsys):
    report = made_up_report([paths.judge(CHAIN, {("ff2/D", "rise"): 1.2}, {("ff2/D", "rise"): 1.0})])
    monkeypatch.setattr(paths, "check_paths", lambda *args, **kwargs: report)
    assert paths.main(["x.lib", "--use", "typ"]) == 1
    assert "MISS" in capsys.readouterr().out

    def broken(*args, **kwargs):
        raise JetlvfError("library x.lib is missing")
    monkeypatch.setattr(paths, "check_paths", broken)
    assert paths.main(["x.lib", "--use", "typ"]) == 2
    assert "missing" in capsys.readouterr().err
