"""VDS - VDsat of every MOSFET in the running whole circuit, at each corner's trimmed code and at
codes 0 and 63."""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tempo import bench, measure, records, spice
from tempo import trim as trimming
from tempo.corners import ROOT, leaf_netlist, load_corners, model_header

CELLS = {"tempo_ref": "xref", "tempo_trim": "xtrim", "tempo_ring": "xring",
         "tempo_schmitt": "xschmitt"}
DEVICE = re.compile(r"^(x\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np])fet_g5v0d10v5 ",
                    re.MULTILINE)
# The ring's stages and the Schmitt trigger switch, trim switches and inverters work in triode,
# and the start-up devices are off once the core runs, so a margin means nothing for them.
ROLES = [
    ("switching", re.compile(r"^x[pn](in|starve)\d|^x[pn](held|heldbar|shift|shiftbar|out)$"
                             r"|^x[pn](keep|keepstarve|starve0|starve1|in)$")),
    ("switch", re.compile(r"^x(select|dump|inverter)")),
    ("start-up", re.compile(r"^xm(l|k)")),
]


# Classes in the order of the current's path. A device that none of them names goes into its
# cell's "other" class, so that a new device is still judged.
CLASSES = [
    ("tempo_ref", "core mirror", r"^xmp[0-2]$"),
    ("tempo_ref", "core p cascode", r"^xmpc[0-2]$"),
    ("tempo_ref", "core n cascode", r"^xmnc[01]$"),
    ("tempo_ref", "core pair", r"^xm[01][a-z]$"),
    ("tempo_ref", "replica diode", r"^xmnd[a-z]$"),
    ("tempo_ref", "vbp sink", r"^xmns1[a-z]$|^xmnsc1$"),
    ("tempo_ref", "vbp diode", r"^xmpu\d+$"),
    ("tempo_ref", "vbp diode cascode", r"^xmpuc\d+$"),
    ("tempo_ref", "cascode bias", r"^xmns2[a-z]$|^xmpb\d$|^xmpn$|^xmnb\d$"),
    ("tempo_ref", "start-up", r"^xm(l|k|ps$|sd$)"),
    ("tempo_trim", "mirror", r"^x(mirror|third)_"),
    ("tempo_trim", "cascode", r"^xcascode_"),
    ("tempo_trim", "switch", r"^x(select|dump|inverter)"),
    ("tempo_ring", "bias", r"^x(nbias|nleg|pbias)$"),
    ("tempo_ring", "rail feed", r"^x(copy|copysense|copydiode|feed)$"),
    ("tempo_ring", "shunt", r"^xshunt[pn]$"),
    ("tempo_ring", "stage", r"^x[pn](in|starve)\d$"),
    ("tempo_schmitt", "trigger", r"^x"),
]
CODES = (0, 63)
# the architecture's least margin; a device below it is listed at the end
LOW_MARGIN = 0.05


def role(instance):
    for name, pattern in ROLES:
        if pattern.match(instance):
            return name
    return ""


def device_class(cell, instance):
    for owner, name, pattern in CLASSES:
        if owner == cell and re.match(pattern, instance):
            return name
    return "other"


CIRCUIT = """
vsupply vdd 0 {vdd}
xref vdd 0 vbp vbc tempo_ref
xtrim vdd 0 vbp vbc {pins} iout tempo_trim
xring vdd 0 vbp vbc iout osc vring nbias pbias tempo_ring
xschmitt vdd 0 vring nbias pbias osc clk tempo_schmitt
cload clk 0 100f
.ic v(xring.stage1)=0
"""
# The margins are taken over the last 20 us of the run, after the start, where the ring runs.
# An operating point would rest the stages at their balanced point, where all five draw the
# starving current at once and pull vring down, which no running ring does.
STOP_US = 60
WINDOW_US = 20


def devices():
    """(cell, instance, polarity) of every 5 V MOSFET in the leaf cells."""
    found = []
    for cell in CELLS:
        text = (ROOT / "spice" / f"{cell}.spice").read_text()
        found += [(cell, match.group(1), match.group(6)) for match in DEVICE.finditer(text)]
    return found


