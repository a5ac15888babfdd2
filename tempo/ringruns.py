"""Recorded runs of the ring alone: period against vdd, and against a forced vring."""
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tempo.run import assemble
from tempo.spice import read_values

FIGURES = ["period_us", "duty_pct", "idd_ua", "ibias_ua", "vring_v"]
SUPPLIES = [3.0, 3.3, 4.0, 5.0]
RAILS = [2.1, 2.2, 2.3, 2.4, 2.5, 2.6, 2.7]


def simulate(job):
    deck, corner, vdd, params, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(assemble(deck, corner, vdd=vdd, params=params))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    return read_values(log, FIGURES)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=["supply", "rail"])
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--runs", default="build/runs")
    parser.add_argument("--out", default="doc/runs")
    args = parser.parse_args(argv)

    jobs, labels = [], []
    for corner in args.corners.split(","):
        if args.run == "supply":
            for vdd in SUPPLIES:
                folder = Path(args.runs) / f"ring_alone_{corner}_{vdd:g}"
                jobs.append(("benches/ring_alone.sp", corner, vdd, [], folder))
                labels.append(f"{corner} {vdd:g}")
        else:
            for rail in RAILS:
                folder = Path(args.runs) / f"ring_vring_{corner}_{rail:g}"
                jobs.append(("benches/ring_vring.sp", corner, 3.3, [f"vring_force={rail:g}"], folder))
                labels.append(f"{corner} {rail:g}")

    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(simulate, jobs))

    if args.run == "supply":
        head = ["# ring alone, tempo_ring and tempo_schmitt on tempo_trim at code 32, schematic",
                "# the corner's process and temperature, vdd as given",
                "# corner vdd_V " + " ".join(FIGURES)]
    else:
        head = ["# ring with vring forced through 1 kohm, code 32, 3.3 V, schematic",
                "# corner vring_force_V " + " ".join(FIGURES)]
    lines = head + [label + " " + " ".join(f"{values[name]:.4f}" for name in FIGURES)
                    for label, values in zip(labels, results)]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    name = "ring_alone.txt" if args.run == "supply" else "ring_vring.txt"
    text = "\n".join(lines) + "\n"
    (out / name).write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
