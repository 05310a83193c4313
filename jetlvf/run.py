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
FAILED_MEASURE = re.compile(r"^Error: measure\s+(\S+)\s+\w+\(\w+\)\s*:\s*out of interval")
MISSING_VECTOR = re.compile(r"^Error: &(\w+): no such variable")


def check_output(text, origin):
    """Names of failed measurements; any other line that starts with Error fails the deck.

    A measure whose crossing never comes reports 'out of interval' and leaves its vector undefined,
    so the echo that follows reports the missing vector too. Those two lines name a failed
    measurement; a measure on a missing node or with a bad keyword fails the deck.
    """
    failed = set()
    for number, line in enumerate(text.splitlines(), start=1):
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
    return failed


def run_deck(deck, folder, log=None):
    """Run the blocks of a deck that missed the cache; return {block name: results}."""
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
    label = f"{deck.cell} at {deck.use} ({', '.join(b.name for b in missing)})"
    if log:
        log(f"ngspice {label}: {sum(line.startswith('tran ') for b in missing for line in b.text.splitlines())} runs")
    started = time.monotonic()
    try:
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), capture_output=True, text=True)
    except OSError as error:
        raise DeckError(f"ngspice cannot be run for {label}: {error}") from None
    (folder / "ngspice.out").write_text(process.stdout)
    (folder / "ngspice.err").write_text(process.stderr)
    failed = check_output(process.stdout, folder / "ngspice.out") | check_output(process.stderr, folder / "ngspice.err")
    if process.returncode != 0:
        raise DeckError(f"ngspice exited with {process.returncode} on {label}; see {folder}")

    for block in missing:
        path = folder / f"{block.name}.results"
        if not path.is_file():
            raise DeckError(f"{label}: block {block.name} wrote no results ({path})")
        raw = path.read_text()
        values = decks.parse_results(raw, path)
        for name in values:
            if name.lower() in failed:
                values[name] = None
        lines = [f"{name} = {'failed' if value is None else repr(value)}" for name, value in values.items()]
        decks.store(block, "\n".join(lines + [f"end = {block.key}"]) + "\n")
        results[block.name] = values
    if log:
        log(f"ngspice {label}: done in {time.monotonic() - started:.1f} s")
    shutil.rmtree(folder)
    return results


def run_decks(jobs, tasks, log=None):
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
                outputs[index[id(task)]] = run_deck(task, folder / task.cell / task.use, log)
            except Exception as error:
                errors.append(error)

    threads = [threading.Thread(target=worker, args=(number,)) for number in range(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    return outputs


def progress(message):
    print(f"[{time.strftime('%H:%M:%S')}] {message}", file=sys.stderr, flush=True)
