"""Overdrive of the reference core's mirror: resized copies of the cell against the mismatch row and the start-up."""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from design import refarea, refdesign, refsettle, table
from tempo import records
from tempo import spice
from tempo.corners import ROOT, load_corners, model_header

# DEVICES ON VBPC
# Every gate on vbpc is redrawn with the same length, so the replica, the vnc feed and the
# start-up sense keep their share of the core current.
MIRROR = ("xmp0", "xmp1")
FOLLOWERS = {"xmp2": 0.5, "xmpn": 0.25, "xmps": 0.1}


def stack(text, name, width, series, length=20):
    """Device name, one instance or a chain name+a, name+b, ..., redrawn as series units."""
    lines = text.splitlines()
    single = re.compile(rf"^{name} ")
    chain = re.compile(rf"^{name}[a-z] ")
    places = [k for k, line in enumerate(lines) if single.match(line)]
    if not places:
        places = [k for k, line in enumerate(lines) if chain.match(line)]
    if not places:
        raise ValueError(f"the cell holds no {name}")
    first, last = lines[places[0]].split(), lines[places[-1]].split()
    drain, gate, source, bulk = first[1], first[2], last[3], first[4]
    kind = re.search(r"sky130_fd_pr__([np]fet)_g5v0d10v5", lines[places[0]]).group(1)
    nodes = [drain] + [f"{name[1:]}s{k}" for k in range(1, series)] + [source]
    units = []
    for position in range(series):
        unit = refarea.device_line(name + (refdesign.chain_name(position) if series > 1 else ""),
                                   nodes[position], gate, nodes[position + 1], bulk, kind, width, length)
        units.append(unit)
    kept = [line for k, line in enumerate(lines) if k not in places]
    kept[places[0]:places[0]] = units
    return "\n".join(kept) + "\n"


def mirror(text, width, series, length=20):
    """MP0 and MP1 as series units, with every other gate on vbpc scaled to its share."""
    for name in MIRROR:
        text = stack(text, name, width, series, length)
    for name, share in FOLLOWERS.items():
        text = stack(text, name, round(width * share, 3), series, length)
    return text


def pair(text, series, length=20):
    """M0 and M1 as series units of their present widths."""
    for name in ("xm0", "xm1"):
        width = refdesign.devices(text, rf"{name}[a-z]+ ")[0][0]
        text = stack(text, name, width, series, length)
    return text


def parallel(text, name, count):
    """Device name as count units in parallel on the same nets, one kit instance with m and mult."""
    pattern = re.compile(rf"^({name} [^$]*?ps=\S+)", re.M)
    if not pattern.search(text):
        raise ValueError(f"the cell holds no {name}")
    return pattern.sub(rf"\1 m={count} mult={count}", text, count=1)


def widen(text, name, width):
    """Device name at another width, with its junctions redrawn."""
    area = round(0.29 * width, 3)
    perimeter = round(2 * width + 0.58, 3)
    pattern = re.compile(rf"^({name} \S+ \S+ \S+ \S+ \S+) w=\S+ (l=\S+) ad=\S+ as=\S+ pd=\S+ ps=\S+", re.M)
    if not pattern.search(text):
        raise ValueError(f"the cell holds no {name}")
    return pattern.sub(rf"\1 w={width:g} \2 ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}", text)


def headroom(text):
    """Room for the mirror's overdrive at slow, 3.0 V, -40 C.

    The PMOS cascodes get four parallel units, which lowers their VSG and so raises the mirror's
    VDS. The vnc diodes MNB1 and MNB2 are widened, which lowers vnc, m0d and m1d, so that MNC0 keeps
    its VDS under the lower vbpc and MPN keeps its own above the higher VDsat.
    """
    for name in ("xmpc0", "xmpc1", "xmpc2"):
        text = parallel(text, name, 4)
    for name in ("xmnb1", "xmnb2"):
        text = widen(text, name, 2)
    return text


# ATTEMPTS
# b1 raises the mirror's overdrive at its present area (W/L 1/4, 400 um2 each).
# b2 adds two-unit NMOS stacks, a third less gate on vg, to win back the loop's speed.
# b3 is b2 with the headroom that its overdrive takes at slow, 3.0 V, -40 C given back.
ATTEMPTS = {
    "b1": lambda text: mirror(text, 10, 2),
    "b2": lambda text: pair(mirror(text, 10, 2), 2),
    "b3": lambda text: headroom(pair(mirror(text, 10, 2), 2)),
}


def gm_over_id(text, corner="slow", temp=-40):
    """gm/Id of MP0's drain-end unit and the least VDS - VDsat of the core's PMOS at one corner."""
    settings = load_corners()[corner]
    probe = "@m.xref.{}.msky130_fd_pr__pfet_g5v0d10v5[{}]"
    head = "xmp0a" if re.search(r"^xmp0a ", text, re.M) else "xmp0"
    head1 = head.replace("xmp0", "xmp1")
    checked = [head, head1, "xmpc0", "xmpc1"]
    lines = [f"mirror overdrive\n{model_header(settings, temp)}{text}", f"vdd vdd 0 {settings['vdd']}",
             "xref vdd 0 vbp vbc tempo_ref", refdesign.unit_load(), ".control", "set num_threads=1",
             f"option temp={temp}", "op", f"echo gmid $&{probe.format(head, 'gm')} $&{probe.format(head, 'id')}"]
    for name in checked:
        lines.append(f"echo margin {name} $&{probe.format(name, 'vds')} $&{probe.format(name, 'vdsat')}")
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        log = spice.run("\n".join(lines) + "\n", folder, "run").log
    found = re.search(r"^gmid (\S+) (\S+)$", log, re.M)
    margins = dict((name, abs(float(vds)) - abs(float(vdsat)))
                   for name, vds, vdsat in re.findall(r"^margin (\S+) (\S+) (\S+)$", log, re.M))
    if not found or len(margins) != len(checked):
        raise spice.SimulationError(f"mirror operating point at {corner}: no figures in the log")
    return float(found.group(1)) / abs(float(found.group(2))), min(margins.values())


