"""Specification table of the datasheet, from the spec/values.csv and report.json of three
signoff runs: the models configuration with the extracted core, the same configuration on the
schematic, and the drawn core's configuration."""
import argparse
import csv
import json
import math
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

from tempo.corners import ROOT, load_corners
from publish.results import core_netlist, load_specs, margin
CORE_ROWS = {"ref_drift_core"}
HEADER = ["row", "where", "value", "unit", "netlist"]
BEGIN = ".. BEGIN GENERATED SPECIFICATION TABLE"
END = ".. END GENERATED SPECIFICATION TABLE"
DASH = "–"


class DatasheetError(RuntimeError):
    pass


@dataclass
class Run:
    tag: str
    folder: Path
    name: str
    verdict: str
    items: dict
    values: dict = field(default_factory=dict)  # row name to [(where, value)]


# INPUTS

def read_values(path, specs):
    """Row name to [(where, value)], in file order. Every line must parse."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    units = {spec["name"]: spec.get("unit", "") for spec in specs}
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise DatasheetError(f"{path}: header is {header}, expected {','.join(HEADER)}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(HEADER):
                raise DatasheetError(f"{path} line {number}: {len(fields)} fields, "
                                     f"{len(HEADER)} expected: {fields}")
            row, where, text, unit, _ = fields
            if row not in units:
                raise DatasheetError(f"{path} line {number}: unknown row {row!r}")
            if unit != units[row]:
                raise DatasheetError(f"{path} line {number}: {row} in {unit!r}, the specification "
                                     f"gives {units[row]!r}")
            if not where.strip():
                raise DatasheetError(f"{path} line {number}: {row} has no condition")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path} line {number}: {row} value {text!r} is not a "
                                     "number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {number}: {row} value {text!r} is not finite")
            values.setdefault(row, []).append((where.strip(), value))
    return values


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    try:
        data = json.loads(path.read_text())
        checks = data["checks"]
        items = {item["name"]: item for item in checks["spec"]["items"]}
        return data["name"], data["verdict"], items
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no verdict or spec check ({error!r})") from None


def load_run(tag, folder, specs, netlist):
    folder = Path(folder)
    name, verdict, items = read_report(folder / "report.json")
    found = core_netlist(folder)
    if found is None:
        raise DatasheetError(f"missing {folder / 'netlists' / 'tempo_ref.spice'} and "
                             "tempo_ref.schematic.spice, so the run's core netlist is unknown")
    if netlist and found != netlist:
        raise DatasheetError(f"{folder} simulated the {found} core, the {netlist} one expected")
    run = Run(tag, folder, name, verdict, items)
    run.values = read_values(folder / "spec" / "values.csv", specs)
    return run


def read_pending(path):
    """Key to reason, for each line of a pending list."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    pending = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path} line {number}: {key} gives no reason")
        pending[key] = reason.strip()
    return pending


def pending_reason(pending, config, row):
    for key in (f"{config}:spec:{row}", f"{config}:spec:*", f"*:spec:{row}"):
        if key in pending:
            return pending[key]
    return None


# FIGURES

def worst(spec, records):
    """(where, value) with the least margin; the first one on a tie."""
    return min(records, key=lambda record: margin(spec, record[1]))


def conditions(where):
    """Corner, changed conditions and sample of a signoff point such as 'slow temp=125 sample 3'."""
    words = where.split()
    if not words:
        raise DatasheetError("empty condition")
    corner, changes, sample = words[0], {}, None
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            sample = next(rest, None)
            if sample is None or not sample.isdigit():
                raise DatasheetError(f"condition {where!r} names no sample number")
            continue
        name, equals, text = word.partition("=")
        if not equals:
            raise DatasheetError(f"condition {where!r} has an unreadable word {word!r}")
        try:
            changes[name] = float(text)
        except ValueError:
            raise DatasheetError(f"condition {where!r}: {word!r} is not a number") from None
    return corner, changes, sample


def nominal(where, corners):
    """True for a point at its corner's own supply and temperature, with nothing else set."""
    corner, changes, sample = conditions(where)
    own = corners.get(corner)
    if own is None or sample is not None:
        return False
    return all(name in ("vdd", "temp") and math.isclose(value, float(own[name]))
               for name, value in changes.items())


def summary(spec, records, corners):
    """Min, typ and max over conditions, tt and overall worst, and the sample statistics."""
    if not records:
        raise DatasheetError(f"{spec['name']}: no values")
    numbers = [value for _, value in records]
    typical = [record for record in records if conditions(record[0])[0] == "tt"]
    result = {"min": min(numbers), "max": max(numbers), "worst": worst(spec, records),
              "tt": worst(spec, typical) if typical else None, "samples": None}
    if spec.get("samples"):
        if len(records) < 2:
            raise DatasheetError(f"{spec['name']}: {len(records)} sample, at least 2 needed")
        result["samples"] = {"count": len(numbers), "mean": statistics.fmean(numbers),
                             "sigma": statistics.stdev(numbers)}
        result["typ"], result["typ_rule"] = result["samples"]["mean"], "mean"
        return result
    at_nominal = [value for where, value in typical if nominal(where, corners)]
    if at_nominal:
        result["typ"], result["typ_rule"] = at_nominal[0], "nominal"
    elif typical:
        result["typ"], result["typ_rule"] = result["tt"][1], "tt worst"
    else:
        result["typ"], result["typ_rule"] = None, "no tt"
    return result


