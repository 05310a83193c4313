import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .errors import JetlvfError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "synth" / "shift_reset.v"
TOP = "shift_reset"
CELL = "sky130_fd_sc_hd__dfrtp_4"

# A library of flip-flops alone has no combinational cell, so ABC cannot convert it to its
# own scl format and Yosys falls back to reading the Liberty file. That is harmless only
# when ABC is left with nothing to map, which the check confirms before accepting these.
NO_GATES = (re.compile(r"^Warning: ABC: failed to rename \S+\.scl\.\d+\.tmp to \S+\.scl, falling back to liberty format$"),
            re.compile(r"^Warning: ABC: Merged scl conversion failed, using liberty format$"))
NOTHING_TO_MAP = "Don't call ABC as there is nothing to map."
WARNING_SUMMARY = re.compile(r"^Warnings: \d+ unique messages?, \d+ total$")
REGISTER = re.compile(r"dff|dlatch|_sr_", re.IGNORECASE)
ABC_MARK = "jetlvf: abc on the library"


class MappingError(JetlvfError):
    pass


def script(design, top, lib_path):
    lib = Path(lib_path).resolve()
    return "\n".join([
        f"read_verilog {design}",
        f"synth -top {top}",
        "tee -q -o synth.json stat -json",
        f"dfflibmap -liberty {lib}",
        "tee -q -o dfflibmap.json stat -json",
        f"log {ABC_MARK}",
        f"abc -liberty {lib}",
        "opt_clean",
        f"tee -q -o mapped.json stat -json -liberty {lib}",
        f"stat -liberty {lib}",
    ]) + "\n"


def read_stat(path, top):
    try:
        data = json.loads(Path(path).read_text())
    except OSError:
        raise MappingError(f"Yosys wrote no statistics to {path}") from None
    except json.JSONDecodeError as error:
        raise MappingError(f"{path}: garbled statistics ({error})") from None
    module = data.get("modules", {}).get(f"\\{top}")
    if not isinstance(module, dict) or not isinstance(module.get("num_cells_by_type"), dict):
        raise MappingError(f"{path}: no cell counts for module {top}")
    return module


def is_register(name):
    return name.startswith("$") and bool(REGISTER.search(name))


def judge(log, synth, before_abc, mapped):
    """Verdict on one Yosys run: (passed, faults, notes)."""
    faults, notes = [], []
    lines = log.splitlines()
    nothing_to_map = False
    after_mark = False
    for line in lines:
        text = line.strip()
        if text == ABC_MARK:
            after_mark = True
        elif after_mark and text == NOTHING_TO_MAP:
            nothing_to_map = True
    for line in lines:
        text = line.strip()
        if text.startswith("ERROR"):
            faults.append(text)
        elif text.startswith("Warning") and not WARNING_SUMMARY.match(text):
            target = notes if any(pattern.match(text) for pattern in NO_GATES) else faults
            if text not in target:
                target.append(text)
    if notes and not nothing_to_map:
        faults += [f"{note} (and ABC had logic to map)" for note in notes]
        notes = []

    registers = {name: count for name, count in synth["num_cells_by_type"].items() if is_register(name)}
    flops = sum(registers.values())
    if flops == 0:
        faults.append("synthesis left no register to map")
    others = {name: count for name, count in synth["num_cells_by_type"].items() if name not in registers}
    if others:
        faults.append(f"synthesis left logic besides registers: {others}")
    leftover = {name: count for name, count in before_abc["num_cells_by_type"].items() if name.startswith("$")}
    if leftover:
        faults.append(f"dfflibmap left cells unmapped: {leftover}")

    cells = mapped["num_cells_by_type"]
    for name, count in cells.items():
        if name.startswith("$"):
            faults.append(f"{count} unmapped {name} left after abc")
        elif name != CELL:
            faults.append(f"{count} {name} where only {CELL} is expected")
    if cells.get(CELL, 0) != flops:
        faults.append(f"{flops} registers but {cells.get(CELL, 0)} {CELL}")
    return not faults, faults, notes


def check_mapping(lib_path, out_dir=None, design=DESIGN, top=TOP):
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise MappingError(f"library {lib_path} is missing")
    design = Path(design)
    if not design.is_file():
        raise MappingError(f"design {design} is missing")
    out_dir = Path(out_dir) if out_dir else ROOT / "build" / "map" / lib_path.stem
    out_dir.mkdir(parents=True, exist_ok=True)
    for name in ("synth.json", "dfflibmap.json", "mapped.json", "map.json"):
        (out_dir / name).unlink(missing_ok=True)
    (out_dir / "map.ys").write_text(script(design.resolve(), top, lib_path))

    # ABC hangs when TERM is unset or dumb and TMPDIR is long, so every run gets a short,
    # fresh TMPDIR of its own, which also keeps ABC's library cache from an earlier run out.
    scratch = tempfile.mkdtemp(prefix="jy", dir="/tmp")
    environment = dict(os.environ, TMPDIR=scratch)
    try:
        process = subprocess.run(["yosys", "-l", "yosys.log", "-s", "map.ys"], cwd=out_dir, capture_output=True,
                                 text=True, env=environment)
    except FileNotFoundError:
        raise MappingError("yosys is not on PATH") from None
    except OSError as error:
        raise MappingError(f"yosys cannot be run ({error})") from None
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    log = process.stdout + process.stderr
    (out_dir / "yosys.out").write_text(log)
    if process.returncode != 0:
        errors = [line.strip() for line in log.splitlines() if line.strip().startswith("ERROR")]
        raise MappingError(f"yosys exited with {process.returncode}: {'; '.join(errors) or 'see ' + str(out_dir)}")

    synth = read_stat(out_dir / "synth.json", top)
    before_abc = read_stat(out_dir / "dfflibmap.json", top)
    mapped = read_stat(out_dir / "mapped.json", top)
    passed, faults, notes = judge(log, synth, before_abc, mapped)
    report = {
        "library": str(lib_path), "design": str(design), "top": top, "cell": CELL,
        "synth_cells": synth["num_cells_by_type"], "mapped_cells": mapped["num_cells_by_type"],
        "area": mapped.get("area"), "faults": faults, "notes": notes, "passed": passed, "out_dir": str(out_dir),
    }
    (out_dir / "map.json").write_text(json.dumps(report, indent=2) + "\n")
    return report


# REPORT
def table(report):
    lines = [f"Yosys mapping of {report['top']} on {report['library']}",
             f"{'stage':<10} cells"]
    for stage, cells in (("synth", report["synth_cells"]), ("mapped", report["mapped_cells"])):
        lines.append(f"{stage:<10} " + ", ".join(f"{count} {name}" for name, count in sorted(cells.items())))
    if report["area"] is not None:
        lines.append(f"area {report['area']:g} um2")
    lines += [f"note: {note}" for note in report["notes"]]
    lines += [f"FAULT: {fault}" for fault in report["faults"]]
    lines.append("pass" if report["passed"] else "FAIL")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jetlvf map", description="map a small design to a written library with Yosys")
    parser.add_argument("library")
    parser.add_argument("-o", "--out", default=None)
    args = parser.parse_args(argv)
    try:
        report = check_mapping(args.library, args.out)
    except JetlvfError as error:
        print(f"jetlvf: {error}", file=sys.stderr)
        return 2
    print(table(report))
    return 0 if report["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
