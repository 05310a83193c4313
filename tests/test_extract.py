import collections
import os
import re
import shutil
import subprocess

import pytest

from jetlvf import catalogue, cli, extract
from jetlvf.errors import JetlvfError

ROOT = extract.ROOT
CASES = ROOT / "tests" / "cases"
NETLISTS = ROOT / "netlists" / "extracted"
CELLS = catalogue.read_cell_list(ROOT / "cells.txt")
SMALLEST = "sky130_fd_sc_hd__dlclkp_2"


# CELL LISTS
@pytest.mark.parametrize("case, line, words", [
    ("cells_unknown.txt", 4, "unknown cell sky130_fd_sc_hd__nokit_1"),
    ("cells_duplicate.txt", 4, "listed twice"),
    ("cells_undescribed.txt", 2, "catalogue does not describe"),
    ("cells_garbled_extra.txt", 2, "garbled line 'sky130_fd_sc_hd__dfrtp_4 extra'"),
    ("cells_garbled_semicolon.txt", 3, "garbled line 'dfrtp_4;'"),
])
def test_bad_cell_list_names_file_and_line(case, line, words):
    with pytest.raises(catalogue.CatalogueError) as error:
        catalogue.read_cell_list(CASES / case)
    assert f"{CASES / case}:{line}: " in str(error.value)
    assert words in str(error.value)


def test_cell_list_with_comments_and_blank_lines():
    names = catalogue.read_cell_list(CASES / "cells_comments.txt")
    assert names == [SMALLEST, "sky130_fd_sc_hd__dfrtp_4"]


def test_cell_list_missing_or_empty_fails():
    with pytest.raises(catalogue.CatalogueError, match="cells_absent.txt"):
        catalogue.read_cell_list(CASES / "cells_absent.txt")
    with pytest.raises(catalogue.CatalogueError, match="cells_empty.txt: no cells listed"):
        catalogue.read_cell_list(CASES / "cells_empty.txt")


@pytest.mark.parametrize("case", ["cells_unknown.txt", "cells_duplicate.txt", "cells_undescribed.txt",
                                  "cells_garbled_extra.txt", "cells_garbled_semicolon.txt"])
def test_bad_cell_list_writes_nothing(case, tmp_path, monkeypatch, capsys):
    def never(*args, **kwargs):
        raise AssertionError("extraction started on a bad cell list")
    monkeypatch.setattr(extract, "extract_all", never)
    out = tmp_path / "out"
    out.mkdir()
    (out / f"{SMALLEST}.spice").write_text("old\n")
    before = snapshot(out)

    assert cli.main(["extract", str(CASES / case), "-o", str(out)]) == 2
    assert f"{CASES / case}:" in capsys.readouterr().err
    assert snapshot(out) == before


def snapshot(folder):
    return {path.name: path.read_bytes() for path in sorted(folder.iterdir())}


# CANONICAL FORM
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
DEVICES = """X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.1664 ps=1.8 w=0.64 l=0.15
"""
FIRST = f"""* NGSPICE file created from nokit_inv.ext - technology: sky130A

.subckt nokit_inv A VGND VNB VPB VPWR Y
{DEVICES}C0 A Y 0.1234f
C1 VPWR A 0.0512f
C2 A VGND 0
C3 Y VNB 0.21f $ **FLOATING
.ends
"""
SECOND = f"""* NGSPICE file created from nokit_inv.ext - technology: sky130A

.subckt nokit_inv A VGND VNB VPB
+ VPWR Y
{DEVICES}C7 Y VNB 0.21f
C2 A VPWR 0.0512f
C9 Y A 0.1234f
C4 VGND A 0
.ends
"""
EXT_FIRST = """tech sky130A
substrate "VNB" 0 0 0 0 pw 0 0
node "Y" 12 210 10 10 li 0 0
node "A" 8 0 5 5 li 0 0
cap "A" "Y" 123.4
cap "VPWR" "A" 51.2
cap "A" "VGND" 0.4375
"""
EXT_SECOND = """tech sky130A
substrate "VNB" 0 0 0 0 pw 0 0
cap "VGND" "A" 0.4375
node "A" 8 0 5 5 li 0 0
cap "Y" "A" 123.4
node "Y" 12 210 10 10 li 0 0
cap "A" "VPWR" 51.2
"""


