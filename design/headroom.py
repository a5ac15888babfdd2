"""VDS - VDsat of every MOSFET in the running whole circuit, at one corner."""
import argparse
import re
import sys
from pathlib import Path

from tempo import records, spice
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


def role(instance):
    for name, pattern in ROLES:
        if pattern.match(instance):
            return name
    return ""

CIRCUIT = """
vsupply vdd 0 {vdd}
xref vdd 0 vbp vbc tempo_ref
xtrim vdd 0 vbp vbc 0 0 0 0 0 vdd iout tempo_trim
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


def deck(corner, temp, vdd):
    lines = ["* whole circuit operating point, code 32", model_header(corner, temp, vdd),
             leaf_netlist(), CIRCUIT, ".control", "set num_threads=1"]
    listed = devices()
    for cell, instance, polarity in listed:
        lines.append(f"save {probe(cell, instance, polarity, 'vds')} "
                     f"{probe(cell, instance, polarity, 'vdsat')} "
                     f"{probe(cell, instance, polarity, 'id')}")
    lines += ["save i(vsupply) v(vring)", f"tran 40n {STOP_US}u uic",
              "if $sim_status ne 0", "  echo headroom: transient failed", "  quit 1", "end",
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--runs", default="build/runs")
    parser.add_argument("--out", default="doc/runs/headroom.txt")
    args = parser.parse_args(argv)

    corner = load_corners()[args.corner]
    temp = corner["temp"] if args.temp is None else args.temp
    vdd = corner["vdd"] if args.vdd is None else args.vdd
    text, listed = deck(corner, temp, vdd)
    run = spice.run(text, Path(args.runs) / f"headroom_{args.corner}", "headroom", temp)
    names = ["idd_ua", "vring_v"] + [f"d{index}_{name}" for index in range(len(listed))
                                     for name in ("margin", "id")]
    values = spice.read_values(run.log, names)

    rows, worst = [], None
    stacked = stack_members()
    for index, (cell, instance, polarity) in enumerate(listed):
        margin = values[f"d{index}_margin"]
        current = values[f"d{index}_id"] * 1e9
        note = role(instance) or ("stack" if (cell, instance) in stacked else "")
        rows.append(f"{cell:<14} {instance:<16} {polarity} {margin:8.3f} {current:9.2f} {note}")
        if not note and current > 1.0 and (worst is None or margin < worst[0]):
            worst = (margin, cell, instance)

    head = [
        f"# generated by python3 -m design.headroom --corner {args.corner} (make headroom)",
        f"# whole circuit, schematic, code 32, {args.corner} process, {temp:g} C, {vdd:g} V, "
        f"running ring, last {WINDOW_US} us of {STOP_US} us; idd {values['idd_ua']:.2f} uA, "
        f"vring {values['vring_v']:.3f} V",
        "# margin: least |VDS| - |VDsat| over the window, in V; id: mean drain current, in nA",
        "# switching stages, trim switches, start-up devices and the lower members of series stacks",
        "# are marked and left out of the worst",
        "# cell instance type margin_V id_nA",
    ]
    tail = [f"# worst conducting device (id above 1 nA): {worst[1]} {worst[2]}, "
            f"VDS - VDsat = {worst[0] * 1000:.0f} mV"] if worst else []
    records.write(args.out, head + rows + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
