"""README results table from a signoff run's report.json and spec/values.csv."""
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

from tempo.corners import LIMITS, ROOT

# Rows come from the locked table, then from the project's own rows and the drawn core's table.
SPEC_FILES = [LIMITS, ROOT / "signoff" / "jolt_tempo.toml", ROOT / "signoff" / "tempo_ref.limits.toml"]
NETLIST = {"schematic": "schematic", "layout": "extracted core"}
# Benches of the logic, which simulate no transistor
LOGIC = {"logic": "logic on the model", "reset": "logic", "flow": "routed logic"}


def core_netlist(folder):
    """'extracted', 'configured' or 'schematic' from a signoff run's own copy of the tempo_ref
    netlist, or None when the run kept neither.

    signoff keeps a cell's schematic as CELL.schematic.spice and a configured or extracted
    netlist as CELL.spice, whose title line says how it was made.
    """
    netlists = Path(folder) / "netlists"
    configured, schematic = netlists / "tempo_ref.spice", netlists / "tempo_ref.schematic.spice"
    if configured.is_file():
        lines = configured.read_text().splitlines()
        return "extracted" if lines and "extracted" in lines[0] else "configured"
    if schematic.is_file():
        return "schematic"
    return None


def drawn_core(values_path):
    """True when the run that wrote values_path simulated tempo_ref extracted from its layout.

    signoff labels the rows of a mixed netlist as schematic or configured, so the run's own
    copy of the tempo_ref netlist decides.
    """
    return core_netlist(Path(values_path).parent.parent) == "extracted"


def load_specs(paths=SPEC_FILES):
    specs = []
    for path in paths:
        with open(path, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    return specs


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
        drawn = drawn_core(path)
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                if drawn and record["netlist"] in ("schematic", "configured"):
                    record["netlist"] = "layout"
                rows.setdefault(record["row"], []).append(record)
    return rows


def from_logs(spec_folder, spec):
    """Values of a row that values.csv leaves out because one of its runs printed nothing."""
    bench, figure = spec["figure"].split(".")
    pattern = re.compile(rf"^{re.escape(figure)}\s*=\s*(\S+)", re.MULTILINE)
    records = []
    for log in sorted(Path(spec_folder, bench).glob("*/run.log")):
        where = log.parent.name
        if ("_sample_" in where) != bool(spec.get("samples")):
            continue
        found = pattern.findall(log.read_text())
        if found:
            records.append({"row": spec["name"], "where": where.replace("_", " "),
                            "value": found[-1], "netlist": "schematic"})
    return records


def verdicts(report):
    """Row name to (status, rows not measured), from the spec check of report.json."""
    with open(report) as handle:
        data = json.load(handle)
    checks = data["checks"]
    spec = checks["spec"] if isinstance(checks, dict) else next(
        check for check in checks if check.get("name") == "spec")
    result = {}
    for item in spec["items"]:
        missing = re.findall(r"runs? gave no value: at ([^,;]+)", item["text"])
        result[item["name"]] = (item["status"], missing)
    return result


def table(values, specs, run, judged=None, spec_folder=None):
    lines = ["| Row | Limit | Worst | Where | Status | From | Run |",
             "|---|---|---|---|---|---|---|"]
    for spec in specs:
        name = spec["name"]
        records = values.get(name, [])
        if not records and spec_folder and spec["figure"].split(".")[0] != "model":
            records = from_logs(spec_folder, spec)
        records = [record for record in records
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
        if judged is not None and name in judged:
            verdict, missing = judged[name]
            if missing:
                status = (f"{'met where measured' if status == 'met' else status}, "
                          f"not measured at {', '.join(missing)}")
            elif verdict == "fail" and status == "met":
                status = "failed"
        if spec.get("stretch"):
            status += " (stretch)"
        source = NETLIST.get(record["netlist"], record["netlist"])
        bench = spec["figure"].split(".")[0]
        if bench in LOGIC:
            source = LOGIC[bench]
        elif bench == "model":
            # The model bench's figures come from the model fitted to block runs on that netlist.
            source = f"model on the {source}"
        lines.append(f"| {name} | {limit_text(spec)} | {value:.4g} {spec.get('unit', '')} | "
                     f"{record['where']} | {status} | {source} | {run} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", help="values.csv files")
    parser.add_argument("--report", action="append", default=[], help="report.json of the same runs")
    parser.add_argument("--run", default="signoff run signoff/jolt_tempo.toml")
    args = parser.parse_args(argv)
    specs = load_specs()
    missing = [path for path in args.values + args.report if not Path(path).is_file()]
    if missing:
        raise SystemExit(f"missing {', '.join(missing)}")
    judged = None
    if args.report:
        judged = {}
        for report in args.report:
            judged.update(verdicts(report))
    folder = Path(args.values[0]).parent
    sys.stdout.write(table(read_values(args.values), specs, args.run, judged, folder))
    return 0


if __name__ == "__main__":
    sys.exit(main())