def test_capacitor_order_and_numbering_do_not_matter():
    first = extract.canonical(FIRST, "nokit_inv", PORTS)
    second = extract.canonical(SECOND, "nokit_inv", PORTS)
    assert first == second
    capacitors = [line for line in first.splitlines() if line.startswith("C")]
    assert capacitors == ["C0 A VGND 0.00000e+00", "C1 A VPWR 5.12000e-17",
                          "C2 A Y 1.23400e-16", "C3 VNB Y 2.10000e-16"]


def test_ext_values_replace_rounded_ones_in_any_order():
    first = extract.canonical(FIRST, "nokit_inv", PORTS, EXT_FIRST, header=["made up"])
    second = extract.canonical(SECOND, "nokit_inv", PORTS, EXT_SECOND, header=["made up"])
    assert first == second
    assert first.startswith("* made up\n.subckt nokit_inv A VGND VNB VPB VPWR Y\n")
    assert "C0 A VGND 4.37500e-19\n" in first
    assert first.endswith(".ends\n")


def test_devices_keep_magic_order_and_sizes():
    text = extract.canonical(FIRST, "nokit_inv", PORTS)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert devices == DEVICES.splitlines()


def test_ports_are_put_in_catalogue_order():
    reordered = ["Y", "A", "VPWR", "VPB", "VNB", "VGND"]
    text = extract.canonical(FIRST, "nokit_inv", reordered)
    assert ".subckt nokit_inv Y A VPWR VPB VNB VGND\n" in text


@pytest.mark.parametrize("ports, words", [
    (["A", "VGND", "VNB", "VPB", "VPWR"], "extra: Y"),
    (["A", "VGND", "VNB", "VPB", "VPWR", "Y", "Z"], "missing: Z"),
])
def test_port_set_differing_from_catalogue_fails(ports, words):
    with pytest.raises(extract.ExtractError, match=words):
        extract.canonical(FIRST, "nokit_inv", ports)


def test_wrong_subcircuit_name_fails():
    with pytest.raises(extract.ExtractError, match="not nokit_buf"):
        extract.canonical(FIRST, "nokit_buf", PORTS)


@pytest.mark.parametrize("change, words", [
    (("C3 Y VNB 0.21f $ **FLOATING", "C3 Y VNB 0.21f\nC4 VNB Y 0.01f"), "two capacitors between VNB and Y"),
    (("C3 Y VNB", "C3 Y Y"), "to itself"),
    (("C3 Y VNB 0.21f", "R3 Y VNB 12"), "unexpected card"),
    (("sky130_fd_pr__nfet_01v8", "nfet"), "not one of the kit's"),
    (("w=0.42 l=0.15", "w=0.42 l=0.15 m=2"), "four terminals"),
    (("w=0.42 l=0.15", "w=0.42 nf=0.15"), "unexpected device parameter"),
    (("C0 A Y 0.1234f", "C0 A Y 0.12.34f"), "unreadable value"),
    ((".ends", ""), "no complete .subckt"),
])
def test_garbled_netlist_fails(change, words):
    with pytest.raises(extract.ExtractError, match=words):
        extract.canonical(FIRST.replace(*change), "nokit_inv", PORTS)


@pytest.mark.parametrize("change, words", [
    (('cap "A" "VGND" 0.4375', 'cap "A" "VGND" 1.0002'), "is 0 in the netlist"),
    (('cap "VPWR" "A" 51.2', 'cap "VPWR" "A" 51.21'), "is 0.0512f in the netlist"),
    (('cap "A" "Y" 123.4\n', ""), "pairs of the netlist and the .ext file differ"),
    (('cap "A" "Y" 123.4\n', 'cap "A" "Y" 123.4\nuse nokit_sub x0 1 0 0 0 1 0\n'), "only flat cells"),
    (('node "Y" 12 210', 'node "Y" 12 zero'), "garbled node line"),
])
def test_ext_disagreeing_with_netlist_fails(change, words):
    with pytest.raises(extract.ExtractError, match=words):
        extract.canonical(FIRST, "nokit_inv", PORTS, EXT_FIRST.replace(*change))


