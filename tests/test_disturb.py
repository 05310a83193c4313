import os
import subprocess
from pathlib import Path
from string import Template

import pytest
from liberty.parser import parse_liberty

from jetlvf import catalogue, corners

CELL = "sky130_fd_sc_hd__dfrtp_4"
ROOT = catalogue.ROOT
LIBRARY = Path(os.environ.get("JETLVF_LIB_DIR", ROOT / "build" / "lib")) / "typ.lib"
MAKE = "bin/jetlvf char --rows ci.rows --use typ -o build/lib -j 3"
DECK = ROOT / "tests" / "cases" / "dfrtp_4_disturb.sp"
NETLIST = ROOT / "netlists" / "extracted" / f"{CELL}.spice"
SLEW_NS = 0.01                  # CLK and the constrained pin, the first grid point of both axes
CLOCK_NS = 6.0                  # 50 % point of the CLK rise
RESET_RELEASE_NS = 0.5          # setup bench only
REFERENCE_NS = 3.0              # setup of the reference run, far past both ramps
WINDOW_NS = 5.0                 # simulated after the CLK rise
PUSH_OUT = 1.10
BAND = 0.10

# The deck runs at the largest step of the characterisation's searches, 10 ps. At 1 ps the written
# setup at this point reads 110.1 % of the reference, because the finer step needs about 0.3 ps
# more setup, which is the difference that the constraint step study of the report records.
STEP_PS = 10.0

# "30 % short" moves the offset by 30 % of its size towards the failing side, which is the smaller
# offset for both setup (D before CLK) and removal (RESET_B after CLK). For a positive value that
# is 70 % of it, and for a negative one 130 %.
SHORT = 0.30


def short_of(value):
    return value - SHORT * abs(value)


# WRITTEN LIBRARY
def library():
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing; make it with '{MAKE}'")
    parsed = parse_liberty(LIBRARY.read_text())
    assert str(parsed["time_unit"]).strip('"') == "1ns"
    return parsed


def constraint_value(parsed, pin, timing_type):
    """The written rise_constraint at CLK and the constrained pin both at 0.01 ns, in ns."""
    cell = parsed.get_group("cell", CELL)
    timings = [timing for timing in cell.get_group("pin", pin).get_groups("timing")
               if str(timing["related_pin"]).strip('"') == "CLK"
               and str(timing["timing_type"]).strip('"') == timing_type]
    assert len(timings) == 1, f"{LIBRARY} has {len(timings)} {pin} {timing_type} groups, not one; make it with '{MAKE}'"
    table = timings[0].get_group("rise_constraint")
    index_1 = list(table.get_array("index_1")[0])
    index_2 = list(table.get_array("index_2")[0])
    values = table.get_array("values")
    assert SLEW_NS in index_1 and SLEW_NS in index_2, f"{pin} {timing_type}: 0.01 ns is no grid point"
    return float(values[index_1.index(SLEW_NS)][index_2.index(SLEW_NS)])


def thresholds(parsed):
    fields = {name: float(parsed[name]) for name in (
        "input_threshold_pct_rise", "output_threshold_pct_rise", "slew_lower_threshold_pct_rise",
        "slew_upper_threshold_pct_rise", "slew_derate_from_library")}
    assert fields["slew_derate_from_library"] == 1.0
    return fields


def first_load(parsed):
    cell = parsed.get_group("cell", CELL)
    timing = next(timing for timing in cell.get_group("pin", "Q").get_groups("timing")
                  if str(timing["timing_type"]).strip('"') == "rising_edge")
    return float(timing.get_group("cell_rise").get_array("index_2")[0][0])


# DECK
def ramp_ns(fields):
    return SLEW_NS * 100 / (fields["slew_upper_threshold_pct_rise"] - fields["slew_lower_threshold_pct_rise"])


def rise(vdd, centre, fields, later=""):
    """PWL points of a rise whose 50 % point is at 'centre' ns, moved by 'later', an expression in s ('- offset')."""
    ramp = ramp_ns(fields)
    fraction = fields["input_threshold_pct_rise"] / 100
    start = f"{(centre - fraction * ramp) * 1e-9:.6e}"
    end = f"{(centre + (1 - fraction) * ramp) * 1e-9:.6e}"
    if later:
        start, end = f"{{{start} {later}}}", f"{{{end} {later}}}"
    return f"0 0 {start} 0 {end} {vdd}"


def run_deck(tmp_path, parsed, stimulus, offsets_ns):
    use = corners.load("typ")
    kit = catalogue.kit_root()
    runs = []
    for number, offset in enumerate(offsets_ns):
        runs += [f"alterparam offset={offset * 1e-9:.6e}", "reset",
                 f"tran {STEP_PS}p {CLOCK_NS + WINDOW_NS}n 0 {STEP_PS}p",
                 f"wrdata run{number}.txt v(clk) v(d) v(reset_b) v(q)", "destroy all"]
    fields = {"models": kit / "libs.tech" / "combined" / "sky130.lib.spice", "netlist": NETLIST,
              "vdd": use.vdd, "load": f"{first_load(parsed)}p", "runs": "\n".join(runs), **stimulus}
    (tmp_path / "deck.sp").write_text(Template(DECK.read_text()).substitute(fields))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                             env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), stdin=subprocess.DEVNULL)
    output = process.stdout + process.stderr
    (tmp_path / "ngspice.log").write_text(output)
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    assert process.returncode == 0 and not errors, f"ngspice failed in {tmp_path}: {errors[:3]}"
    return [waveforms(tmp_path / f"run{number}.txt") for number in range(len(offsets_ns))]


