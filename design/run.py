"""Run a bench deck outside sign-off, at one corner of the locked table."""
import argparse
import subprocess
import sys
from pathlib import Path

from tempo.corners import ROOT, expand_includes, leaf_netlist, load_corners, model_header


def assemble(deck, corner_name, temp=None, vdd=None, seed=None, params=(), cells_dir=None):
    corner = load_corners()[corner_name]
    lines = Path(deck).read_text().splitlines(keepends=True)
    title, body = lines[0], "".join(lines[1:])
    extra = "".join(f".param {item}\n" for item in params)
    return (title + model_header(corner, temp, vdd, seed) + extra + leaf_netlist(cells_dir)
            + expand_includes(body))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--param", action="append", default=[], help="name=value")
    parser.add_argument("--cells", help="folder of leaf cells, default spice/")
    parser.add_argument("--out", default="build/runs", help="run folder")
    args = parser.parse_args(argv)

    name = Path(args.deck).stem
    folder = Path(args.out) / f"{name}_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    text = assemble(args.deck, args.corner, args.temp, args.vdd, args.seed, args.param, args.cells)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    sys.stdout.write(result.stdout)
    failed = result.returncode != 0 or "Error" in result.stdout + result.stderr
    if failed:
        sys.stderr.write(f"ngspice failed, see {folder / 'run.log'}\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
