"""Attempts on the reference's matching: resized copies of tempo_ref, drawn and extracted, through
the runs that ref_drift_mismatch and ref_startup rest on."""
import argparse
import importlib.util
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from design import links, refarea, refdesign, refdrive, refsettle, simruns, table
from tempo import records
from tempo.corners import ROOT

CONFIG = ROOT / "signoff" / "jolt_tempo.toml"
CORE_CONFIG = ROOT / "signoff" / "tempo_ref.toml"
LAYOUT = ROOT / "layout" / "tempo_ref.py"
CORNERS = ("tt", "slow", "fast")
SOURCES = ("pmos", "nmos", "pnp", "head", "body")
TAU_POINTS = (("slow", -40), ("slow", 125), ("fast", -40), ("fast", 125))
SAMPLES = 30
# The larger arrays settle on 30 us or more, so their step runs five times longer than make ref-settle's.
TAU_STOP = 400e-6
LIMIT = refarea.LIMIT
START_LIMIT = 50
# The cell and drawing of today's start-up, before the start-up of c2.
TODAY = "11bc621"
# Pairs whose units are drawn in turn, so that each pair shares one centroid
PAIRS = (("m0", "m1"), ("mp0", "mp1"))
ROW_UNITS = 16


# CELLS
def base(commit=None):
    """Netlist and layout script of tempo_ref, from the working tree or from commit."""
    if commit is None:
        return refdesign.cell_text(), LAYOUT.read_text()
    show = lambda path: subprocess.run(["git", "show", f"{commit}:{path}"], cwd=ROOT, capture_output=True,
                                       text=True, check=True).stdout
    return show("spice/tempo_ref.spice"), show("layout/tempo_ref.py")


def mirror_array(text, parallel, series, width=20.0, length=20.0):
    """MP0 and MP1 as parallel x series arrays of one unit, each its own instance."""
    for name in ("xmp0", "xmp1"):
        text = refarea.array(text, name, parallel, series, width, length)
    return text


def gated(text, net):
    return [line.split()[0] for line in text.splitlines()
            if re.match(r"^x\S+ \S+ (\S+) ", line) and line.split()[2] == net]


def follow(text, factor, drawn=()):
    """Every other gate on vbpc redrawn at factor times its W/L, so that each keeps its share of the
    mirror's current. W and the L bin stay, and the length is split into series units of 20 um or less.
    The families in drawn are already redrawn and stay as they are."""
    kept = re.compile(rf"^({'|'.join(('xmp0', 'xmp1', *drawn))})[a-z]*$")
    for name in sorted(name for name in gated(text, "vbpc") if not kept.match(name)):
        (width, length), = refdesign.devices(text, rf"{name} ")
        total = length / factor
        series = math.ceil(total / 20 - 1e-9)
        text = refdrive.stack(text, name, width, series, round(total / series, 3))
    return text


def r0_length(text):
    return float(re.search(rf"^xr0a .*{refdesign.SEGMENT}", text, re.M).group(1))


def renull(text, spread=0.6):
    """R0's segment length that levels the two ends of the ref bench's read-out at tt, with M1 retuned
    to 1 uA each time. The search starts at the present length, because far from it the loop of a
    resized core can rest at zero."""
    count = len(re.findall(r"^xr0[a-z]+ ", text, re.M))
    start = r0_length(text)

    def tilt(length):
        shaped = refdesign.variant(refdesign.resistor_chain(text, "0", count, length))
        shaped = refdesign.variant(shaped, refdesign.tune_width(shaped))
        _, _, cold, hot = refdesign.ends(*refdesign.temperature_curve(shaped, readout=True))
        return cold - hot, shaped

    low, high = start - spread / 2, start + spread / 2
    (tilt_low, _), (tilt_high, shaped) = tilt(low), tilt(high)
    for _ in range(6):
        if abs(tilt_high) < 5e-4 or tilt_high == tilt_low:
            break
        length = high - tilt_high * (high - low) / (tilt_high - tilt_low)
        length = round(min(max(length, start - 4), start + 4), 2)
        low, tilt_low = high, tilt_high
        high = length
        tilt_high, shaped = tilt(high)
    return shaped