def waveforms(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = list(zip(*[[float(value) for value in line.split()] for line in lines[1:] if line.strip()]))
    assert names == ["time", "v(clk)", "v(d)", "v(reset_b)", "v(q)"], names
    assert len(columns[0]) > 500, f"{path}: {len(columns[0])} time points"
    return {name: [value * (1e9 if name == "time" else 1) for value in column] for name, column in zip(names, columns)}


# MEASUREMENT
def crossing(wave, node, level, after_ns):
    """First rise of 'node' through 'level' after a time, in ns, or None."""
    times, values = wave["time"], wave[node]
    for k in range(1, len(times)):
        if times[k] > after_ns and values[k - 1] < level <= values[k]:
            return times[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) * (times[k] - times[k - 1])
    return None


def clock_to_q(wave, vdd, fields):
    clock = crossing(wave, "v(clk)", fields["input_threshold_pct_rise"] / 100 * vdd, 0.0)
    assert clock == pytest.approx(CLOCK_NS, abs=1e-3)
    output = crossing(wave, "v(q)", fields["output_threshold_pct_rise"] / 100 * vdd, clock)
    settled = wave["v(q)"][-1] >= (1 - BAND) * vdd
    return None if output is None or not settled else output - clock


def highest(wave, node, from_ns):
    return max(value for time, value in zip(wave["time"], wave[node]) if time >= from_ns)


# TESTS
@pytest.mark.slow
def test_setup_value_captures_and_a_shorter_one_is_disturbed(tmp_path):
    parsed = library()
    fields = thresholds(parsed)
    vdd = corners.load("typ").vdd
    setup = constraint_value(parsed, "D", "setup_rising")
    short = short_of(setup)
    stimulus = {"clk": rise(vdd, CLOCK_NS, fields),
                "data": rise(vdd, CLOCK_NS, fields, later="- offset"),
                "reset": rise(vdd, RESET_RELEASE_NS, fields)}
    reference, full, shortened = run_deck(tmp_path, parsed, stimulus, [REFERENCE_NS, setup, short])

    assert highest(reference, "v(q)", 0.0) > (1 - BAND) * vdd
    reference_delay = clock_to_q(reference, vdd, fields)
    assert reference_delay is not None and 0.1 < reference_delay < 1.0
    assert max(value for time, value in zip(reference["time"], reference["v(q)"])
               if 1.0 < time < CLOCK_NS) < BAND * vdd
    delay = clock_to_q(full, vdd, fields)
    late = clock_to_q(shortened, vdd, fields)
    print(f"setup {setup * 1e3:.2f} ps: reference CLK to Q {reference_delay * 1e3:.2f} ps, at the setup "
          f"{delay * 1e3 if delay else float('nan'):.2f} ps, at {short * 1e3:.2f} ps "
          f"{'no capture' if late is None else f'{late * 1e3:.2f} ps'}")
    assert delay is not None, f"Q does not capture D at the written setup {setup} ns"
    assert delay <= PUSH_OUT * reference_delay, \
        f"CLK to Q {delay:.5f} ns at the written setup {setup} ns is past 110 % of {reference_delay:.5f} ns"
    assert late is None or late > PUSH_OUT * reference_delay, \
        f"CLK to Q {late:.5f} ns at {short} ns, 30 % short of the setup, is within 110 % of {reference_delay:.5f} ns"


@pytest.mark.slow
def test_removal_value_holds_q_low_and_a_shorter_one_releases_it(tmp_path):
    parsed = library()
    fields = thresholds(parsed)
    vdd = corners.load("typ").vdd
    removal = constraint_value(parsed, "RESET_B", "removal_rising")
    short = short_of(removal)
    assert abs(removal) < WINDOW_NS / 2
    stimulus = {"clk": rise(vdd, CLOCK_NS, fields), "data": f"0 {vdd}",
                "reset": rise(vdd, CLOCK_NS, fields, later="+ offset")}
    full, shortened = run_deck(tmp_path, parsed, stimulus, [removal, short])

    held = highest(full, "v(q)", 0.0)
    released = highest(shortened, "v(q)", 0.0)
    print(f"removal {removal * 1e3:.2f} ps: Q at most {held:.3f} V, at {short * 1e3:.2f} ps at most {released:.3f} V")
    assert full["v(reset_b)"][-1] > (1 - BAND) * vdd and shortened["v(reset_b)"][-1] > (1 - BAND) * vdd
    assert held <= BAND * vdd, f"Q reaches {held:.3f} V with RESET_B released {removal} ns after CLK"
    assert released > BAND * vdd, \
        f"Q stays within 10 % of ground with RESET_B released {short} ns after CLK, 30 % short of the removal"
