"""Transistor-level records for the datasheet plots, on the models configuration's netlists."""
import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from tempo import bench, measure, records, spice
from tempo.corners import ROOT, expand_includes, load_corners, model_header

CONFIG = "signoff/jolt_tempo.toml"
CORNERS = ("tt", "slow", "fast")
SUPPLIES = (3.0, 3.5, 4.0, 4.5, 5.0)
WAVE_POINTS = 301
# Each sweep stops half a step past its end, because ngspice drops the last point when the
# accumulated steps overshoot it by rounding.
HOT_STEP = 3.5  # 28 steps from 27 to 125 C
COLD_STEP = 3.35  # 20 steps from 27 to -40 C
NETLIST = "tempo_ref extracted from its layout, tempo_trim, tempo_ring and tempo_schmitt schematic"


class RecordError(RuntimeError):
    pass


# SIGNOFF SIM

def signoff_sim(bench_name, corners, at, out, jobs, read=False):
    """Command, CPU seconds and the figures that bench_name printed at each point, keyed by
    signoff's name of the point.

    signoff sim exits with 1 when a row is missed, which is a result here, so exit 1 is let
    through and every point must still have printed its figures. With read, the log of the
    last run is read again and the CPU time is unknown.
    """
    folder = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    command = ["signoff", "sim", CONFIG, bench_name, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", str(folder)]
    for name, values in at.items():
        command.append(f"--at={name}={','.join(f'{value:g}' for value in values)}")
    log_path = Path(f"{out}.log")
    cpu = None
    if read:
        if not log_path.is_file():
            raise RecordError(f"missing {log_path}, so there is no run to read")
        log = log_path.read_text()
        cpu = bench_cpu(out / "spec" / bench_name)
    else:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        log = result.stdout + result.stderr
        log_path.write_text(log)
        if result.returncode not in (0, 1):
            raise RecordError(f"{' '.join(command)} exited with {result.returncode}, see {log_path}")

    points = {}
    pattern = re.compile(rf"^{re.escape(bench_name)} [^:]+: .+$", re.MULTILINE)
    for line in pattern.findall(log):
        where, figures = records.bench_figures(line)
        if figures is None:
            raise RecordError(f"{bench_name} at {where}: unreadable figures, see {log_path}")
        points[where] = figures

    strangers = [where for where in points if where.split()[0] not in corners]
    if strangers:
        raise RecordError(f"{log_path} holds points at corners not asked for: {', '.join(strangers)}")
    expected = len(corners) * int(np.prod([len(values) for values in at.values()]))
    if len(points) != expected:
        raise RecordError(f"{' '.join(command)} printed figures at {len(points)} of {expected} "
                          f"points, see {log_path}")
    return " ".join(command), cpu, points


def bench_cpu(folder):
    """CPU seconds of every transient that a command bench reported in its logs, or None."""
    # The trim's summary line repeats the CPU of its own transients, so it is left out.
    pattern = re.compile(r"^(?!trim \S+:).*, cpu ([0-9.]+) s$", re.MULTILINE)
    found = [float(value) for log in folder.glob("*/command.log")
             for value in pattern.findall(log.read_text())]
    return sum(found) if found else None


def cpu_text(cpu):
    return "cpu not recorded" if cpu is None else f"cpu {cpu:.0f} s"


def condition(where, name):
    match = re.search(rf"\b{name}=(\S+)", where)
    if not match:
        raise RecordError(f"point {where!r} names no {name}")
    return float(match.group(1))


def run_folder(out, bench_name, corner):
    """The one run folder of bench_name at corner inside a signoff sim output."""
    found = sorted(path for path in (out / "spec" / bench_name).glob(f"{corner}*")
                   if path.is_dir() and (path / "cells.spice").is_file())
    if len(found) != 1:
        raise RecordError(f"{len(found)} run folders of {bench_name} at {corner} under {out}, "
                          "one expected")
    return found[0]


# FREQUENCY AGAINST SUPPLY

def trim_line(out, corner):
    """The codes that the clock bench's trim measured at corner, from the command log of its first point."""
    folders = sorted(path for path in (out / "spec" / "clock").glob(f"{corner}_*") if path.is_dir())
    if not folders:
        raise RecordError(f"no clock run folder at {corner} under {out}")
    measured = {}
    for line in (folders[0] / "command.log").read_text().splitlines():
        match = re.match(r"trim_code(\d+): code \d+, 3.3 V, 27 C, (\S+) kHz", line)
        if match:
            measured[int(match.group(1))] = float(match.group(2))
    if not measured:
        raise RecordError(f"the clock bench's log at {corner} names no trimmed code")
    found = ", ".join(f"code {code} {khz:.3f} kHz ({(khz / 250 - 1) * 100:+.2f}%)"
                      for code, khz in sorted(measured.items()))
    return f"# trim at {corner}, 3.3 V, 27 C: {found}"


def supply(args):
    out = args.runs / "freq_supply"
    command, cpu, points = signoff_sim("clock", CORNERS, {"vdd": SUPPLIES, "temp": [27]}, out,
                                       args.jobs, args.read)
    again = " --read" if args.read else ""
    lines = [f"# generated by python3 -m design.sheetruns supply{again} (make freq-supply): "
             f"{command}, {cpu_text(cpu)}",
             *records.provenance(codes="each corner's own trim, in the code column"),
             f"# whole circuit, {NETLIST}; each corner's process and passives, trimmed at 3.3 V "
             "and 27 C, then measured at 27 C",
             "corner,vdd,temp_c,code,freq_khz,freq_err_pct,duty_pct,idd_ua"]
    lines[3:3] = [trim_line(out, corner) for corner in CORNERS]
    for corner in CORNERS:
        chosen = sorted((condition(where, "vdd"), figures) for where, figures in points.items()
                        if where.split()[0] == corner)
        for vdd, figures in chosen:
            lines.append(f"{corner},{vdd:g},27,{int(figures['code'])},{figures['freq_khz']:g},"
                         f"{figures['freq_err_pct']:g},{figures['duty_pct']:g},"
                         f"{figures['idd_ua']:g}")
    records.write(args.out / "freq_supply.csv", lines)


# START-UP WAVEFORM

def startup(args):
    out = args.runs / "startup"
    command, cpu, points = signoff_sim("startup", ["tt"], {"temp": [27]}, out, 1)
    (where, figures), = points.items()
    code = int(figures["code"])
    folder = run_folder(out, "startup", "tt")
    corner = load_corners()["tt"]
    setting = bench.Setting(folder / "header.spice", folder / "cells.spice", out / "wave", "tt",
                            corner["process"], corner["vdd"], 27.0, "")

    # The bench's own deck saves clk alone, so the same circuit is run again with vring and
    # the supply saved as well.
    deck = (bench.preamble(f"jolt_tempo start-up waveform at code {code}", setting.header,
                           setting.netlist, setting.vdd)
            + "\n" + bench.pins(code, f"pwl(0 0 {bench.RAMP:g} {{vdd}})") + "\n"
            + bench.control(setting.temp, f"tran {bench.MAX_STEP:g} {bench.STARTUP_LENGTH:g} 0 "
                            f"{bench.MAX_STEP:g} uic", "wave.txt",
                            ["v(clk)", "v(vdd)", "v(xdut.vring)"]))
    result = spice.run(deck, setting.folder, "wave", temperature=setting.temp)
    table = spice.read_table(setting.folder / "wave.txt")
    time = table["time"]
    rising, falling = measure.edges(time, table["v(clk)"], setting.vdd / 2, 0.1 * setting.vdd)
    settle = measure.startup_settle(rising, time[-1], 1 / bench.TARGET,
                                    clean=bench.STARTUP_CLEAN_PERIODS)

    grid = np.linspace(0, time[-1], WAVE_POINTS)
    head = [f"# generated by python3 -m design.sheetruns startup (make startup-wave): {command}, "
            f"{cpu_text(cpu)}, then the same deck at code {code} with vdd and vring saved "
            f"(startup/wave/wave.sp in the run folder, cpu {result.cpu_seconds:.0f} s)",
            *records.provenance(codes=f"{code}, the startup bench's own trim at tt"),
            f"# whole circuit from zero, 10 us supply ramp, tt, 3.3 V, 27 C, {NETLIST}; "
            f"settle_us {figures['settle_us']:.2f} from the startup bench, "
            f"{settle * 1e6:.2f} from this waveform"]
    wave = head + ["time_us,vdd_v,vring_v"]
    wave += [f"{moment * 1e6:.3f},{vdd:.4f},{vring:.4f}" for moment, vdd, vring in
             zip(grid, np.interp(grid, time, table["v(vdd)"]),
                 np.interp(grid, time, table["v(xdut.vring)"]))]
    records.write(args.out / "startup_wave.csv", wave, echo=False)

    edges = head + ["edge,time_us"]
    edges += sorted((f"{'rise' if kind else 'fall'},{moment * 1e6:.4f}" for kind, moments in
                     ((True, rising), (False, falling)) for moment in moments),
                    key=lambda line: float(line.split(",")[1]))
    records.write(args.out / "startup_clk.csv", edges, echo=False)
    print("\n".join(head))


# REFERENCE CURRENT AGAINST TEMPERATURE

def sweep_deck(corner, cells):
    text = (ROOT / "benches" / "ref.sp").read_text().splitlines()
    circuit = [line for line in text[1:text.index(".control")] if line.strip() != ".end"]
    return "\n".join([
        f"* reference current against temperature, {corner['name']}",
        model_header(corner).rstrip(),
        f".include {cells}",
        expand_includes("\n".join(circuit)),
        ".control",
        "set num_threads=1",
        "optran 1 1 1 0 0 0",
        "op",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"dc temp 27 {125 + HOT_STEP / 2:g} {HOT_STEP:g}",
        "wrdata hot.txt i(vsense)",
        f"dc temp 27 {-40 - COLD_STEP / 2:g} {-COLD_STEP:g}",
        "wrdata cold.txt i(vsense)",
        ".endc",
        ".end",
    ]) + "\n"


def reference(args):
    out = args.runs / "ref_temp"
    command, cpu, points = signoff_sim("ref", CORNERS, {}, out, args.jobs)
    corners = load_corners()
    lines = [f"# generated by python3 -m design.sheetruns ref (make ref-temp): {command} "
             f"({cpu_text(cpu)}) for the cells and the drift figures, then a DC temperature sweep "
             "of the ref bench's "
             f"circuit in steps of {HOT_STEP:g} C up and {COLD_STEP:g} C down at each corner's supply "
             "(ref_temp/sweep_CORNER in the run folder)",
             *records.provenance(codes="24 (80 units, the ref bench's read-out)"),
             "# tempo_ref extracted from its layout, with the trim mirror's 80-unit read-out and the "
             "ring's fixed rail feed as load (benches/refload.sp); iref is the read-out over 2"]
    rows = []
    for name in CORNERS:
        corner = corners[name]
        cells = run_folder(out, "ref", name) / "cells.spice"
        folder = out / f"sweep_{name}"
        result = spice.run(sweep_deck(corner, cells), folder, "sweep")
        sweeps = [spice.read_table(folder / part) for part in ("hot.txt", "cold.txt")]
        temps = np.concatenate([sweep[list(sweep)[0]] for sweep in sweeps])
        currents = np.concatenate([sweep["i(vsense)"] for sweep in sweeps]) / 2
        temps, unique = np.unique(np.round(temps, 6), return_index=True)
        currents = currents[unique]
        if temps[0] > -39.99 or temps[-1] < 124.99:
            raise RecordError(f"sweep at {name} spans {temps[0]:g} to {temps[-1]:g} C, "
                              "not -40 to 125 C")
        drift = measure.box_drift(temps, currents)
        bench_drift = points[name]["drift_ppm"]
        lines.append(f"# {name}: {corner['vdd']:g} V, drift_ppm {bench_drift:.2f} from the ref "
                     f"bench, {drift:.2f} from this sweep, cpu {result.cpu_seconds:.0f} s")
        rows += [f"{name},{corner['vdd']:g},{temp:g},{current * 1e6:.6f}"
                 for temp, current in zip(temps, currents)]
    records.write(args.out / "ref_temp.csv", lines + ["corner,vdd,temp_c,iref_ua"] + rows,
                  echo=False)
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["supply", "startup", "ref"])
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--runs", type=Path, default=Path("build/runs-datasheet"))
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "runs")
    parser.add_argument("--read", action="store_true",
                        help="supply only: read the log of the last run instead of running")
    args = parser.parse_args(argv)
    args.runs = (ROOT / args.runs).resolve()
    try:
        {"supply": supply, "startup": startup, "ref": reference}[args.record](args)
    except (RecordError, spice.SimulationError, measure.MeasureError, bench.BenchError) as error:
        print(f"sheetruns {args.record}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
