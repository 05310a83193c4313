import os
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from jetlvf import catalogue, char, corners, deck, kitlib

LIB_DIR = Path(os.environ.get("JETLVF_LIB_DIR", deck.ROOT / "build" / "lib"))
CELL = "sky130_fd_sc_hd__dfrtp_4"


def written_capacitance(use, pin):
    path = LIB_DIR / f"{use}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing; build the library with 'jetlvf char' before the slow tests")
    library = parse_liberty(path.read_text())
    cell = [group for group in library.get_groups("cell") if group.args[0] == CELL][0]
    group = [group for group in cell.get_groups("pin") if group.args[0] == pin][0]
    return float(group["rise_capacitance"]), float(group["fall_capacitance"])


def charge_from_waveform(time, volts, amps, vdd):
    """Pin capacitance of each full input swing, found from the waveform alone."""
    result = {}
    low, high = 0.02 * vdd, 0.98 * vdd
    for edge, before, after in (("rise", volts < low, volts > high), ("fall", volts > high, volts < low)):
        start = np.nonzero(before[:-1] & ~before[1:])[0][-1 if edge == "fall" else 0]
        end = start + np.nonzero(after[start:])[0][0]
        # back out to the ends of the ramp, where the source is flat
        while start > 0 and abs(volts[start] - volts[start - 1]) > 1e-9:
            start -= 1
        charge = np.trapezoid(amps[start:end + 1], time[start:end + 1])
        swing = volts[end] - volts[start]
        result[edge] = -charge / swing * 1e12
    return result


@pytest.mark.slow
@pytest.mark.parametrize("pin", ["D", "CLK"])
def test_pin_capacitance_against_a_second_simulation(tmp_path, pin):
    """The written charge-over-swing capacitance against a waveform integrated in Python."""
    use = corners.load("typ")
    kit = kitlib.for_use(use)
    entry = catalogue.load(CELL)
    run = char.CellRun(entry, use, kit, char.netlist_path(CELL, "extracted"), 1)
    run.bench.settle, run.bench.quiet = {}, 1.3
    run.bench.slews = [(run.bench.first_load, 0.05)]
    run.bench.steps_per_slew = char.STEPS_PER_SLEW[0]
    point, text = run.bench.capacitance_point(pin, entry.capacitance[pin], run.capacitance_slew())
    body = text.replace(f"destroy all", f"wrdata wave.txt v({pin}) i(v{pin.lower()})\ndestroy all")
    job = run.bench.deck()
    job.add("second", body.replace("{results}", "second.results"))
    spice = job.text(job.blocks, lambda block: "second.results")
    (tmp_path / "deck.sp").write_text(spice)
    (tmp_path / ".spiceinit").write_text(deck.SPICEINIT)
    import subprocess
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                             env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert process.returncode == 0, process.stderr[-2000:]
    data = np.loadtxt(tmp_path / "wave.txt")
    second = charge_from_waveform(data[:, 0], data[:, 1], data[:, 3], use.vdd)
    rise, fall = written_capacitance("typ", pin)
    assert rise == pytest.approx(second["rise"], rel=0.03)
    assert fall == pytest.approx(second["fall"], rel=0.03)


def test_waveform_charge_by_hand():
    """A linear 2 fF load on a 1.8 V ramp up and down reads 2 fF both ways."""
    time = np.linspace(0, 4e-9, 4001)
    volts = np.interp(time, [0, 1e-9, 1.2e-9, 2.5e-9, 2.7e-9, 4e-9], [0, 0, 1.8, 1.8, 0, 0])
    amps = -2e-15 * np.gradient(volts, time)           # source current is negative while it charges the pin
    got = charge_from_waveform(time, volts, amps, 1.8)
    assert got["rise"] == pytest.approx(0.002, rel=0.01)
    assert got["fall"] == pytest.approx(0.002, rel=0.01)