def retuned(text):
    return refdesign.variant(text, refdesign.tune_width(text))


# The start-up of c2 adds a pull on vbp to today's kick. vbp slews from vdd on the 0.5 uA of mns1 into
# its gate load, about 10 us at slow, so mvi pulls it down as well until the copy mvd carries more than
# mvr sinks, a little above its working value.
VBP_PULL = """xmvd vbpdet vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvr vbpdet nrep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmvk vbpdet kick2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmvs vbppull vbpdet vbp vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmvi vbppull nrep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
"""


def vbp_pull(text):
    return text.replace(".ends tempo_ref", VBP_PULL + ".ends tempo_ref")


# VARIANTS
# Every attempt starts from the cell and drawing of TODAY. c1 and c4 keep its start-up.
VARIANTS = {
    "c1": {"a1": (TODAY, lambda text: retuned(refarea.sized(text, "a1"))),
           "a2": (TODAY, lambda text: retuned(refarea.sized(text, "a2")))},
    "c2": {"c2": (TODAY, vbp_pull)},
    "c3": {"c3": (TODAY, lambda text: vbp_pull(renull(follow(refarea.array(mirror_array(text, 2, 3), "xmp2", 1, 3,
                                                                           20.0), 2 / 3, drawn=("xmp2",)))))},
    "c4": {"c4": (TODAY, lambda text: renull(refdrive.pair(follow(mirror_array(text, 1, 3, 14.14, 18.86), 1 / 4),
                                                           2)))},
}
SHAPES = {
    "a1": "ref-area a1: MP0, MP1 2x2 W20 L20; M0, M1 2x6 L20; MP2 1x2 W20",
    "a2": "ref-area a2: MP0, MP1 3x3 W20 L20; M0, M1 2x6 L20; MP2 3x3 W10",
    "c2": "the present cell with a pull on vbp added to the start-up",
    "c3": "c2 (the vbp pull) with MP0, MP1 as 2 parallel x 3 series W20 L20 units (6x today's area, W/L 2/3), MP2 as 3 series "
          "units of the same kind, the other gates on vbpc lengthened to keep their shares, dR re-nulled at tt",
    "c4": "b2 (two-unit M0, M1 stacks) with MP0, MP1 as 3 series W14.14 L18.86 units (W/L 1/4, 2x today's area), "
          "the other gates on vbpc lengthened to keep their shares, dR re-nulled at tt, today's start-up, since "
          "the vbp pull of c2 lands further off",
}


# DRAWING
def mos_of(text):
    """{name: layout entry} of every MOSFET of the cell, as layout/tempo_ref.py writes them."""
    found = {}
    pattern = re.compile(r"^x(\S+) (\S+) (\S+) (\S+) \S+ sky130_fd_pr__([np])fet_g5v0d10v5 .*?w=(\S+) l=(\S+)(.*)$")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        name, drain, gate, source, kind, w, l, rest = match.groups()
        entry = (kind, float(w), float(l), drain, gate, source)
        copies = re.search(r"\bm=(\d+)", rest)
        found[name] = entry + ((int(copies.group(1)),) if copies else ())
    return found


def family(name, families):
    for stem in families:
        if name == stem or (name.startswith(stem) and name[len(stem):].isalpha() and name[len(stem):].islower()):
            return stem
    return None


def centroid(first, second):
    """Units of two matched families in turn, A B B A A B ..., so that both share one centroid."""
    order = []
    for index, pair in enumerate(zip(first, second)):
        order += list(pair) if index % 2 == 0 else list(pair[::-1])
    return order


def stem_of(name):
    return re.sub(r"[a-z]+$", "", name) if re.search(r"\d[a-z]+$", name) else name