# TEXT

def number(value):
    return f"{value:.4g}".replace("-", "−")


def place(where, drop_corner=False):
    corner, changes, sample = conditions(where)
    words = [] if drop_corner else [corner]
    units = {"vdd": "{} V", "temp": "{} °C", "ramp_us": "ramp {} µs"}
    words += [units.get(name, name + " {}").format(f"{value:g}".replace("-", "−"))
              for name, value in changes.items()]
    if sample is not None:
        words.append(f"sample {sample}")
    return ", ".join(words)


def cell(value, tag, where=None, drop_corner=False):
    text = f"{number(value)} {tag}"
    if where is not None:
        located = place(where, drop_corner)
        if located:
            text += f" ({located})"
    return text


def limit_text(spec):
    parts = [f"≥ {number(spec['min'])}"] if "min" in spec else []
    parts += [f"≤ {number(spec['max'])}"] if "max" in spec else []
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def status_text(spec, result, run, schematic_result, pending, notes):
    missed = margin(spec, result["worst"][1]) < 0
    words = "missed" if missed else "met"
    if spec.get("stretch"):
        words += " (stretch, gates nothing)"
    elif missed:
        reason = pending_reason(pending, run.name, spec["name"])
        notes.append((spec["name"], reason or "signoff/pending gives no reason for this row"))
        words += f", note {len(notes)}"
    if schematic_result and margin(spec, schematic_result["worst"][1]) < 0 and not missed:
        words += ", missed on the schematic"
    return words


def sample_cells(result, tag):
    samples = result["samples"]
    return [f"{number(samples['mean'])} {tag}", f"{number(samples['sigma'])} {tag}",
            cell(result["worst"][1], tag, result["worst"][0], True)]


def row_cells(spec, runs, pending, corners, notes):
    name = spec["name"]
    signed = runs["C"] if name in CORE_ROWS else runs["E"]
    records = signed.values.get(name)
    if not records:
        reason = pending_reason(pending, signed.name, name)
        if reason is None:
            raise DatasheetError(f"row {name} is missing from {signed.folder}/spec/values.csv "
                                 f"and signoff/pending gives no {signed.name}:spec:{name} row")
        if runs["S"].values.get(name) and name not in CORE_ROWS:
            raise DatasheetError(f"row {name} was measured on the schematic but not in "
                                 f"{signed.folder}")
        notes.append((name, reason))
        blank = ["not measured"] * 4 + ([DASH] * 3)
        return [name, spec.get("about", ""), limit_text(spec), *["not measured"] * 3, *blank,
                f"not measured, pending, note {len(notes)}"]

    result = summary(spec, records, corners)
    schematic = None
    if name in CORE_ROWS:
        schematic_cells = ["not run", "not run"]
    else:
        schematic_records = runs["S"].values.get(name)
        if not schematic_records:
            raise DatasheetError(f"row {name} is missing from {runs['S'].folder}/spec/values.csv")
        schematic = summary(spec, schematic_records, corners)
        schematic_cells = [
            cell(schematic["tt"][1], "S", schematic["tt"][0], True) if schematic["tt"] else DASH,
            cell(schematic["worst"][1], "S", schematic["worst"][0])]

    tag = signed.tag
    typ = DASH if result["typ"] is None else number(result["typ"]) + f" {tag}"
    if result["typ_rule"] == "tt worst":
        typ += " †"
    mismatch = [DASH] * 3
    if result["samples"]:
        mismatch = sample_cells(result, tag)
        if schematic and schematic["samples"]:
            mismatch = [f"{signed}; {plain}" for signed, plain in
                        zip(mismatch, sample_cells(schematic, "S"))]
    return [name, spec.get("about", ""), limit_text(spec),
            f"{number(result['min'])} {tag}", typ, f"{number(result['max'])} {tag}",
            *schematic_cells,
            cell(result["tt"][1], tag, result["tt"][0], True) if result["tt"] else DASH,
            cell(result["worst"][1], tag, result["worst"][0]),
            *mismatch,
            status_text(spec, result, signed, schematic, pending, notes)]


COLUMNS = ["Row", "Condition", "Limit", "Min", "Typ", "Max", "Schematic, tt",
           "Schematic, worst", "Extracted, tt", "Extracted, worst", "Mismatch mean",
           "Mismatch sigma", "Mismatch worst", "Status"]
