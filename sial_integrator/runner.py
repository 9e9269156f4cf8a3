import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

MAX_RUNS = 2000
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|^\s*\S+:\s*error\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|could not find|undefined parameter|unknown subckt|not a valid .* line|"
                   r"too (few|many) parameters|singular matrix|no convergence", re.I)
FAILED_MEASURE = re.compile(r"^\s*(?:\.?meas(?:ure)?\s+\w+\s+(\w+).*failed!|error: measure\s+(\w+))", re.I)


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    """One ngspice deck. expect names the values it must print; files, the files it must write."""

    name: str
    deck: str
    expect: tuple = ()
    files: tuple = ()


@dataclass
class Result:
    name: str
    folder: Path
    values: dict = field(default_factory=dict)
    error: str = ""

    @property
    def ok(self):
        return not self.error

    @property
    def log(self):
        return self.folder / "ngspice.log"


def printed(text, name):
    """Every value printed under name, in order, since ngspice's print does not rename a repeated figure; a value that
    is not a number is a RunError."""
    found = []
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() == name:
            if not NUMBER.fullmatch(match[2]):
                raise RunError(f"{name} = {match[2]} is not a number")
            found.append(float(match[2]))
    return found


def read_log(text, expect=()):
    """{name: value} of the 'name = number' lines, or RunError for anything that voids the run."""
    if errors := [line.strip() for line in text.splitlines() if ERROR.search(line)]:
        raise RunError(f"ngspice: {errors[0][:200]}")
    if failed := [match[1] or match[2] for match in map(FAILED_MEASURE.match, text.splitlines()) if match]:
        raise RunError(f"measure {failed[0]} failed")
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        if not NUMBER.fullmatch(word):
            raise RunError(f"{name} = {word} is not a number")
        number = float(word)
        if not math.isfinite(number):
            raise RunError(f"{name} = {word} is not finite")
        values[name] = number
    if missing := [name for name in expect if name.lower() not in values]:
        raise RunError(f"the log has no value of {', '.join(missing)}")
    return values


def _one(run, folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(run.deck)
    result = Result(run.name, folder)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        result.error = "ngspice is not on PATH"
        return result
    text = done.stdout + done.stderr
    result.log.write_text(text)
    try:
        result.values = read_log(text, run.expect)
        if done.returncode != 0:
            raise RunError(f"ngspice exit code {done.returncode}")
        if missing := [name for name in run.files if not (folder / name).is_file()]:
            raise RunError(f"ngspice wrote no {', '.join(missing)}")
    except RunError as error:
        result.error = f"{error}; see {result.log}"
    return result


def run(runs, folder, workers=None, limit=MAX_RUNS, progress=None):
    """Run each deck in folder/NAME, workers at a time; returns results in the order given.

    A batch of more than limit runs is refused before anything starts.
    """
    runs = list(runs)
    names = [one.name for one in runs]
    if len(runs) > limit:
        raise RunError(f"{len(runs)} runs is more than the limit of {limit}")
    if len(set(names)) != len(names) or not all(re.fullmatch(r"[\w.+-]+", name) for name in names):
        raise RunError("each run needs a name of its own, of letters, digits and _ . + -")
    workers = workers or os.cpu_count() or 1
    folder = Path(folder)
    report = progress or (lambda line: print(line, file=sys.stderr, flush=True))
    results = []
    if workers == 1:
        for count, one in enumerate(runs, 1):
            results.append(_one(one, folder / one.name))
            _tell(report, count, len(runs))
        return results
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_one, one, folder / one.name) for one in runs]
        for count, future in enumerate(futures, 1):
            results.append(future.result())
            _tell(report, count, len(runs))
    return results


def _tell(report, count, total):
    if total >= 10 and (count % 10 == 0 or count == total):
        report(f"ngspice runs: {count} of {total} done")


def failures(results):
    return [result for result in results if not result.ok]


def require(results):
    """The results, or RunError naming every failed run and its log."""
    if failed := failures(results):
        lines = "\n".join(f"  {result.name}: {result.error}" for result in failed)
        raise RunError(f"{len(failed)} of {len(results)} runs failed:\n{lines}")
    return results