def redrawn(before, after):
    """Families of units whose devices differ between two netlists of the cell."""
    stems = {stem_of(name) for name in list(before) + list(after)}
    stems = {stem for stem in stems if not any(other != stem and family(stem, [other]) for other in stems)}
    members = lambda source, stem: [(name, source[name]) for name in sorted(source) if family(name, [stem]) == stem]
    return sorted(stem for stem in stems if members(before, stem) != members(after, stem))


def redraw_rows(rows, new, changed):
    """The layout's rows with every changed family placed again from the attempt's units."""
    members = lambda stem: sorted(name for name in new if family(name, [stem]) == stem)
    partner = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}
    # A pair is drawn again as a whole when either of its halves changed.
    changed = sorted(set(changed) | {partner[stem] for stem in changed if stem in partner})
    by_length = sorted(changed, key=len, reverse=True)
    placed, result = set(), []
    for row in rows:
        entries, extra = [], []
        for entry in row:
            name = entry.rstrip("*").partition(":")[0]
            stem = family(name, by_length) if entry != "dummy" else None
            if stem is None:
                entries.append(entry)
                continue
            if stem in placed:
                continue
            placed.add(stem)
            units = members(stem)
            if stem in partner:
                placed.add(partner[stem])
                pair = sorted([stem, partner[stem]])
                units = centroid(members(pair[0]), members(pair[1]))
            chunks = [units[index:index + ROW_UNITS] for index in range(0, len(units), ROW_UNITS)]
            entries += chunks[0] if chunks else []
            extra += [["dummy", *chunk, "dummy"] for chunk in chunks[1:]]
        if any(entry != "dummy" for entry in entries):
            result.append(entries)
        result += extra
    # Devices that the drawing never had go into rows of their own, one device type a row.
    drawn_names = {entry.rstrip("*").partition(":")[0] for row in result for entry in row}
    for kind in ("n", "p"):
        added = [name for stem in changed for name in members(stem)
                 if name not in drawn_names and new[name][0] == kind]
        if added:
            result.append(added)
    return result