WIDTHS = [10, 14, 7, 5, 5, 5, 8, 9, 8, 9, 5, 5, 9, 9]
COMMANDS = {
    "E": "signoff run signoff/jolt_tempo.toml",
    "S": "signoff run build/schematic.toml",
    "C": "signoff run signoff/tempo_ref.toml",
}
NETLISTS = {
    "E": "tempo_ref extracted from its layout, tempo_trim, tempo_ring and tempo_schmitt schematic",
    "S": "every cell schematic, with estimated wire loads (the models configuration without "
         "its layout key)",
    "C": "tempo_ref alone, extracted from its layout",
}


def list_table(rows, widths, indent="   "):
    lines = [".. list-table::", f"{indent}:header-rows: 1", f"{indent}:widths: {' '.join(map(str, widths))}", ""]
    for row in rows:
        for index, text in enumerate(row):
            lines.append(f"{indent}{'* -' if index == 0 else '  -'} {text}")
    return lines


def generate(runs, pending, label, specs=None, corners=None):
    specs = load_specs() if specs is None else specs
    corners = load_corners() if corners is None else corners
    notes = []
    body = [row_cells(spec, runs, pending, corners, notes) for spec in specs]

    lines = [BEGIN, "",
             "The table and the notes below were generated by ``make datasheet`` "
             "(python3 -m publish.datasheet) from spec/values.csv and report.json of the runs "
             f"listed, {label}. They are not edited by hand.", ""]
    runs_table = [["Tag", "Command", "Netlist", "Folder", "Verdict"]]
    for tag in ("E", "S", "C"):
        run = runs[tag]
        runs_table.append([tag, f"``{COMMANDS[tag]}``" + (" (``make signoff-schematic``)" if tag == "S" else ""),
                           NETLISTS[tag],
                           str(run.folder.relative_to(ROOT) if run.folder.is_relative_to(ROOT)
                               else run.folder),
                           f"SIGNOFF {run.verdict} ({run.name})"])
    lines += list_table(runs_table, [4, 34, 26, 20, 16]) + [""]
    lines += [
        "Every figure is the transistors' after trim, except model_agreement, which sets the "
        "real-number model against the transistors, and model_freq_temperature, which is the "
        "model's own. Both use the model fitted to block runs on the run's netlist. "
        "trim_reach_low and trim_reach_high are taken at codes 0 and 63, and the loop margins "
        "on the reference alone. The trimup rows write codes into tempo_trimup and tempo_trim "
        "alone, and production_trim and the fuse rows run jolt_tempo_search with tempo_search "
        "in Icarus beside the transistors. logic_failures and logic_reset come from Icarus "
        "alone, and the flow rows from the routed logic, so the netlist columns do not apply "
        "to them. "
        "Min and Max run over every corner and "
        "condition of the signed-off run (E, or C for ref_drift_core). Typ is the value at the "
        "typical corner, 3.3 V and 27 °C, and for a row with mismatch samples the mean of the "
        "samples. The mismatch columns give the signed-off run first and then the schematic run. † marks a row that is not run at 3.3 V and 27 °C, where Typ is the value "
        "with the least margin at the typical corner. Each worst value is the one with the "
        "least margin to the limit, and the letter after each value names its run.", ""]
    lines += list_table([COLUMNS] + body, WIDTHS) + [""]
    if notes:
        lines += ["Notes, quoted from signoff/pending:", ""]
        lines += [f"{index}. {name}: {reason}" for index, (name, reason) in enumerate(notes, start=1)]
        lines.append("")
    lines.append(END)
    return "\n".join(lines) + "\n"


def splice(document, generated):
    """document with the text between its markers replaced by generated."""
    text = Path(document).read_text()
    start, stop = text.find(BEGIN), text.find(END)
    if start < 0 or stop < start:
        raise DatasheetError(f"{document} lacks the lines {BEGIN!r} and {END!r} in that order")
    stop = text.index("\n", stop) + 1 if "\n" in text[stop:] else len(text)
    return text[:start] + generated + text[stop:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", type=Path, default=ROOT / "build/signoff/jolt_tempo",
                        help="folder of the models configuration's run")
    parser.add_argument("--schematic", type=Path, default=ROOT / "build/signoff/schematic",
                        help="folder of the schematic configuration's run")
    parser.add_argument("--core", type=Path, default=ROOT / "build/signoff/tempo_ref",
                        help="folder of the drawn core's run")
    parser.add_argument("--run", required=True, help="label of the runs, printed with the table")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff/pending")
    parser.add_argument("--write", type=Path, help="document whose generated table is replaced")
    args = parser.parse_args(argv)

    try:
        specs = load_specs()
        runs = {"E": load_run("E", args.extracted.resolve(), specs, "extracted"),
                "S": load_run("S", args.schematic.resolve(), specs, "schematic"),
                "C": load_run("C", args.core.resolve(), specs, None)}
        text = generate(runs, read_pending(args.pending), args.run, specs)
        if args.write:
            args.write.write_text(splice(args.write, text))
        else:
            sys.stdout.write(text)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
