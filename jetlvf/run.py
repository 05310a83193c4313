import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

from . import deck as decks
from .deck import DeckError

ROOT = Path(__file__).resolve().parent.parent
RUN_DIR = ROOT / "build" / "run"
BLOCK_MARKER = re.compile(r"^jetlvf block (\S+)$")
FAILED_MEASURE = re.compile(r"^Error: measure\s+(\S+)\s+\w+\(\w+\)\s*:\s*out of interval")
MISSING_VECTOR = re.compile(r"^Error: &(\w+): no such variable")
ABORTED = re.compile(r"Timestep too small|simulation\(s\) aborted")
REACHED = re.compile(r"^jetlvf short of the stop by (\S+) s$")
RETRY = re.compile(r"^jetlvf retry ")
ROWS = re.compile(r"^No\. of Data Rows")


def check_output(text, origin):
    """Names of failed measurements; any other line that starts with Error fails the deck.

    A measure whose crossing never comes reports 'out of interval' and leaves its vector undefined,
    so the echo that follows reports the missing vector too. Those two lines name a failed
    measurement; a measure on a missing node or with a bad keyword fails the deck.
    An aborted transient passes only where the deck's next line says that it reached its stop within
    1 fs, or that it stopped short and the line after that runs it again (a constraint search's run,
    see SearchBench.run_text). A run again that aborts is judged the same way.
    """
    failed = set()
    aborted, short = None, False
    for number, line in enumerate(text.splitlines(), start=1):
        if ABORTED.search(line):
            if aborted is None:
                aborted, short = (number, line.strip()), False
            continue
        if aborted is not None and line.strip() and not ROWS.match(line):
            reached = REACHED.match(line)
            if reached and not short:
                try:
                    gap = float(reached.group(1))
                except ValueError:
                    raise DeckError(f"{origin}:{number}: unparsed line {line.strip()!r}") from None
                if gap <= 1e-15:
                    aborted = None
                else:
                    short = True
                continue
            if short and RETRY.match(line):
                aborted = None
                continue
            raise DeckError(f"{origin}:{aborted[0]}: a transient was aborted: {aborted[1]}")
        if not line.startswith("Error"):
            continue
        match = FAILED_MEASURE.match(line)
        if match:
            failed.add(match.group(1).lower())
            continue
        match = MISSING_VECTOR.match(line)
        if match and match.group(1).lower() in failed:
            continue
        raise DeckError(f"{origin}:{number}: {line.strip()}")
    if aborted is not None:
        raise DeckError(f"{origin}:{aborted[0]}: a transient was aborted: {aborted[1]}")
    return failed


def run_deck(deck, folder, log=None, records=None):
    """Run the blocks of a deck that missed the cache; return {block name: results}.

    A record of each block that ran (runs, simulated time and ngspice CPU time, in total and a run)
    is appended to 'records'.
    """
    results = {}
    missing = []
    for block in deck.blocks:
        hit = decks.cached(block)
        if hit is None:
            missing.append(block)
        else:
            results[block.name] = hit
    if not missing:
        return results

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text = deck.text(missing, lambda block: f"{block.name}.results")
    deck_path = folder / "deck.sp"
    deck_path.write_text(text)
    (folder / ".spiceinit").write_text(decks.SPICEINIT)
    (folder / decks.CPU_SCRIPT).write_text(decks.CPU_SCRIPT_TEXT)
    label = f"{deck.cell} at {deck.use} ({', '.join(b.name for b in missing)})"
    if log:
        log(f"ngspice {label}: {sum(block.runs for block in missing)} runs")
    started = time.monotonic()
    log_path = folder / "ngspice.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))

    # Both streams go line-buffered into one file, so every Error line stands after the marker
    # of the block that printed it.
    with open(log_path, "w") as output:
        try:
            process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-b", "deck.sp"], cwd=folder,
                                       env=environment, stdout=output, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL)
        except OSError as error:
            raise DeckError(f"ngspice cannot be run for {label}: {error}") from None
        try:
            watch(process, log_path, missing, f"{deck.cell} at {deck.use}", log)
        except BaseException:
            process.kill()
            process.wait()
            raise

    fault = None
    log_text = log_path.read_text()
    segments = split_log(log_text)
    try:
        check_output(segments.pop(None, ""), log_path)
    except DeckError as error:
        fault = error
    for block in missing:
        if fault is not None:
            break
        try:
            failed = check_output(segments.get(block.name, ""), log_path)
        except DeckError as error:
            fault = error
            break
        path = folder / f"{block.name}.results"
        if path.is_file() and f"end = {block.key}" in path.read_text():
            results[block.name] = store_block(block, folder, failed)
            if records is not None:
                records.append(block_record(deck, block, segments.get(block.name, ""), log_path))
        elif process.returncode == 0:
            fault = DeckError(f"{label}: block {block.name} wrote no complete results ({path})")
    if fault is not None:
        raise fault
    if process.returncode != 0:
        raise DeckError(f"ngspice exited with {process.returncode} on {label}; see {folder}")
    if log:
        log(f"ngspice {label}: done in {time.monotonic() - started:.1f} s")
    shutil.rmtree(folder)
    return results


# PROGRESS
PROGRESS_RUNS = 25
POLL_SECONDS = 1.0


