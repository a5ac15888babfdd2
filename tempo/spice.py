import math
import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


@dataclass
class Run:
    deck: Path
    log: str
    cpu_seconds: float


FAILURES = re.compile(
    r"^\s*(error|fatal)\b.*$|^.*\bfailed!.*$|^.*timestep too small.*$|simulation\(s\) aborted"
    r"|simulation interrupted|^.*IC on non-existent node.*$",
    re.IGNORECASE | re.MULTILINE)
ANALYSIS_TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
VALUE = re.compile(r"^\s*([A-Za-z_][\w().#:,\[\]]*)\s*=\s*(\S+)", re.MULTILINE)


def _cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck, folder, name, temperature=None, excused=None):
    """Run one deck in ngspice batch mode inside folder, keeping deck and log beside each other.

    When temperature is given, every analysis in the log must have run at it. excused(log) may
    return the log less the lines that its caller has checked itself.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    if "SPICE_USERINIT_DIR" not in os.environ:
        # Design runs read the kit's compatibility mode as a signoff bench does, so that an
        # operating point found here is the one that the bench finds.
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")

    before = _cpu_of_children()
    try:
        # Decks include the project's benches as $ROOT/benches/..., also from included files.
        environment = dict(os.environ, ROOT=str(Path(__file__).resolve().parent.parent))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, env=environment)
    except OSError as error:
        raise SimulationError(f"{name}: ngspice did not start: {error}") from None
    cpu = _cpu_of_children() - before
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)

    failure = FAILURES.search(excused(log) if excused else log)
    if failure:
        raise SimulationError(f"{name}: {failure.group(0).strip()}, see {folder / name}.log")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, "
                              f"see {folder / name}.log")
    if temperature is not None:
        found = ANALYSIS_TEMPERATURE.findall(log)
        if not found:
            raise SimulationError(f"{name}: the log names no analysis temperature")
        for value in found:
            if not math.isclose(float(value), float(temperature), abs_tol=1e-6):
                raise SimulationError(f"{name}: analysis ran at {value} C, not {temperature} C")
    return Run(path, log, cpu)


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path} holds {max(len(lines) - 1, 0)} rows, at least 2 needed")

    names = lines[0]
    if len(set(names)) != len(names):
        raise SimulationError(f"{path} repeats a column name: {names}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise SimulationError(f"{path} line {number} has {len(words)} values, "
                                  f"{len(names)} expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SimulationError(f"{path} line {number} is not numeric: "
                                  f"{' '.join(words)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a non-finite value")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_values(log, names):
    """Values printed as 'name = number' (print, meas, echo), the last one of each name."""
    found = {}
    for name, text in VALUE.findall(log):
        try:
            found[name.lower()] = float(text)
        except ValueError:
            continue
    values = {}
    for name in names:
        value = found.get(name.lower())
        if value is None:
            raise SimulationError(f"the log prints no value for {name}")
        if not math.isfinite(value):
            raise SimulationError(f"{name} = {value} is not finite")
        values[name] = value
    return values