def load_layout(source, folder):
    """layout/tempo_ref.py, or its text at another commit, as a fresh module."""
    path = Path(folder) / "layout_script.py"
    path.write_text(source)
    spec = importlib.util.spec_from_file_location(f"tempo_ref_layout_{abs(hash(str(path)))}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def drawn(text, before, source, folder):
    """The attempt's cell drawn by the layout script, whose devices and resistors the attempt changed
    from the netlist before are taken from text."""
    module = load_layout(source, folder)
    new = mos_of(text)
    changed = redrawn(mos_of(before), new)
    module.ROWS[:] = redraw_rows(module.ROWS, new, changed)
    for name in [name for name in module.MOS if family(name, changed)]:
        del module.MOS[name]
    module.MOS.update({name: entry for name, entry in new.items() if family(name, changed)})
    for chain, (w, length, segments, stack, first, last) in list(module.RESISTORS.items()):
        found = refdesign.devices(text, rf"x{chain}[a-z]+ ")
        if len(found) != segments:
            raise ValueError(f"{chain}: {len(found)} segments in the cell, {segments} in the drawing")
        module.RESISTORS[chain] = (w, found[0][1], segments, stack, first, last)
    gds = Path(folder) / "tempo_ref.gds"
    module.main(gds)
    return module, gds


# RUNS
def printed(lines, bench):
    """{where: figures} of a bench's printed lines."""
    found = {}
    for line in lines:
        if line.startswith(f"{bench} ") and ": " in line:
            where, values = records.bench_figures(line)
            if values is None:
                raise RuntimeError(f"unread line: {line}")
            found[where] = values
    return found


def refstart(config, folder, jobs):
    figures = {}
    for corner in CORNERS:
        lines = simruns.simulate(config, "refstart", corner, folder / corner, jobs=jobs)
        if "signoff sim failed" in lines[-1]:
            raise RuntimeError(lines[-1])
        figures.update(printed(lines, "refstart"))
    if len(figures) != 4 * len(CORNERS):
        raise RuntimeError(f"refstart printed {len(figures)} points, {4 * len(CORNERS)} expected")
    return figures


def ref_rows(config, folder, jobs):
    rows = refarea.bench_rows(config, "tt", SAMPLES, folder / "tt", jobs)
    rows += refarea.bench_rows(config, "slow,fast", 0, folder / "corners", min(jobs, 2))
    samples = np.array(refarea.pick(rows, "ref_drift_mismatch"))
    if samples.size != SAMPLES:
        raise RuntimeError(f"{samples.size} of {SAMPLES} samples gave a drift")
    drift = {corner: refarea.pick(rows, "ref_drift", corner)[0] for corner in CORNERS}
    line = max(refarea.pick(rows, "ref_line"))
    return samples, drift, line


def with_links(module, gds, folder):
    """Drift of the extracted attempt at each corner, with and without its resistor links."""
    config = table.folder_config(CORE_CONFIG, folder, "core_drawn.toml", layout=gds)
    extracted = folder / "core_extract"
    links.sim(config, "tt", extracted)
    netlist = (extracted / "netlists" / "tempo_ref.spice").read_text()
    joined = folder / "links"
    joined.mkdir(parents=True, exist_ok=True)
    (joined / "tempo_ref.spice").write_text(links.add_links(netlist, links.links(module), module))
    path = links.config(joined)
    return {corner: links.sim(path, corner, joined / corner)["drift_ppm"] for corner in CORNERS}


def tilts(text, jobs):
    with ThreadPoolExecutor(jobs) as pool:
        found = dict(zip(SOURCES, pool.map(lambda source: refdrive.tilt_per_sigma(text, source), SOURCES)))
    found["total"] = math.sqrt(sum(value ** 2 for value in found.values()))
    return found


def taus(text, jobs):
    with ThreadPoolExecutor(jobs) as pool:
        values = pool.map(lambda point: refsettle.loop_tau(text, *point, stop=TAU_STOP) * 1e6, TAU_POINTS)
    return dict(zip(TAU_POINTS, values))


def run_variant(name, commit, shape, folder, jobs):
    before, source = base(commit)
    text = shape(before)
    folder.mkdir(parents=True, exist_ok=True)
    table.write_cells(folder, CONFIG, text)
    module, gds = drawn(text, before, source, folder)
    schematic = table.folder_config(CONFIG, folder, "schematic.toml")
    extracted = table.folder_config(CONFIG, folder, "extracted.toml", layout=gds)
    result = {"text": text, "gds": gds, "tilt": tilts(text, jobs), "tau": taus(text, jobs)}
    for netlist, config in (("schematic", schematic), ("extracted", extracted)):
        result[netlist] = {"start": refstart(config, folder / f"refstart_{netlist}", jobs),
                           "ref": ref_rows(config, folder / f"ref_{netlist}", jobs)}
    result["links"] = with_links(module, gds, folder)
    return result


# RECORD
def describe(name, result):
    text = result["text"]
    lines = [f"## {name}: {SHAPES[name]}",
             *records.provenance(layout=result["gds"], netlist=Path(result["gds"]).with_name("tempo_ref.spice"),
                                 codes="24 (80 units, the read-out of the ref and refstart benches)"),
             f"sizes {name} m1_unit_um {refdesign.m1_width(text):.3f} r0_segment_um {r0_length(text):.2f} "
             f"mp0_area_um2 {refarea.area_of(text, 'xmp0'):.0f} m0_area_um2 {refarea.area_of(text, 'xm0'):.0f}",
             f"tilt_per_sigma {name} " + " ".join(f"{source} {value:.0f}" for source, value in result["tilt"].items()),
             f"tau_us {name} " + " ".join(f"{corner}_{temp} {value:.2f}" for (corner, temp), value in result["tau"].items())]
    for netlist in ("schematic", "extracted"):
        samples, drift, line = result[netlist]["ref"]
        lines.append(f"ref {name} {netlist} drift_tt {drift['tt']:.1f} drift_slow {drift['slow']:.1f} "
                     f"drift_fast {drift['fast']:.1f} line_max_pct_v {line:.3f} samples {samples.size} "
                     f"min {samples.min():.1f} max {samples.max():.1f} above_{LIMIT} {int((samples > LIMIT).sum())}")
    lines.append(f"links {name} extracted " + " ".join(f"drift_{corner} {value:.1f}"
                                                       for corner, value in result["links"].items()))
    for netlist in ("schematic", "extracted"):
        for where, values in sorted(result[netlist]["start"].items()):
            lines.append(f"refstart {name} {netlist} {where.replace(' ', '_')} settle_us {values['settle_us']:.2f} "
                         f"landing_pct {values['landing_pct']:.2f} land_us {values['land_us']:.2f} "
                         f"ifinal_ua {values['ifinal_ua']:.4f}")
    for netlist in ("schematic", "extracted"):
        samples = result[netlist]["ref"][0]
        lines.append(f"samples {name} {netlist} " + " ".join(f"{value:.1f}" for value in samples))
    return lines


def verdict(name, result):
    """Summary line: the worst of each row that the attempt is judged on."""
    worst = {netlist: max(result[netlist]["ref"][0]) for netlist in ("schematic", "extracted")}
    start = max(values["settle_us"] for netlist in ("schematic", "extracted")
                for values in result[netlist]["start"].values())
    landing = max(values["landing_pct"] for netlist in ("schematic", "extracted")
                  for values in result[netlist]["start"].values())
    drift = max(max(result[netlist]["ref"][1].values()) for netlist in ("schematic", "extracted"))
    drift = max(drift, max(result["links"].values()))
    met = worst["schematic"] <= LIMIT and worst["extracted"] <= LIMIT and start <= START_LIMIT and drift <= 150
    return (f"summary {name} mismatch_worst_schematic {worst['schematic']:.1f} mismatch_worst_extracted "
            f"{worst['extracted']:.1f} refstart_worst_us {start:.2f} landing_worst_pct {landing:.2f} "
            f"ref_drift_worst {drift:.1f} tilt_total {result['tilt']['total']:.0f} "
            f"tau_worst_us {max(result['tau'].values()):.2f} {'meets' if met else 'misses'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("attempt", choices=sorted(VARIANTS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--runs", default="build/attempts")
    args = parser.parse_args(argv)
    out = ROOT / "doc" / "runs" / f"ref_attempt_{args.attempt}.txt"
    lines = [f"# generated by python3 -m design.refattempts {args.attempt} (make ref-{args.attempt})",
             f"# commit {records.commit()}",
             "# tilt_per_sigma: ppm/C of tilt for one sigma of each pair at tt, 3.3 V, schematic, and their sum in "
             "quadrature; tau_us: the loop's step response into vg (make ref-settle), schematic",
             f"# ref: the ref bench (signoff sim), nominal drift at each corner and {SAMPLES} fixed-seed tt samples; "
             "links: the core bench on the extracted attempt with every resistor link added (make ref-links)",
             "# refstart: every condition of ref_startup, with the landing error and its time after the ramp",
             "# summary: worst figures over both netlists, 'meets' when ref_drift_mismatch, ref_startup and "
             "ref_drift hold on both"]
    summaries = []
    for name, (commit, shape) in VARIANTS[args.attempt].items():
        result = run_variant(name, commit, shape, ROOT / args.runs / name, args.jobs)
        lines += describe(name, result)
        summaries.append(verdict(name, result))
        print(summaries[-1], flush=True)
    records.write(out, lines + summaries, echo=False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