def test_ext_pairs_repeated_are_summed():
    ext = EXT_FIRST.replace('cap "A" "Y" 123.4', 'cap "A" "Y" 100.0\ncap "Y" "A" 23.4')
    text = extract.canonical(FIRST, "nokit_inv", PORTS, ext)
    assert "C2 A Y 1.23400e-16\n" in text


@pytest.mark.parametrize("printed, attofarads, agrees", [
    ("0", 0.9999, True),
    ("0", 1.0003, False),
    ("0.1234f", 123.404, True),
    ("0.1234f", 123.406, False),
    ("0.1234f", 123.394, False),
    ("1.23456p", 1234564.0, True),
    ("1.23456p", 1234570.0, False),
])
def test_printed_value_tolerance(printed, attofarads, agrees):
    assert extract.printed_agrees(printed, attofarads * 1e-18) is agrees


# FAILURES LEAVE OLD FILES
@pytest.fixture
def scratch(tmp_path, monkeypatch):
    monkeypatch.setattr(extract, "SCRATCH", tmp_path / "scratch")
    out = tmp_path / "out"
    out.mkdir()
    for cell in (SMALLEST, "sky130_fd_sc_hd__dfrtp_4"):
        (out / f"{cell}.spice").write_text(f"old {cell}\n")
    return out


FAKE_MAGIC = """#!/bin/sh
if [ "$1" = "--version" ]; then echo "{version}"; exit 0; fi
{body}
"""