def watch(process, log_path, blocks, name, log):
    """Wait for ngspice, printing the runs done in each block every PROGRESS_RUNS runs."""
    totals = {block.name: "?" if block.loops else block.runs for block in blocks}
    current, done, started, position, reported = None, 0, time.monotonic(), 0, 0
    with open(log_path, "rb") as reader:
        while True:
            finished = process.poll() is not None
            reader.seek(position)
            chunk = reader.read()
            complete = chunk.rfind(b"\n") + 1
            position += complete
            for line in chunk[:complete].decode(errors="replace").splitlines():
                fields = line.split()
                if fields[:3] == ["jetlvf", "cpu", "block"] and len(fields) > 3:
                    current, done, started, reported = fields[3], 0, time.monotonic(), 0
                elif fields[:3] == ["jetlvf", "cpu", "run"] and current:
                    done += 1
            if log and current and done - reported >= PROGRESS_RUNS:
                rate = done / max(time.monotonic() - started, 1e-9)
                log(f"ngspice {name}: block {current} {done}/{totals.get(current, '?')} runs, {rate:.2f} runs/s")
                reported = done
            if finished:
                return
            time.sleep(POLL_SECONDS)


# RUN RECORDS
CPU_LINE = re.compile(r"^jetlvf cpu (block|run) (\S+)(?: (\S+))? (\d+) (\d+)$")


DATA_ROWS = re.compile(r"^No\. of Data Rows : (\d+)$")


def cpu_readings(text, origin):
    """The CPU lines of one block's output as (what, key, simulated ns, CPU seconds, time points).

    A run's time points are the data rows that ngspice printed for its transient before the run's
    CPU line.
    """
    ticks = os.sysconf("SC_CLK_TCK")
    readings = []
    rows = None
    for line in text.splitlines():
        line = line.strip()
        match = DATA_ROWS.match(line)
        if match:
            rows = int(match.group(1))
            continue
        if not line.startswith("jetlvf cpu"):
            continue
        match = CPU_LINE.match(line)
        if not match:
            raise DeckError(f"{origin}: unparsed CPU line {line!r}")
        what, key, stop, user, system = match.groups()
        simulated = None
        if stop:
            # a search's loop prints its stop time as a bare number of ns
            bare = re.fullmatch(r"[0-9.]+(?:[eE][-+]?[0-9]+)?", stop)
            simulated = decks.nanoseconds(stop + "n" if bare else stop)
        if what == "run" and rows is None:
            raise DeckError(f"{origin}: run {key} printed no data rows before its CPU line")
        readings.append((what, key, simulated, (int(user) + int(system)) / ticks, rows))
        rows = None
    return readings


def block_record(deck, block, text, origin):
    """Runs, simulated time, time points and CPU time of one block from the lines it printed."""
    readings = cpu_readings(text, origin)
    if not readings or readings[0][0] != "block":
        raise DeckError(f"{origin}: block {block.name} printed no CPU reading at its start")
    runs = []
    for (_, _, _, before, _), (what, key, simulated, after, rows) in zip(readings, readings[1:]):
        if what != "run":
            raise DeckError(f"{origin}: block {block.name} printed a second block reading")
        runs.append({"key": key, "sim_ns": simulated, "cpu_s": round(after - before, 3), "time_points": rows})
    if len(runs) < block.runs or (len(runs) != block.runs and not block.loops):
        raise DeckError(f"{origin}: block {block.name} has {block.runs} runs but printed {len(runs)} CPU readings")
    return {"cell": deck.cell, "use": deck.use, "block": block.name, "kind": block.kind, "points": block.points,
            "row": block.row, "runs": runs}


def split_log(text):
    """ngspice output by block, from the marker each block echoes first; None holds what came before."""
    segments = {None: []}
    current = None
    for line in text.splitlines():
        match = BLOCK_MARKER.match(line.strip())
        if match:
            current = match.group(1)
            segments[current] = []
            continue
        segments[current].append(line)
    return {name: "\n".join(lines) for name, lines in segments.items()}


def store_block(block, folder, failed):
    path = folder / f"{block.name}.results"
    if not path.is_file():
        raise DeckError(f"block {block.name} wrote no results ({path})")
    values = decks.parse_results(path.read_text(), path)
    for name in values:
        if name.lower() in failed:
            values[name] = None
    lines = [f"{name} = {'failed' if value is None else repr(value)}" for name, value in values.items()]
    decks.store(block, "\n".join(lines + [f"end = {block.key}"]) + "\n")
    return values


def run_decks(jobs, tasks, log=None, records=None):
    """Run (deck, callback) tasks on a pool of workers, each with its own run folder."""
    jobs = max(1, min(jobs or os.cpu_count() or 1, len(tasks)))
    work = queue.Queue()
    for task in tasks:
        work.put(task)
    errors = []
    outputs = [None] * len(tasks)
    index = {id(task): number for number, task in enumerate(tasks)}

    def worker(number):
        # a folder of this process's own, so that two char runs of one use never share one
        folder = RUN_DIR / f"{os.getpid()}-worker{number}"
        while True:
            try:
                task = work.get_nowait()
            except queue.Empty:
                return
            try:
                outputs[index[id(task)]] = run_deck(task, folder / task.cell / task.use, log, records)
            except Exception as error:
                errors.append(error)

    threads = [threading.Thread(target=worker, args=(number,)) for number in range(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    for number in range(jobs):
        shutil.rmtree(RUN_DIR / f"{os.getpid()}-worker{number}", ignore_errors=True)
    return outputs


def progress(message):
    print(f"[{time.strftime('%H:%M:%S')}] {message}", file=sys.stderr, flush=True)
