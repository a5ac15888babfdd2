"""README results table from the values.csv files of a signoff run or of signoff sim runs."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

from tempo.corners import LIMITS


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def margin(spec, value):
    """Distance inside the limits, negative outside."""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    return min(sides)


def read_values(paths):
    rows = {}
    for path in paths:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                rows.setdefault(record["row"], []).append(record)
    return rows


def table(values, specs, run):
    lines = ["| Row | Limit | Worst | Where | Status | From | Run |",
             "|---|---|---|---|---|---|---|"]
    for spec in specs:
        name = spec["name"]
        records = [record for record in values.get(name, [])
                   if "corners" not in spec or record["where"].split()[0] in spec["corners"]]
        if not records:
            lines.append(f"| {name} | {limit_text(spec)} | not measured | | pending | | |")
            continue
        numbers = []
        for record in records:
            try:
                numbers.append((float(record["value"]), record))
            except ValueError:
                raise SystemExit(f"{name} at {record['where']}: value {record['value']!r} is not a number")
        value, record = min(numbers, key=lambda item: margin(spec, item[0]))
        status = "met" if margin(spec, value) >= 0 else "missed"
        if spec.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {name} | {limit_text(spec)} | {value:.4g} {spec.get('unit', '')} | "
                     f"{record['where']} | {status} | {record['netlist']} | {run} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", help="values.csv files")
    parser.add_argument("--run", default="signoff run signoff/jolt_tempo.toml")
    args = parser.parse_args(argv)
    with open(LIMITS, "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    missing = [path for path in args.values if not Path(path).is_file()]
    if missing:
        raise SystemExit(f"missing {', '.join(missing)}")
    sys.stdout.write(table(read_values(args.values), specs, args.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