def stack_members():
    """Instances that sit under another device of a series stack, on the same gate.

    A stack works as one long device, so only its drain-end member needs a margin.
    """
    members = set()
    for cell in CELLS:
        text = (ROOT / "spice" / f"{cell}.spice").read_text()
        found = [match.groups()[:4] for match in DEVICE.finditer(text)]
        sources = {(gate, source) for _, _, gate, source in found}
        members |= {(cell, name) for name, drain, gate, _ in found if (gate, drain) in sources}
    return members


def probe(cell, instance, polarity, name):
    return f"@m.{CELLS[cell]}.{instance}.msky130_fd_pr__{polarity}fet_g5v0d10v5[{name}]"


def deck(corner, temp, vdd, code):
    if not (isinstance(code, int) and 0 <= code <= 63):
        raise ValueError(f"trim code {code!r} is not a whole number from 0 to 63")
    pins = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(6))
    lines = [f"* whole circuit operating point, code {code}", model_header(corner, temp, vdd),
             leaf_netlist(), CIRCUIT.replace("{pins}", pins), ".control", "set num_threads=1"]
    listed = devices()
    for cell, instance, polarity in listed:
        lines.append(f"save {probe(cell, instance, polarity, 'vds')} "
                     f"{probe(cell, instance, polarity, 'vdsat')} "
                     f"{probe(cell, instance, polarity, 'id')}")
    # Two rising clk edges inside the window show that the ring runs, and a failed meas stops the run.
    lines += ["save i(vsupply) v(vring) v(clk)", f"tran 40n {STOP_US}u uic",
              "if $sim_status ne 0", "  echo headroom: transient failed", "  quit 1", "end",
              f"meas tran clk_second when v(clk)={vdd / 2:g} rise=2 from={STOP_US - WINDOW_US}u",
              f"meas tran supply avg i(vsupply) from={STOP_US - WINDOW_US}u to={STOP_US}u",
              f"meas tran vring_v avg v(vring) from={STOP_US - WINDOW_US}u to={STOP_US}u",
              "let idd_ua = -supply * 1e6", "echo idd_ua = $&idd_ua"]
    for index, (cell, instance, polarity) in enumerate(listed):
        vds, vdsat = probe(cell, instance, polarity, "vds"), probe(cell, instance, polarity, "vdsat")
        lines.append(f"let m{index} = abs({vds}) - abs({vdsat})")
        lines.append(f"let c{index} = abs({probe(cell, instance, polarity, 'id')})")
        lines.append(f"meas tran d{index}_margin min m{index} from={STOP_US - WINDOW_US}u "
                     f"to={STOP_US}u")
        lines.append(f"meas tran d{index}_id avg c{index} from={STOP_US - WINDOW_US}u "
                     f"to={STOP_US}u")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), listed


def trimmed_code(name, folder):
    """The code that the project's trim search picks at the corner's process, 3.3 V and 27 C, on the
    same schematic cells as the headroom runs."""
    corner = load_corners()[name]
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(model_header(corner))
    netlist.write_text(leaf_netlist())
    setting = bench.Setting(header, netlist, folder, name, corner["process"], corner["vdd"],
                            corner["temp"], "")
    code, clocks = bench.trim(setting)
    return code, clocks[code].frequency


def operating_point(job):
    """Margins, currents and supply figures of one corner and code."""
    name, code, folder = job
    corner = load_corners()[name]
    text, listed = deck(corner, corner["temp"], corner["vdd"], code)
    run = spice.run(text, folder, "headroom", corner["temp"])
    names = ["idd_ua", "vring_v"] + [f"d{index}_{kind}" for index in range(len(listed))
                                     for kind in ("margin", "id")]
    values = spice.read_values(run.log, names)
    stacked = stack_members()
    devices = []
    for index, (cell, instance, polarity) in enumerate(listed):
        note = role(instance) or ("stack" if (cell, instance) in stacked else "")
        devices.append((cell, device_class(cell, instance), instance, values[f"d{index}_margin"],
                        values[f"d{index}_id"] * 1e9, note))
    return values["idd_ua"], values["vring_v"], devices