@pytest.mark.parametrize("version, body, words", [
    ("8.3.629", 'echo "Error parsing extract.tcl"', "Error parsing"),
    ("8.3.629", 'echo "Cell nokit couldn\'t be read"', "couldn't be read"),
    ("8.3.629", "echo 'jetlvf: extraction failed' >&2; exit 3", "exited with 3"),
    ("8.3.629", "echo 'Extracting'", "did not finish"),
    ("8.2.194", "exit 0", "set up for Magic 8.3"),
])
def test_magic_failure_names_cell_and_writes_nothing(version, body, words, scratch, tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "magic"
    fake.write_text(FAKE_MAGIC.format(version=version, body=body))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    before = snapshot(scratch)

    with pytest.raises(JetlvfError, match=words) as error:
        extract.extract_cells([SMALLEST], scratch)
    if version.startswith("8.3"):
        assert SMALLEST in str(error.value)
    assert snapshot(scratch) == before


def test_one_failed_cell_stops_all_writes(scratch, monkeypatch):
    def run_magic(cell, ports, magic, version, kit, scratch):
        if cell == SMALLEST:
            raise extract.ExtractError(f"{cell}: Magic failed")
        return extract.Result(cell, "new\n", 1, 1, 1e-15, 0.1)
    monkeypatch.setattr(extract, "run_magic", run_magic)
    monkeypatch.setattr(extract, "magic_version", lambda magic: "8.3.629")
    monkeypatch.setattr(extract.shutil, "which", lambda name: "/nokit/magic")
    before = snapshot(scratch)

    with pytest.raises(JetlvfError, match=f"{SMALLEST}: Magic failed"):
        extract.extract_cells(["sky130_fd_sc_hd__dfrtp_4", SMALLEST], scratch)
    assert snapshot(scratch) == before


def test_check_reports_each_differing_cell(scratch, monkeypatch, capsys):
    results = [extract.Result(SMALLEST, f"old {SMALLEST}\n", 1, 1, 1e-15, 0.1),
               extract.Result("sky130_fd_sc_hd__dfrtp_4", "new\n", 1, 1, 1e-15, 0.1),
               extract.Result("sky130_fd_sc_hd__dfsbp_1", "new\n", 1, 1, 1e-15, 0.1)]
    monkeypatch.setattr(extract, "extract_all", lambda cells, jobs: results)
    before = snapshot(scratch)

    with pytest.raises(JetlvfError) as error:
        extract.extract_cells([result.cell for result in results], scratch, check=True)
    message = str(error.value)
    assert "sky130_fd_sc_hd__dfrtp_4" in message and "sky130_fd_sc_hd__dfsbp_1" in message
    assert SMALLEST not in message
    shown = capsys.readouterr().out
    assert "-old sky130_fd_sc_hd__dfrtp_4" in shown and "+new" in shown
    assert "(missing)" not in shown
    assert snapshot(scratch) == before


# COMMITTED NETLISTS
def kit_devices(cell):
    """Devices of the kit's plain subcircuit, sizes in um.

    The kit writes w=420000u for 0.42 um, which relies on the models' .option scale=1.0u.
    """
    text = (catalogue.kit_root() / "libs.ref" / catalogue.LIBRARY / "spice" / f"{catalogue.LIBRARY}.spice").read_text()
    match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    assert match, f"no subcircuit {cell} in the kit"
    devices = collections.Counter()
    for line in extract.spice_lines(match.group(0)):
        fields = line.split()
        if not fields[0].startswith("X"):
            continue
        sizes = dict(item.split("=") for item in fields[6:])
        devices[device_key(fields, float(sizes["w"].rstrip("u")) * 1e-6, float(sizes["l"].rstrip("u")) * 1e-6)] += 1
    return devices


def device_key(fields, width, length):
    drain, gate, source, bulk, model = fields[1:6]
    return model, gate, tuple(sorted((drain, source))), bulk, round(width, 4), round(length, 4)


@pytest.mark.parametrize("cell", CELLS)
def test_committed_netlist_matches_kit_devices(cell):
    text = (NETLISTS / f"{cell}.spice").read_text()
    netlist = extract.parse_netlist(text)
    assert netlist.name == cell
    assert netlist.ports == catalogue.load(cell).ports
    ours = collections.Counter(device_key([device.name, *device.terminals, device.model],
                                          device.parameters["w"], device.parameters["l"])
                               for device in netlist.devices)
    assert ours == kit_devices(cell)
    for device in netlist.devices:
        assert 0.3 < device.parameters["w"] < 10 and 0.1 < device.parameters["l"] < 1, device.name
        assert all(device.parameters[key] > 0 for key in extract.DEVICE_PARAMETERS), device.name
    assert all(capacitor.farads > 0 for capacitor in netlist.capacitors)


@pytest.mark.parametrize("cell", CELLS)
def test_committed_netlist_header_is_machine_free(cell):
    text = (NETLISTS / f"{cell}.spice").read_text()
    header = [line for line in text.splitlines() if line.startswith("*")]
    assert "Generated by jetlvf extract (jetlvf/extract.py with templates/extract.tcl)" in header[1]
    assert "Do not edit by hand" in header[1]
    assert re.search(r"Magic 8\.3\.\d+, technology sky130A", text)
    assert not re.search(r"(?<![$\w])/(opt|work|root|home|tmp|usr)/", text)
    assert not re.search(r"\b20\d\d-\d\d-\d\d\b|\d\d:\d\d:\d\d", text)
    assert not [line for line in text.splitlines() if line.lower().startswith((".option", ".param", ".lib", ".include"))]


# MAGIC AND NGSPICE
@pytest.mark.slow
def test_extraction_repeats_committed_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(extract, "SCRATCH", tmp_path / "scratch")
    extract.extract_cells([SMALLEST], NETLISTS, check=True)
    assert "1 extracted netlists equal" in capsys.readouterr().out


# Steps a line: (time ns, level); inputs ramp in 0.1 ns. Expectations: (time ns, output, level).
STIMULUS = {
    "sky130_fd_sc_hd__dfrtp_4": {
        "D": [(0, 1), (12, 0), (22, 1)], "RESET_B": [(0, 0), (2, 1), (30, 0)],
        "expect": [(4.5, "Q", 0), (9, "Q", 1), (19, "Q", 0), (29, "Q", 1), (33, "Q", 0)]},
    "sky130_fd_sc_hd__dfsbp_1": {
        "D": [(0, 0), (12, 1), (22, 0)], "SET_B": [(0, 1), (30, 0)],
        "expect": [(9, "Q", 0), (9, "Q_N", 1), (19, "Q", 1), (19, "Q_N", 0), (29, "Q", 0),
                   (33, "Q", 1), (33, "Q_N", 0)]},
    "sky130_fd_sc_hd__sdfxtp_1": {
        "D": [(0, 1), (22, 0)], "SCD": [(0, 0), (22, 1)], "SCE": [(0, 0), (12, 1), (32, 0)],
        "expect": [(9, "Q", 1), (19, "Q", 0), (29, "Q", 1), (39, "Q", 0)]},
    "sky130_fd_sc_hd__edfxtp_1": {
        "D": [(0, 1), (12, 0), (32, 1)], "DE": [(0, 1), (12, 0), (22, 1), (32, 0)],
        "expect": [(9, "Q", 1), (19, "Q", 1), (29, "Q", 0), (39, "Q", 0)]},
    "sky130_fd_sc_hd__dlxtn_1": {
        "D": [(0, 1), (5, 0), (12, 1), (28, 0)], "GATE_N": [(0, 0), (10, 1), (20, 0), (26, 1)],
        "expect": [(4, "Q", 1), (9, "Q", 0), (19, "Q", 0), (24, "Q", 1), (33, "Q", 1)]},
    "sky130_fd_sc_hd__dlclkp_2": {
        "GATE": [(0, 1), (12, 0), (21, 1), (26, 0)],
        "expect": [(7, "GCLK", 1), (12, "GCLK", 0), (17, "GCLK", 0), (27, "GCLK", 1), (29, "GCLK", 1),
                   (37, "GCLK", 0)]},
}
CLOCK_EDGES = [(0, 0), (5, 1), (10, 0), (15, 1), (20, 0), (25, 1), (30, 0), (35, 1)]
SUPPLY = 1.8


def pwl(steps):
    points = []
    for time, level in steps:
        if points:
            points.append(f"{time}n {points[-1].split()[1]}")
            points.append(f"{time + 0.1:.1f}n {level * SUPPLY}")
        else:
            points.append(f"0 {level * SUPPLY}")
    return "pwl(" + " ".join(points) + ")"


def functional_deck(results):
    kit = catalogue.kit_root()
    lines = ["* extracted cells, one functional pass each at tt_mm 1.8 V 25 C",
             f".lib {kit / 'libs.tech' / 'combined' / 'sky130.lib.spice'} tt_mm", ".temp 25",
             f"vvdd vdd 0 {SUPPLY}"]
    measures = []
    for index, cell in enumerate(CELLS):
        entry = catalogue.load(cell)
        stimulus = STIMULUS[cell]
        lines.append(f".include {NETLISTS / f'{cell}.spice'}")
        nodes = []
        for port in entry.ports:
            node = f"u{index}_{port.lower()}"
            if port in ("VPWR", "VPB"):
                node = "vdd"
            elif port in ("VGND", "VNB"):
                node = "0"
            elif port in entry.inputs:
                steps = CLOCK_EDGES if port in ("CLK",) else stimulus[port]
                lines.append(f"v{node} {node} 0 {pwl(steps)}")
            else:
                lines.append(f"c{node} {node} 0 2f")
            nodes.append(node)
        lines.append(f"xu{index} {' '.join(nodes)} {cell}")
        for number, (time, output, level) in enumerate(stimulus["expect"]):
            name = f"u{index}_m{number}"
            measures.append((name, cell, time, output, level))
    lines += [".control", "set num_threads=1", "tran 5p 40n"]
    for name, cell, time, output, level in measures:
        index = CELLS.index(cell)
        lines.append(f"meas tran {name} find v(u{index}_{output.lower()}) at={time}n")
        lines.append(f'echo "{name} = $&{name}" >> {results}')
    flop = CELLS.index("sky130_fd_sc_hd__dfrtp_4")
    lines += [f"meas tran clk_q trig v(u{flop}_clk) val=0.9 rise=1 targ v(u{flop}_q) val=0.9 rise=1",
              f'echo "clk_q = $&clk_q" >> {results}', ".endc", ".end"]
    return "\n".join(lines) + "\n", measures


@pytest.mark.slow
def test_extracted_cells_work_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    results = tmp_path / "results.txt"
    deck, measures = functional_deck(results)
    (tmp_path / "functional.sp").write_text(deck)
    run = subprocess.run([ngspice, "-b", "functional.sp"], cwd=tmp_path, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output[-2000:]
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    assert not errors, errors
    values = {}
    for line in results.read_text().splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    wrong = []
    for name, cell, time, output, level in measures:
        assert name in values, f"{cell}: no value for {output} at {time} ns"
        if abs(values[name] - level * SUPPLY) > 0.1 * SUPPLY:
            wrong.append(f"{cell} {output} at {time} ns: {values[name]:.3f} V, expected {level * SUPPLY} V")
    assert not wrong, wrong
    assert 20e-12 < values["clk_q"] < 1e-9, values["clk_q"]
