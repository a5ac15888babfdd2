"""Supply events wider than the supply_step row's case, on the whole circuit at the sign-off
corners, and probes at one corner that take the circuit apart to find what moves the period."""
import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from design import simruns
from tempo import bench, loop, measure, records, spice
from tempo.corners import ROOT, load_corners

CONFIG = "signoff/jolt_tempo.toml"
CORNERS = ["tt", "slow", "fast"]
TOLERANCE = 0.05
JUDGED_AFTER = 2e-6
LEAD = 20e-6
WINDOW = 50e-6
SETTLED_PERIODS = 4
IOUT = "i(v.xdut.vprobe_iout)"
FEED = "i(v.xdut.xring.vprobe_feed)"
NBIAS = "v(xdut.nbias)"
VBP = "v(xdut.vbp)"
SAVED = ["v(clk)", "v(vdd)", IOUT, FEED, NBIAS, VBP]


class EventsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Event:
    name: str
    levels: tuple  # supply before the first edge, then after each edge
    gaps: tuple  # from each edge to the next, or to the stop after the last
    edge: float = 10e-9
    temp: float = None  # the corner's own when None
    dip: bool = False  # judged from the return edge, against the level the supply returns to

    def temperature(self, corner):
        return float(corner["temp"] if self.temp is None else self.temp)

    def edges(self):
        return [LEAD + sum(self.gaps[:index]) for index in range(len(self.gaps))]

    def stop(self):
        return LEAD + sum(self.gaps)

    def supply(self):
        points = [(0.0, self.levels[0])]
        for index, start in enumerate(self.edges()):
            points += [(start, self.levels[index]), (start + self.edge, self.levels[index + 1])]
        return "pwl(" + " ".join(f"{time:g} {level:g}" for time, level in points) + ")"


EVENTS = [
    Event("3.0 to 5.0 V in 10 ns and back", (3.0, 5.0, 3.0), (WINDOW, WINDOW)),
    Event("3.0 to 5.0 V in 10 ns and back, -40 C", (3.0, 5.0, 3.0), (WINDOW, WINDOW), temp=-40),
    Event("3.0 to 5.0 V in 10 ns and back, 125 C", (3.0, 5.0, 3.0), (WINDOW, WINDOW), temp=125),
    Event("5.0 to 3.0 V in 10 ns, -40 C", (5.0, 3.0), (WINDOW,), temp=-40),
    Event("dip 3.3 to 2.7 V for 5 us", (3.3, 2.7, 3.3), (5e-6, WINDOW), dip=True),
    Event("dip 3.0 to 2.5 V for 5 us", (3.0, 2.5, 3.0), (5e-6, WINDOW), dip=True),
]


# PROBES AND VARIANTS

def _cell(lines, text, cell):
    try:
        _, _, span = loop.subcircuit(text, cell)
    except loop.NetlistError as error:
        raise EventsError(str(error)) from None
    return span


def probed_cells(cells):
    """The run's cells with the ring's rail feed brought to vring through a probe.

    Every MOSFET in tempo_ring with its drain on vring and its source on vdd counts as feed.
    """
    lines = cells.splitlines()
    start, end = _cell(lines, cells, "tempo_ring")
    moved = 0
    for index in range(start + 1, end):
        words = lines[index].split()
        if len(words) > 5 and words[0][0].lower() == "x" and words[1] == "vring" and words[3] == "vdd":
            words[1] = "feed"
            lines[index] = " ".join(words)
            moved += 1
    if not moved:
        raise EventsError("tempo_ring holds no device from vdd into vring")
    lines.insert(end, "vprobe_feed feed vring 0")
    return "\n".join(lines) + "\n"


def probed_top(top=None):
    """jolt_tempo with a probe between tempo_trim's output and the ring."""
    text = bench.TOP.read_text() if top is None else top
    if text.count(" iout tempo_trim") != 1 or text.count(".ends jolt_tempo") != 1:
        raise EventsError(f"{bench.TOP} no longer holds one tempo_trim on iout")
    text = text.replace(" iout tempo_trim", " itrim tempo_trim")
    return text.replace(".ends jolt_tempo", "vprobe_iout itrim iout 0\n.ends jolt_tempo")


