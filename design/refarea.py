"""Area of the reference core's matched pairs: resized copies of the cell run through the ref bench."""
import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from design import refdesign, table
from tempo import records
from tempo.corners import ROOT

CONFIG = ROOT / "signoff" / "jolt_tempo.toml"
LIMIT = 300

# ARRAYS OF THE CORE PAIRS
# name: drain, gate, source, bulk, device, unit width
PAIRS = {
    "xm0": ("m0d", "vg", "s0", "vss", "nfet", 8.3),
    "xm1": ("m1d", "vg", "s1", "vss", "nfet", None),
    "xmp0": ("p0", "vbpc", "vdd", "vdd", "pfet", 20.0),
    "xmp1": ("p1", "vbpc", "vdd", "vdd", "pfet", 20.0),
    "xmp2": ("p2", "vbpc", "vdd", "vdd", "pfet", 20.0),
}


def device_line(name, drain, gate, source, bulk, kind, width, length=20):
    area = round(0.29 * width, 3)
    perimeter = round(2 * width + 0.58, 3)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_g5v0d10v5 w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def array(text, name, parallel, series, width=None, length=20):
    """The cell with device name, one instance or a chain, redrawn as series positions of parallel units.

    Every unit is its own instance, so each keeps its own mismatch draw and LVS sees the drawn devices.
    """
    lines = text.splitlines()
    pattern = re.compile(rf"^{name}[a-z]* ")
    places = [k for k, line in enumerate(lines) if pattern.match(line)]
    if not places:
        raise ValueError(f"the cell holds no {name}")
    terminals = [lines[k].split() for k in places]
    sources = {fields[3] for fields in terminals} - {fields[1] for fields in terminals}
    drains = {fields[1] for fields in terminals} - {fields[3] for fields in terminals}
    if len(sources) != 1 or len(drains) != 1:
        raise ValueError(f"{name} is not one device or one chain")
    drain, gate, source, bulk = drains.pop(), terminals[0][2], sources.pop(), terminals[0][4]
    kind = re.search(r"sky130_fd_pr__([np]fet)_g5v0d10v5", lines[places[0]]).group(1)
    if width is None:
        width = PAIRS[name][5] if PAIRS.get(name, (None,) * 6)[5] is not None else refdesign.m1_width(text)
    prefix = name[1:] + "s"
    nodes = [drain] + [f"{prefix}{k}" for k in range(1, series)] + [source]
    units = []
    for position in range(series):
        for column in range(parallel):
            units.append(device_line(f"{name}{refdesign.chain_name(position * parallel + column)}",
                                     nodes[position], gate, nodes[position + 1], bulk, kind, width, length))
    kept = [line for k, line in enumerate(lines) if k not in places]
    kept[places[0]:places[0]] = units
    return "\n".join(kept) + "\n"


def area_of(text, name):
    return sum(w * l for w, l in refdesign.devices(text, rf"{name}[a-z]* "))


# ATTEMPTS
# Each keeps W/L of every device: M0 8.3/60, M1 M times that, MP0 and MP1 20/20, MP2 half of MP0.
# a2 draws MP2 from W10 units, because W/L 1/2 at L60 cannot be made of W20 units.
ATTEMPTS = {
    "a1": {"xm0": (2, 6), "xm1": (2, 6), "xmp0": (2, 2), "xmp1": (2, 2), "xmp2": (1, 2)},
    "a2": {"xm0": (2, 6), "xm1": (2, 6), "xmp0": (3, 3), "xmp1": (3, 3), "xmp2": (3, 3, 10.0)},
}


def sized(text, attempt):
    for name, (parallel, series, *width) in ATTEMPTS[attempt].items():
        text = array(text, name, parallel, series, width=width[0] if width else None)
    return text


def schematic_config(folder):
    """The models configuration with the schematic core, reading the cells from folder."""
    return table.folder_config(CONFIG, folder, "schematic.toml")


