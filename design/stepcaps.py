"""The supply-step bench at one corner with the extracted core's wiring capacitance taken
apart, to find the nodes that set its period error."""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from design import simruns
from tempo import bench, loop, measure, records, spice
from tempo.corners import ROOT, load_corners

CONFIG = "signoff/jolt_tempo.toml"
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
VG = "v(xdut.xref.vg)"
# The vg figures are read over the first 2 us after each step and 10 us after it.
JUMP_WINDOW = 2e-6


def pair(*nets):
    wanted = set(nets)
    return lambda first, second: {first, second} == wanted


def touching(net):
    return lambda first, second: net in (first, second)


# (name, capacitors removed, capacitors added, core) for each run
VARIANTS = [
    ("extracted", None, [], "extracted"),
    ("no wiring capacitance", lambda first, second: True, [], "extracted"),
    ("without every capacitor on vbpc", touching("vbpc"), [], "extracted"),
    ("without every capacitor on vg", touching("vg"), [], "extracted"),
    ("without vbpc-vg", pair("vbpc", "vg"), [], "extracted"),
    ("without vbpc-vss", pair("vbpc", "vss"), [], "extracted"),
    ("without vbpc-sense", pair("vbpc", "sense"), [], "extracted"),
    ("vbpc-vss, vbpc-vg and vbpc-sense moved to vbpc-vdd",
     lambda first, second: any(pair("vbpc", net)(first, second) for net in ("vss", "vg", "sense")),
     [("vbpc", "vdd", ("vss", "vg", "sense"))], "extracted"),
    ("schematic", None, [], "schematic"),
    ("schematic with vbpc-vss, vbpc-vg and vbpc-sense",
     None, [("vbpc", "vss", ("vss",)), ("vbpc", "vg", ("vg",)), ("vbpc", "sense", ("sense",))],
     "schematic"),
]


class StepCapsError(RuntimeError):
    pass


def subcircuit_span(lines, cell):
    try:
        _, _, span = loop.subcircuit("\n".join(lines), cell)
    except loop.NetlistError as error:
        raise StepCapsError(str(error)) from None
    return span


def capacitors(lines):
    """(line index, first net, second net, farads) of every capacitor in lines."""
    found = []
    for index, line in enumerate(lines):
        match = CAPACITOR.match(line)
        if match:
            try:
                value = float(match.group(3))
            except ValueError:
                raise StepCapsError(f"capacitor value {match.group(3)!r} is not a number") from None
            found.append((index, match.group(1).lower(), match.group(2).lower(), value))
    return found


def variant_netlist(cells, remove, add, core):
    """The run's cells with the capacitors of its extracted tempo_ref edited, or with the
    schematic tempo_ref and capacitors added to it.

    Each added capacitor sums the extracted ones between its first net and any of its source
    nets. Every removal and source must find at least one capacitor.
    """
    lines = cells.splitlines()
    start, end = subcircuit_span(lines, "tempo_ref")
    extracted = lines[start + 1:end]
    wiring = capacitors(extracted)
    if not wiring:
        raise StepCapsError("the run's tempo_ref holds no capacitors, so it is not extracted")
    body = extracted
    if core == "schematic":
        if remove:
            raise StepCapsError("capacitors can only be removed from the extracted core")
        schematic = (ROOT / "spice" / "tempo_ref.spice").read_text().splitlines()
        low, high = subcircuit_span(schematic, "tempo_ref")
        body = schematic[low + 1:high]
    if remove:
        dropped = {index for index, first, second, _ in wiring if remove(first, second)}
        if not dropped:
            raise StepCapsError("no capacitor matches the removal")
        body = [line for index, line in enumerate(body) if index not in dropped]
    for number, (net, other, sources) in enumerate(add):
        total = sum(value for _, first, second, value in wiring
                    if net in (first, second) and ({first, second} - {net}) & set(sources))
        if total <= 0:
            raise StepCapsError(f"no extracted capacitance between {net} and {sources}")
        body.append(f"cadded{number} {net} {other} {total:.6g}")
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n"


