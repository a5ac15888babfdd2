"""Benches run through signoff sim at several corners, and the record that lists their printout."""
import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tempo import records
from tempo.corners import ROOT


class SimRunError(RuntimeError):
    pass


def figures(line):
    """The numbers of a printed figure line, a range 'low..high' giving both ends, or None when an item
    is not a number."""
    _, values = records.bench_figures(line)
    if values is not None:
        return list(values.values())
    numbers = []
    for item in line.partition(": ")[2].split(", "):
        name, equals, text = item.partition("=")
        try:
            numbers += [float(part) for part in text.split("..")] if equals and text.count("..") <= 1 else [None]
        except ValueError:
            return None
        if None in numbers:
            return None
    return numbers


def simulate(config, bench, corner, folder, samples=None, jobs=1):
    """Row and figure lines of one signoff sim, ending in a failure line when the run measured nothing.

    signoff sim also exits 1 when a row is missed, so the exit code alone decides nothing. The run
    fails when it printed no figure at its corner, a figure that is not a finite number, or a row
    that was not measured.
    """
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "-j", str(jobs), "--out", str(folder)]
    if samples is not None:
        command[6:6] = ["--samples", str(samples)]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines()
             if line.startswith("row ") or line.startswith(f"{bench} ")]
    printed = [figures(line) for line in lines if line.startswith(f"{bench} {corner}")]
    finite = printed and all(values is not None and all(map(math.isfinite, values)) for values in printed)
    if not finite or any("not measured" in line for line in lines):
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        lines.append(f"{bench} {corner}: signoff sim failed (exit {result.returncode}): " + " | ".join(tail))
    return lines


def run_and_record(config, corners, benches, runs, out, head, workers=2, samples=None, jobs=1):
    """Every bench at every corner, written to out under head; 1 when any run failed, else 0."""
    work = [(corner, bench) for corner in corners for bench in benches]

    def one(job):
        corner, bench = job
        return simulate(config, bench, corner, Path(runs) / corner / bench, samples, jobs)

    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(one, work))
    body = []
    for (corner, bench), lines in zip(work, results):
        body += [f"## {corner} {bench}"] + lines
    records.write(out, head + body)
    return 1 if any("signoff sim failed" in line for lines in results for line in lines) else 0


def bench_cells(config, bench, corner, folder, jobs=1):
    """Figures, figure line, header and cells of one signoff sim of bench at corner, for a design run
    that goes on from that run's own netlists. jobs None leaves the core count to signoff."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(folder)]
    if jobs is not None:
        command += ["-j", str(jobs)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    line = next((line for line in result.stdout.splitlines() if line.startswith(f"{bench} {corner}:")), None)
    if line is None:
        raise SimRunError(f"signoff sim printed no {bench} figure at {corner} (exit {result.returncode}): "
                          + " | ".join((result.stdout + result.stderr).strip().splitlines()[-3:]))
    _, values = records.bench_figures(line)
    if values is None:
        raise SimRunError(f"cannot read '{line}'")
    run = Path(folder) / "spec" / bench / corner
    header, cells = run / "header.spice", run / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            raise SimRunError(f"signoff left no {path}")
    return values, line, header, cells


def extracted_core(folder):
    """The extracted tempo_ref of a signoff sim's output folder, which must be Magic's netlist."""
    core = Path(folder) / "netlists" / "tempo_ref.spice"
    if not core.is_file():
        raise SimRunError(f"signoff left no {core}")
    if "extracted" not in core.read_text().splitlines()[0]:
        raise SimRunError(f"{core} is not an extracted netlist")
    return core