def bench_rows(config, corners, samples, out, jobs):
    """Rows of values.csv from one signoff sim of the ref bench, as (row, where, value).

    signoff sim exits with 1 when a row is missed. That is a result here, so it is let through
    when every row line says met or missed and nothing else failed.
    """
    command = ["signoff", "sim", str(config), "ref", "--corner", corners, "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    Path(f"{out}.log").write_text(log)
    rows = [line for line in log.splitlines() if line.startswith("row ")]
    verdict = re.compile(r", (met|missed)\b")
    judged = rows and all(verdict.search(line) for line in rows)
    missed = any(verdict.search(line).group(1) == "missed" for line in rows) if judged else False
    if result.returncode != 0 and not (result.returncode == 1 and judged and missed):
        raise RuntimeError(f"{' '.join(command)} exited with {result.returncode}, see {out}.log")
    return read_rows(out)


def read_rows(out):
    path = out / "spec" / "values.csv"
    if not path.is_file():
        raise RuntimeError(f"signoff sim wrote no {path}")
    with path.open() as handle:
        return [(row["row"], row["where"], float(row["value"])) for row in csv.DictReader(handle)]


def pick(rows, name, corner=None):
    values = [value for row, where, value in rows if row == name and (corner is None or where.startswith(corner))]
    if not values:
        raise RuntimeError(f"no {name} figure{'' if corner is None else ' at ' + corner} in the run")
    return values


def prepare(attempt, folder):
    """Sized cell, M1 retuned to 1 uA at tt and 27 C, written beside copies of the other cells."""
    text = sized(refdesign.cell_text(), attempt)
    width = refdesign.tune_width(text)
    text = refdesign.variant(text, width)
    table.write_cells(folder, CONFIG, text)
    return text, width


def main(argv=None):
    args = table.arguments(argv, __doc__, ATTEMPTS, "build/area", "doc/runs/ref_area.txt")
    head = ["# generated by python3 -m design.refarea (make ref-area), which runs every attempt; "
            "python3 -m design.refarea NAME reruns one and keeps the others' lines",
            "# core pairs as series and parallel arrays of L20 units, W/L of each device kept, M1 unit "
            "retuned to 1 uA at tt and 27 C; ref bench on the schematic core (signoff sim), nominal at tt, "
            "slow and fast, 30 mismatch samples at tt",
            "# attempt m0 m1 mp0 mp1 mp2 (parallel x series of W um) area_m0_m1_mp0_mp1_um2 m1_unit_um "
            "sigma_nmos_mV sigma_pmos_mV drift_tt drift_slow drift_fast line_max_pct_v "
            "mismatch_min mismatch_max above_300"]
    head.insert(1, records.provenance(layout=None)[0])
    record = table.Attempts(args.out, head, args.attempts)
    for attempt in args.attempts:
        folder = ROOT / args.runs / attempt
        text, width = prepare(attempt, folder)
        config = schematic_config(folder)
        sigmas = refdesign.pair_sigmas(text)
        rows = bench_rows(config, "tt", 30, folder / "tt", args.jobs)
        rows += bench_rows(config, "slow,fast", 0, folder / "corners", min(args.jobs, 2))
        samples = np.array(pick(rows, "ref_drift_mismatch"))
        drifts = {corner: pick(rows, "ref_drift", corner)[0] for corner in ("tt", "slow", "fast")}
        line = max(pick(rows, "ref_line"))
        shapes = " ".join(f"{parallel}x{series}x{width_of(text, name):g}"
                          for name, (parallel, series, *_) in ATTEMPTS[attempt].items())
        areas = "/".join(f"{area_of(text, name):.0f}" for name in ("xm0", "xm1", "xmp0", "xmp1"))
        record.add(f"{attempt} {shapes} {areas} {width:.3f} {sigmas['nmos'] * 1e3:.3f} "
                   f"{sigmas['pmos'] * 1e3:.3f} {drifts['tt']:.1f} {drifts['slow']:.1f} {drifts['fast']:.1f} "
                   f"{line:.3f} {samples.min():.1f} {samples.max():.1f} {int((samples > LIMIT).sum())}")
        (folder / "samples.txt").write_text("\n".join(f"{value:.2f}" for value in samples) + "\n")
    record.write()
    return 0


def width_of(text, name):
    return refdesign.devices(text, rf"{name}[a-z]* ")[0][0]


if __name__ == "__main__":
    sys.exit(main())