def vg_figures(time, vg, steps, stop):
    """Largest excursion of vg from its settled value in the first JUMP_WINDOW after each step,
    and what is left of it 10 us after the step, both in volts with their signs.

    The settled value is the mean over the last microsecond before the next step or the stop.
    """
    time, vg = measure._waveform(time, vg)
    ends = list(steps[1:]) + [stop]
    figures = []
    for step, end in zip(steps, ends):
        if not (time[0] <= step and end <= time[-1] and step + 10e-6 < end - 1e-6):
            raise measure.MeasureError(f"step at {step:g} s does not fit the run")
        settled = vg[(time >= end - 1e-6) & (time <= end)].mean()
        window = (time >= step) & (time <= step + JUMP_WINDOW)
        if not np.any(window):
            raise measure.MeasureError(f"no points within {JUMP_WINDOW:g} s of the step")
        deviation = vg[window] - settled
        jump = deviation[np.argmax(np.abs(deviation))]
        left = np.interp(step + 10e-6, time, vg) - settled
        figures.append((float(jump), float(left)))
    return figures


def run_variant(job):
    name, setting, code, folder = job
    deck = bench.step_deck(setting, code, setting.temp)
    for old, new in (("save v(clk)", f"save v(clk) {VG}"),
                     ("supplystep.txt v(clk)", f"supplystep.txt v(clk) {VG}")):
        if deck.count(old) != 1:
            raise StepCapsError(f"the step deck no longer holds '{old}' once")
        deck = deck.replace(old, new)
    result = spice.run(deck, folder, "supplystep", temperature=setting.temp)
    table = spice.read_table(folder / "supplystep.txt")
    rising, _ = measure.edges(table["time"], table["v(clk)"], bench.STEP_LOW / 2,
                              0.1 * bench.STEP_LOW)
    errors = measure.step_errors(rising, bench.STEP_TIMES, table["time"][-1],
                                 delay=bench.STEP_DELAY, settled=bench.STEP_SETTLED_PERIODS)
    vg = vg_figures(table["time"], table[VG], bench.STEP_TIMES, table["time"][-1])
    return name, errors, vg, result.cpu_seconds


def signoff_run(corner, folder):
    """Trim code, figure line and the run's own header, cells and extracted core netlist."""
    try:
        values, line, header, cells = simruns.bench_cells(CONFIG, "supplystep", corner, folder, jobs=None)
        core = simruns.extracted_core(folder)
    except simruns.SimRunError as error:
        raise StepCapsError(str(error)) from None
    if "code" not in values:
        raise StepCapsError(f"cannot read '{line}'")
    return int(values["code"]), line, [header, cells, core]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--runs", default="build/runs")
    parser.add_argument("--out", default="doc/runs/step_caps.txt")
    arguments = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(arguments)

    folder = Path(args.runs).resolve() / "step_caps"
    try:
        code, line, (header, cells, core) = signoff_run(args.corner, folder / "signoff")
    except StepCapsError as error:
        print(f"stepcaps: {error}", file=sys.stderr)
        return 1
    corner = load_corners()[args.corner]
    jobs = []
    for number, (name, remove, add, kind) in enumerate(VARIANTS):
        netlist = folder / f"variant{number}.spice"
        netlist.write_text(variant_netlist(cells.read_text(), remove, add, kind))
        setting = bench.Setting(header, netlist, folder / f"variant{number}", args.corner,
                                corner["process"], corner["vdd"], corner["temp"], "")
        jobs.append((name, setting, code, folder / f"variant{number}"))
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(run_variant, jobs))

    lines = [
        f"# generated by {' '.join(['python3 -m design.stepcaps', *arguments])} (make step-caps)",
        *records.provenance(codes=f"{code}, the supplystep bench's own trim"),
        f"# signoff sim {CONFIG} supplystep --corner {args.corner}, then its step deck at code "
        f"{code} on that run's cells with tempo_ref's capacitors edited",
        f"# {line}",
        "# rise and fall: worst period error from 10 us after the 3.0 to 5.0 V step and back;",
        "# vg jump: largest move of vg from its settled value within 2 us of the step; vg at 10 us:",
        "# what is left of it 10 us after the step",
        f"{'netlist':58s} {'rise %':>8s} {'fall %':>8s} {'vg jump up':>11s} {'at 10 us':>9s} "
        f"{'vg jump down':>13s} {'at 10 us':>9s}",
    ]
    for name, (rise, fall), ((jump_up, left_up), (jump_down, left_down)), _ in results:
        lines.append(f"{name:58s} {rise:+8.2f} {fall:+8.2f} {jump_up * 1e3:+9.1f}mV "
                     f"{left_up * 1e3:+7.1f}mV {jump_down * 1e3:+11.1f}mV {left_down * 1e3:+7.1f}mV")
    records.write(args.out, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