def tilt_per_sigma(text, source):
    sigmas = refdesign.pair_sigmas(text)
    tilt = 0
    for sign in (1, -1):
        _, _, cold, hot = refdesign.ends(*refdesign.temperature_curve(refdesign.offset(text, source, sign, sigmas)))
        tilt += sign * (hot - cold) / 2 / 165 * 1e6
    return abs(tilt)


def start_rows(config, out, jobs):
    """Rows of one signoff sim of refstart at the three corners; a missed row is a result here."""
    command = ["signoff", "sim", str(config), "refstart", "--corner", "tt,slow,fast", "-j", str(jobs),
               "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    Path(f"{out}.log").write_text(log)
    verdicts = re.findall(r"^row ref_startup, (met|missed)\b", log, re.M)
    if result.returncode not in (0, 1) or len(verdicts) != 1 or (result.returncode == 1) != (verdicts[0] == "missed"):
        raise RuntimeError(f"{' '.join(command)} exited with {result.returncode}, see {out}.log")
    return refarea.read_rows(out)


def main(argv=None):
    args = table.arguments(argv, __doc__, ATTEMPTS, "build/drive", "doc/runs/ref_drive.txt")
    head = ["# generated by python3 -m design.refdrive (make ref-drive), which runs every attempt; "
            "python3 -m design.refdrive NAME reruns one and keeps the others' lines",
            "# core copies on the schematic, M1 retuned to 1 uA at tt and 27 C; every gate on vbpc redrawn "
            "with the mirror's unit so that each keeps its share",
            "# mirror: MP0 and MP1 as series units (W x L um), pair: units in each of M0 and M1; "
            "gm_id and margin (least VDS - VDsat of MP0, MP1 and their cascodes) at slow, 3.0 V, -40 C",
            "# tilt: ppm/C for one sigma of the pair, tt; tau: loop step into vg (us) at slow -40 and 125 C",
            "# ref bench: drift at tt, slow, fast, 30 tt samples (min, max, count above 300); refstart: "
            "worst settle_us at each corner, both temperatures and ramps",
            "# attempt mirror pair area_mp_um2 m1_unit_um gm_id margin_V tilt_pmos tilt_nmos tau_-40 tau_125 "
            "drift_tt drift_slow drift_fast mismatch_min mismatch_max above_300 start_tt start_slow start_fast"]
    head.insert(1, records.provenance(layout=None)[0])
    record = table.Attempts(ROOT / args.out, head, args.attempts)
    for attempt in args.attempts:
        folder = ROOT / args.runs / attempt
        text = ATTEMPTS[attempt](refdesign.cell_text())
        width = refdesign.tune_width(text)
        text = refdesign.variant(text, width)
        table.write_cells(folder, refarea.CONFIG, text)
        config = refarea.schematic_config(folder)

        gm_id, margin = gm_over_id(text)
        tilts = [tilt_per_sigma(text, source) for source in ("pmos", "nmos")]
        taus = [refsettle.loop_tau(text, "slow", temp) * 1e6 for temp in (-40, 125)]
        rows = refarea.bench_rows(config, "tt", 30, folder / "tt", args.jobs)
        rows += refarea.bench_rows(config, "slow,fast", 0, folder / "corners", min(args.jobs, 2))
        starts = start_rows(config, folder / "start", args.jobs)
        samples = np.array(refarea.pick(rows, "ref_drift_mismatch"))
        drifts = [refarea.pick(rows, "ref_drift", corner)[0] for corner in ("tt", "slow", "fast")]
        start = [max(refarea.pick(starts, "ref_startup", corner)) for corner in ("tt", "slow", "fast")]

        units = refdesign.devices(text, r"xmp0[a-z]? ")
        shape = f"{len(units)}x{units[0][0]:g}x{units[0][1]:g}"
        stacks = len(refdesign.devices(text, r"xm0[a-z]+ "))
        record.add(f"{attempt} {shape} {stacks} {refarea.area_of(text, 'xmp0'):.0f} {width:.3f} {gm_id:.2f} "
                   f"{margin:.3f} {tilts[0]:.0f} {tilts[1]:.0f} {taus[0]:.2f} {taus[1]:.2f} "
                   + " ".join(f"{value:.1f}" for value in drifts)
                   + f" {samples.min():.1f} {samples.max():.1f} {int((samples > refarea.LIMIT).sum())} "
                   + " ".join(f"{value:.1f}" for value in start))
        (folder / "samples.txt").write_text("\n".join(f"{value:.2f}" for value in samples) + "\n")
    record.write()
    return 0


if __name__ == "__main__":
    sys.exit(main())