def edit_cell(cells, cell, keep=None, gates=None, added=()):
    """cells with one subcircuit edited.

    keep(line) drops the lines for which it is false, gates maps (device prefix, old net) to a new
    gate net, and added lines go in before .ends. Every gate edit must find a device.
    """
    lines = cells.splitlines()
    start, end = _cell(lines, cells, cell)
    body = lines[start + 1:end]
    if keep:
        body = [line for line in body if keep(line)]
    for (prefix, old), new in (gates or {}).items():
        hits = 0
        for index, line in enumerate(body):
            words = line.split()
            if words and words[0].startswith(prefix) and len(words) > 5 and words[2] == old:
                words[2] = new
                body[index] = " ".join(words)
                hits += 1
        if not hits:
            raise EventsError(f"{cell} holds no {prefix}* with its gate on {old}")
    return "\n".join(lines[:start + 1] + body + list(added) + lines[end:]) + "\n"


def wiring(net=None):
    """keep() that drops tempo_ref's extracted wiring capacitors, all or those on net."""
    def keep(line):
        words = line.lower().split()
        if not words or not words[0].startswith("cw"):
            return True
        return net is not None and net not in words[1:3]
    return keep


def held(before):
    """Variants that hold one part of the bias at its value before the event."""
    nbias, vsg = before[NBIAS], before["vsg"]
    stages = {("xnstarve", "nbias"): "nbias_held", ("xnleg", "nbias"): "nbias_held"}
    feed = {("xcopysense", "nbias"): "nbias_held", ("xfeed", "vbp"): "vbp_held"}
    return {
        "ring stages on a held nbias": lambda cells: edit_cell(
            cells, "tempo_ring", gates=stages, added=[f"vhold nbias_held vss {nbias:.6g}"]),
        "rail feed on a held nbias and vbp": lambda cells: edit_cell(
            cells, "tempo_ring", gates=feed,
            added=[f"vhold nbias_held vss {nbias:.6g}", f"vholdp vdd vbp_held {vsg:.6g}"]),
    }


FIXED_VARIANTS = {
    "tempo_ref without its wiring capacitance": lambda cells: edit_cell(cells, "tempo_ref", keep=wiring()),
    "without the wiring capacitance on vbpc": lambda cells: edit_cell(cells, "tempo_ref", keep=wiring("vbpc")),
    "without the wiring capacitance on vg": lambda cells: edit_cell(cells, "tempo_ref", keep=wiring("vg")),
    "3 pF added from vbpc to vdd": lambda cells: edit_cell(cells, "tempo_ref", added=["cadded vbpc vdd 3p"]),
    "3 pF from vbpc to vdd and 1 pF from vg to vss": lambda cells: edit_cell(
        cells, "tempo_ref", added=["cadded vbpc vdd 3p", "cadded2 vg vss 1p"]),
}
# RC from tempo_ref's vbp to the trim mirror and the feed, its capacitor to vdd: (ohms, farads)
FILTERS = {"vbp through 1 Mohm with 5 pF to vdd": (1e6, 5e-12),
           "vbp through 2 Mohm with 5 pF to vdd": (2e6, 5e-12)}
PROBED_EVENTS = (0, 3)


def filtered_top(ohms, farads):
    text = bench.TOP.read_text()
    old = "xref vdd vss vbp vbc tempo_ref"
    if text.count(old) != 1:
        raise EventsError(f"{bench.TOP} no longer holds '{old}' once")
    return text.replace(old, f"xref vdd vss vbp_core vbc tempo_ref\nrfilter vbp_core vbp {ohms:g}\n"
                             f"cfilter vbp vdd {farads:g}")


# DECKS

def event_deck(setting, code, event, temp, top=None):
    return (bench.preamble(f"jolt_tempo supply event at code {code}: {event.name}, {temp:g} C",
                           setting.header, setting.netlist, event.levels[0], top=False)
            + probed_top(top) + "\n" + bench.pins(code, event.supply())
            + ".ic v(xdut.xring.stage1)=0\n\n"
            + bench.control(temp, f"tran {bench.MAX_STEP:g} {event.stop():g} 0 {bench.MAX_STEP:g}",
                            "event.txt", SAVED))


def startup_deck(setting, code, temp, top):
    """The startup bench's deck, on a top level of the caller's."""
    deck = bench.startup_deck(setting, code, setting.vdd, temp)
    include = f".include {bench.TOP}"
    if deck.count(include) != 1:
        raise EventsError("the start-up deck no longer includes the top level once")
    return deck.replace(include, top.rstrip())


# FIGURES

@dataclass
class Figures:
    worst_pct: float
    settle_us: float
    iout_pct: float
    feed_pct: float
    dip_pct: float = None