def worst_by_class(devices):
    """Least margin of every class over its judged devices: unmarked and above 1 nA."""
    worst = {}
    for cell, kind, instance, margin, current, note in devices:
        if note or current <= 1.0:
            continue
        key = (cell, kind)
        if key not in worst or margin < worst[key][1]:
            worst[key] = (instance, margin, current)
    order = [(cell, kind) for cell, kind, _ in CLASSES]
    return sorted(worst.items(), key=lambda item: (order.index(item[0])
                                                    if item[0] in order else len(order), item[0]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="slow,fast,tt")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--runs", default="build/runs")
    parser.add_argument("--out", default="doc/runs/headroom.txt")
    arguments = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(arguments)

    runs = Path(args.runs).resolve() / "headroom"
    corners = args.corners.split(",")
    try:
        with ThreadPoolExecutor(args.workers) as pool:
            trims = list(pool.map(lambda name: trimmed_code(name, runs / f"trim_{name}"), corners))
    except (bench.BenchError, spice.SimulationError, measure.MeasureError,
            trimming.TrimError) as error:
        print(f"headroom: trim search failed: {error}", file=sys.stderr)
        return 1
    cases = []
    for name, (code, _) in zip(corners, trims):
        cases += [(name, code, "trimmed")] + [(name, other, "") for other in CODES if other != code]
    jobs = [(name, code, runs / f"{name}_code{code}") for name, code, _ in cases]
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(operating_point, jobs))

    table = load_corners()
    codes = ", ".join(f"{name} {code} ({frequency / 1e3:.2f} kHz)"
                      for name, (code, frequency) in zip(corners, trims))
    head = [
        f"# generated by {' '.join(['python3 -m design.headroom', *arguments])} (make headroom)",
        *records.provenance(layout=None,
                            codes=f"each corner's own from the trim search at 3.3 V and 27 C on "
                                  f"these cells, {codes}; and 0 and 63"),
        f"# whole circuit, schematic, the corner's process, vdd and temperature, running ring, "
        f"last {WINDOW_US} us of {STOP_US} us",
        "# margin: least |VDS| - |VDsat| over the window, in mV; id: mean drain current, in nA",
        "# each class gives its worst device among those above 1 nA. Switching stages, trim "
        "switches, start-up",
        "# devices and the lower members of series stacks are left out, so the ring's stages, "
        "the trim switches",
        "# and the Schmitt trigger have no row",
        "# corner code cell class margin_mV device id_nA",
    ]
    body, low = [], []
    for (name, code, label), (idd, vring, devices) in zip(cases, results):
        corner = table[name]
        body.append(f"## {name} code {code}{' (trimmed)' if label else ''}: {corner['process']}, "
                    f"{corner['vdd']:g} V, {corner['temp']:g} C; idd {idd:.2f} uA, "
                    f"vring {vring:.3f} V")
        for (cell, kind), (instance, margin, current) in worst_by_class(devices):
            body.append(f"{name:<5} {code:2d} {cell:<14} {kind:<18} {margin * 1000:7.0f} "
                        f"{instance:<14} {current:9.2f}")
            if margin < LOW_MARGIN:
                low.append(f"# {name} code {code}: {cell} {instance} ({kind}) "
                           f"{margin * 1000:.0f} mV at {current:.1f} nA")
        worst = min(((margin, cell, instance) for cell, _, instance, margin, current, note
                     in devices if not note and current > 1.0), default=None)
        if worst is None:
            print(f"headroom: no judged device at {name} code {code}", file=sys.stderr)
            return 1
        body.append(f"# worst at {name} code {code}: {worst[1]} {worst[2]}, "
                    f"{worst[0] * 1000:.0f} mV")
    tail = [f"# below {LOW_MARGIN * 1000:.0f} mV:"] + (low or ["# none"])
    records.write(args.out, head + body + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
