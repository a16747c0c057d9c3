"""ngspice batch runs"""

import math
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from .corners import SPICEINIT

USAGE = ("Transient analysis time", "Circuit Equations", "Transient timepoints", "Total analysis time")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*")
USAGE_LINE = re.compile(r"([A-Z][A-Za-z -]*?[A-Za-z])(?: \(\w+\))? = +(\S+)(?: +(?:bytes\.|MB\.))? *")
ERROR = re.compile(r"^\s*(?:Error|ERROR|Fatal|FATAL)\b|error:|interrupted due to error|Timestep too small")
GARBLED = object()


class NgspiceError(RuntimeError):
    """A run whose results can't be used, in one line."""


@dataclass
class Result:
    folder: Path
    exit_code: int
    wall_s: float
    figures: dict = field(default_factory=dict)
    usage: dict = field(default_factory=dict)

    def figure(self, name):
        return _pick(self.figures, name.lower(), "figure", self.folder)

    def use(self, name):
        return _pick(self.usage, name, "rusage figure", self.folder)


@dataclass(frozen=True)
class Job:
    name: str
    deck: str
    folder: Path
    figures: tuple = ()
    usage: tuple = USAGE


def _pick(table, name, kind, folder):
    if name not in table:
        raise NgspiceError(f"{folder}/run.log: {kind} {name} missing")
    if table[name] is GARBLED:
        raise NgspiceError(f"{folder}/run.log: {kind} {name} is not a number")
    return table[name]


def _value(text):
    if not NUMBER.fullmatch(text):
        return GARBLED
    value = float(text)
    return value if math.isfinite(value) else GARBLED


def errors(text):
    # fold ngspice's three-line "Error on line" message into one
    text = re.sub(r"(?m)^(Error on line.*)\n(.*)\n(.*)", lambda match: f"Error: {match[3].strip()}: {match[2].strip()}", text)
    return [line.strip()[:200] for line in text.splitlines() if ERROR.search(line)]


def parse(text):
    figures, usage = {}, {}
    for line in text.splitlines():
        # sort rusage lines (words with spaces) from meas and print lines (one name)
        match = USAGE_LINE.fullmatch(line)
        if match and " " in match[1]:
            usage[match[1]] = _value(match[2])
            continue
        match = FIGURE.fullmatch(line)
        if match:
            # A number garbled once stays garbled, even if printed again
            name = match[1].lower()
            if figures.get(name) is not GARBLED:
                figures[name] = _value(match[2])
    return figures, usage


def run(deck, folder, figures=(), usage=USAGE):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = shutil.which("ngspice")
    if program is None:
        raise NgspiceError("ngspice: not found on PATH")

    # write the deck and start-up file, and clear an older log
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    log = folder / "run.log"
    log.unlink(missing_ok=True)

    # Point ngspice at this folder's .spiceinit, so that one in the home folder can't change the run
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
    start = time.monotonic()
    try:
        done = subprocess.run([program, "-b", "-o", "run.log", "deck.sp"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace")
    except OSError as error:
        raise NgspiceError(f"{folder}: ngspice did not start ({error.strerror})") from None
    wall_s = time.monotonic() - start

    # judge the log
    if not log.is_file():
        last = (done.stdout.strip().splitlines() or ["no output"])[-1]
        raise NgspiceError(f"{log}: not written, exit code {done.returncode} ({last.strip()})")
    text = log.read_text(errors="replace")
    found = errors(text)
    if found:
        more = f" (and {len(found) - 1} more)" if len(found) > 1 else ""
        raise NgspiceError(f"{log}: {found[0]}{more}")
    if done.returncode != 0:
        raise NgspiceError(f"{log}: exit code {done.returncode}")

    # check the figures asked for
    result = Result(folder, done.returncode, wall_s, *parse(text))
    for name in figures:
        result.figure(name)
    for name in usage:
        result.use(name)
    return result


def default_workers():
    # count the cores this process may run on, which taskset narrows and os.cpu_count does not
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1
    return min(4, cores)


def say(text):
    print(text, flush=True)


def run_all(jobs, workers=None, report=say):
    jobs = list(jobs)
    folders = [Path(job.folder).resolve() for job in jobs]
    for index, folder in enumerate(folders):
        if folder in folders[:index]:
            raise NgspiceError(f"{jobs[index].folder}: folder given to two runs")
    workers = default_workers() if workers is None else workers
    if workers < 1:
        raise NgspiceError(f"workers: {workers} is below 1")
    lock = threading.Lock()

    def one(job):
        with lock:
            report(f"start {job.name}")
        try:
            result = run(job.deck, job.folder, job.figures, job.usage)
        except NgspiceError:
            with lock:
                report(f"failed {job.name}")
            raise
        with lock:
            report(f"done {job.name} in {result.wall_s:.1f} s")
        return result

    # Stop the runs not yet started after a failure, because their results could not be used
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        _, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
    for future in futures:
        if not future.cancelled() and future.exception() is not None:
            raise future.exception()
    return [future.result() for future in futures]