def window_figures(table, rising, start, judged, end):
    """Figures of one window of a run, from start to end, judged from judged.

    Every period that begins in the window is compared with the settled period, the mean of the
    window's last SETTLED_PERIODS. The worst error is taken over the periods that begin
    JUDGED_AFTER or more after judged. The settle time runs from judged to the rising edge after
    which every period stays within TOLERANCE. The currents' deviations are taken at JUDGED_AFTER
    after judged against their means over the settled periods. Periods that begin between start
    and judged give the dip's own error.
    """
    edges = rising[(rising >= start) & (rising <= end)]
    if edges.size < SETTLED_PERIODS + 2:
        raise measure.ClockFault(f"{max(edges.size - 1, 0)} whole periods of clk between "
                                 f"{start * 1e6:g} and {end * 1e6:g} us")
    periods = np.diff(edges)
    settled = periods[-SETTLED_PERIODS:].mean()
    if end - edges[-1] > 2 * settled or edges[0] - start > 2 * settled:
        raise measure.ClockFault(f"clk missing between {start * 1e6:.1f} and {end * 1e6:.1f} us")
    errors = periods / settled - 1
    begins = edges[:-1]
    judged_errors = errors[begins >= judged + JUDGED_AFTER]
    if not judged_errors.size:
        raise measure.ClockFault(f"no period begins {JUDGED_AFTER * 1e6:g} us after "
                                 f"{judged * 1e6:g} us")
    late = np.flatnonzero((np.abs(errors) > TOLERANCE) & (begins >= judged))
    settle = 0.0 if late.size == 0 else edges[late[-1] + 1] - judged
    inside = errors[(begins >= start) & (begins < judged)]

    time = table["time"]

    def deviation(name):
        final = measure.average(time, table[name], edges[-SETTLED_PERIODS - 1], edges[-1])
        return float((np.interp(judged + JUDGED_AFTER, time, table[name]) / final - 1) * 100)

    return Figures(worst_pct=float(judged_errors[np.argmax(np.abs(judged_errors))] * 100),
                   settle_us=float(settle * 1e6), iout_pct=deviation(IOUT), feed_pct=deviation(FEED),
                   dip_pct=float(inside[np.argmax(np.abs(inside))] * 100) if inside.size else None)


def event_figures(table, event):
    time = table["time"]
    low = min(event.levels)
    # Edges are taken at half the lowest supply, which the clock crosses at every level.
    rising, _ = measure.edges(time, table["v(clk)"], low / 2, 0.1 * low)
    edges, stop = event.edges(), time[-1]
    if event.dip:
        return [window_figures(table, rising, edges[0], edges[-1], stop)]
    ends = edges[1:] + [stop]
    return [window_figures(table, rising, start, start, end) for start, end in zip(edges, ends)]


def before_event(table):
    """nbias and vdd - vbp averaged over the microsecond before the first edge."""
    time = table["time"]
    nbias = measure.average(time, table[NBIAS], LEAD - 1e-6, LEAD)
    vsg = measure.average(time, table["v(vdd)"] - table[VBP], LEAD - 1e-6, LEAD)
    return {NBIAS: nbias, "vsg": vsg}


# RUNS

@dataclass
class Job:
    label: str
    setting: bench.Setting
    code: int
    event: Event
    temp: float
    folder: Path
    top: str = None


def run_event(job):
    try:
        result = spice.run(event_deck(job.setting, job.code, job.event, job.temp, job.top),
                           job.folder, "event", temperature=job.temp)
        table = spice.read_table(job.folder / "event.txt")
        return event_figures(table, job.event), table, result.cpu_seconds, None
    except (spice.SimulationError, measure.MeasureError, EventsError) as error:
        return None, None, 0.0, str(error)


def run_startup(job):
    try:
        result = spice.run(startup_deck(job.setting, job.code, job.temp, job.top), job.folder,
                           "startup", temperature=job.temp)
        table = spice.read_table(job.folder / "startup.txt")
        vdd = job.setting.vdd
        rising, _ = measure.edges(table["time"], table["v(clk)"], vdd / 2, 0.1 * vdd)
        settle = measure.startup_settle(rising, table["time"][-1], 1 / bench.TARGET,
                                        clean=bench.STARTUP_CLEAN_PERIODS)
        return settle * 1e6, result.cpu_seconds, None
    except (spice.SimulationError, measure.MeasureError, EventsError) as error:
        return None, 0.0, str(error)


def signoff_run(corner, folder):
    """Trim code and figure line of the supply-step bench, and that run's header and cells."""
    try:
        values, line, header, cells = simruns.bench_cells(CONFIG, "supplystep", corner, folder)
        simruns.extracted_core(folder)
    except simruns.SimRunError as error:
        raise EventsError(str(error)) from None
    if "code" not in values:
        raise EventsError(f"cannot read '{line}'")
    return int(values["code"]), line, header, cells


def corner_setting(corner_name, header, cells_text, folder):
    corner = load_corners()[corner_name]
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(probed_cells(cells_text))
    return bench.Setting(header, netlist, folder, corner_name, corner["process"], float(corner["vdd"]),
                         float(corner["temp"]), "")


# RECORD

def percent(value):
    return "-" if value is None else f"{value:+.2f}"


def row(corner, code, event, temp, figures, direction):
    name = f"{event.name}{direction}"
    return (f"{corner:5s} {code:4d} {name:46s} {temp:6.0f} {figures.worst_pct:+8.2f} "
            f"{figures.settle_us:8.1f} {figures.iout_pct:+8.1f} {figures.feed_pct:+8.1f} "
            f"{percent(figures.dip_pct):>8s}")


def directions(event):
    if event.dip:
        return [""]
    return [", up" if high > low else ", down"
            for low, high in zip(event.levels[:-1], event.levels[1:])]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--probe-corner", default="slow", help="corner of the probes, or none")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--runs", default="build/runs")
    parser.add_argument("--out", default="doc/runs/supply_events.txt")
    arguments = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(arguments)
    corners = args.corners.split(",")
    probe_corner = None if args.probe_corner == "none" else args.probe_corner
    if probe_corner and probe_corner not in corners:
        parser.error(f"the probe corner {probe_corner} is not among {corners}")

    folder = Path(args.runs).resolve() / "supply_events"
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    started_cpu = usage.ru_utime + usage.ru_stime

    # TRIM AND CELLS, FROM THE ROW'S OWN BENCH
    def prepare(name):
        return name, signoff_run(name, folder / name / "signoff")

    try:
        with ThreadPoolExecutor(args.workers) as pool:
            prepared = dict(pool.map(prepare, corners))
    except EventsError as error:
        print(f"supplyevents: {error}", file=sys.stderr)
        return 1
    settings, codes, lines = {}, {}, {}
    for name, (code, line, header, cells) in prepared.items():
        settings[name] = corner_setting(name, header, cells.read_text(), folder / name)
        codes[name], lines[name] = code, line

    # EVENTS
    # An event at the corner's own temperature repeats the one that names it, so it runs once.
    jobs, seen = [], {}
    for name in corners:
        corner = load_corners()[name]
        for number, event in enumerate(EVENTS):
            temp = event.temperature(corner)
            key = (name, event.levels, event.gaps, event.edge, temp)
            if key in seen:
                continue
            seen[key] = number
            jobs.append(Job(f"{name} {number}", settings[name], codes[name], event, temp,
                            folder / name / f"event{number}"))
    with ThreadPoolExecutor(args.workers) as pool:
        results = dict(zip((job.label for job in jobs), pool.map(run_event, jobs)))
    failed = [f"{label}: {error}" for label, (_, _, _, error) in results.items() if error]

    # PROBES
    probe_lines = []
    if probe_corner and not failed:
        setting, code = settings[probe_corner], codes[probe_corner]
        corner = load_corners()[probe_corner]
        base = setting.netlist.read_text()
        before = before_event(results[f"{probe_corner} 0"][1])
        variants = dict(FIXED_VARIANTS, **held(before))
        probe_jobs = []
        for number, (name, edit) in enumerate(variants.items()):
            netlist = folder / probe_corner / f"variant{number}.spice"
            netlist.write_text(edit(base))
            varied = bench.Setting(setting.header, netlist, setting.folder, setting.corner,
                                   setting.process, setting.vdd, setting.temp, "")
            for event_number in PROBED_EVENTS:
                event = EVENTS[event_number]
                probe_jobs.append(Job(name, varied, code, event, event.temperature(corner),
                                      folder / probe_corner / f"variant{number}_event{event_number}"))
        for number, (name, (ohms, farads)) in enumerate(FILTERS.items()):
            top = filtered_top(ohms, farads)
            for event_number in PROBED_EVENTS:
                event = EVENTS[event_number]
                probe_jobs.append(Job(name, setting, code, event, event.temperature(corner),
                                      folder / probe_corner / f"filter{number}_event{event_number}", top))
        startup_jobs = [Job("as drawn", setting, code, None, setting.temp,
                            folder / probe_corner / "startup", bench.TOP.read_text())]
        for number, (name, (ohms, farads)) in enumerate(FILTERS.items()):
            startup_jobs.append(Job(name, setting, code, None, setting.temp,
                                    folder / probe_corner / f"filter{number}_startup",
                                    filtered_top(ohms, farads)))
        with ThreadPoolExecutor(args.workers) as pool:
            probed = list(pool.map(run_event, probe_jobs))
            started = list(pool.map(run_startup, startup_jobs))

        probe_lines += [
            "",
            f"# PROBES AT {probe_corner.upper()}, CODE {code}",
            "# The same deck on the run's cells with one part changed. Held parts sit at their value",
            f"# in the microsecond before the event (nbias {before[NBIAS]:.4f} V, vdd - vbp "
            f"{before['vsg']:.4f} V).",
            f"{'variant':50s} {'event':36s} {'worst %':>8s} {'settle':>8s} {'iout %':>8s} "
            f"{'feed %':>8s}",
        ]
        base_results = [(EVENTS[number], results[f"{probe_corner} {number}"]) for number in PROBED_EVENTS]
        rows = [("as drawn", event, result) for event, result in base_results]
        rows += [(job.label, job.event, result) for job, result in zip(probe_jobs, probed)]
        for label, event, (figures, _, _, error) in rows:
            if error:
                failed.append(f"{label}, {event.name}: {error}")
                continue
            for direction, item in zip(directions(event), figures):
                probe_lines.append(f"{label:50s} {(event.name + direction)[:36]:36s} "
                                   f"{item.worst_pct:+8.2f} {item.settle_us:8.1f} "
                                   f"{item.iout_pct:+8.1f} {item.feed_pct:+8.1f}")
        probe_lines += ["", f"# START-UP AT {probe_corner.upper()}, {setting.vdd:g} V, "
                            f"{setting.temp:g} C (the startup bench's deck and measure)"]
        for job, (settle, _, error) in zip(startup_jobs, started):
            if error:
                probe_lines.append(f"{job.label:50s} no settled clock: {error}")
            else:
                probe_lines.append(f"{job.label:50s} settles at {settle:.1f} us")

    head = [
        f"# generated by {' '.join(['python3 -m design.supplyevents', *arguments])} (make supply-events)",
        *records.provenance(codes=", ".join(f"{name} {codes[name]}" for name in corners)
                            + " (tempo.bench.trim in the supplystep bench)"),
        f"# signoff sim {CONFIG} supplystep --corner CORNER -j 1, then each event on that run's cells",
        "# with probes on the trim output (iout) and the ring's rail feed, max step "
        f"{bench.MAX_STEP * 1e9:g} ns.",
        *[f"# {lines[name]}" for name in corners],
        f"# worst: period error against the settled period, over periods that begin {JUDGED_AFTER * 1e6:g} us or "
        "more after the edge;",
        f"# settle: time from the edge after which every period stays within {TOLERANCE:.0%}; iout and feed:",
        f"# deviation of the current from its settled value {JUDGED_AFTER * 1e6:g} us after the edge. A dip is judged "
        "from its",
        "# return edge, and 'dip' gives the worst period that began during it. Every edge takes 10 ns.",
        f"{'corner':5s} {'code':>4s} {'event':46s} {'temp C':>6s} {'worst %':>8s} {'settle':>8s} "
        f"{'iout %':>8s} {'feed %':>8s} {'dip %':>8s}",
    ]
    body = []
    for name in corners:
        corner = load_corners()[name]
        for number, event in enumerate(EVENTS):
            temp = event.temperature(corner)
            first = seen[(name, event.levels, event.gaps, event.edge, temp)]
            figures, _, _, error = results[f"{name} {first}"]
            if error:
                body.append(f"{name:5s} {codes[name]:4d} {event.name:46s} failed: {error}")
                continue
            for direction, item in zip(directions(event), figures):
                body.append(row(name, codes[name], event, temp, item, direction))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = usage.ru_utime + usage.ru_stime - started_cpu
    tail = [f"# cpu {total:.0f} s in all, the supplystep benches' trims and steps included"]
    tail += [f"# FAILED {line}" for line in failed]
    records.write(args.out, head + body + probe_lines + [""] + tail)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
