import shutil
from pathlib import Path

import pytest

from publish import datasheet
from tempo.corners import load_corners

CASES = Path(__file__).parent / "cases" / "datasheet"
CORNERS = load_corners()
BAND = {"name": "band", "min": -5, "max": 5, "unit": "%"}
CEILING = {"name": "ceiling", "max": 150, "unit": "ppm/C"}


def arguments(folder):
    return ["--extracted", str(folder / "extracted"), "--schematic", str(folder / "schematic"),
            "--core", str(folder / "core"), "--pending", str(folder / "pending"), "--run", "test runs"]


@pytest.fixture
def cases(tmp_path):
    folder = tmp_path / "cases"
    shutil.copytree(CASES, folder)
    return folder


def run_generator(folder, capsys):
    status = datasheet.main(arguments(folder))
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# FIGURES

def test_worst_takes_the_least_margin_in_either_order():
    records = [("tt temp=-40", -1.5), ("slow temp=125", -4.2), ("slow temp=-40", 4.1)]
    assert datasheet.worst(BAND, records) == ("slow temp=125", -4.2)
    assert datasheet.worst(BAND, records[::-1]) == ("slow temp=125", -4.2)
    upper = [("tt", 12.1), ("slow", 66.7), ("fast", 25.3)]
    assert datasheet.worst(CEILING, upper) == ("slow", 66.7)
    assert datasheet.worst(CEILING, upper[::-1]) == ("slow", 66.7)


def test_summary_picks_min_typ_max_and_the_corners():
    records = [("tt temp=27 vdd=3.0", 0.3), ("tt temp=27 vdd=3.3", -0.29),
               ("slow temp=27 vdd=3.0", -1.2), ("fast temp=27 vdd=5.0", 1.5)]
    for order in (records, records[::-1]):
        result = datasheet.summary(BAND, order, CORNERS)
        assert (result["min"], result["typ"], result["max"]) == (-1.2, -0.29, 1.5)
        assert result["typ_rule"] == "nominal"
        assert result["tt"] == ("tt temp=27 vdd=3.0", 0.3)
        assert result["worst"] == ("fast temp=27 vdd=5.0", 1.5)


def test_summary_without_a_nominal_point_takes_the_tt_worst():
    records = [("tt temp=-40", -1.5), ("tt temp=125", 0.9), ("slow temp=125", -4.2)]
    result = datasheet.summary(BAND, records, CORNERS)
    assert result["typ"] == -1.5 and result["typ_rule"] == "tt worst"


def test_summary_of_samples():
    records = [("tt sample 1", 100.0), ("tt sample 2", 350.0), ("tt sample 3", 50.0)]
    result = datasheet.summary(dict(CEILING, samples=3), records, CORNERS)
    assert result["samples"]["mean"] == pytest.approx(166.6667, abs=1e-3)
    assert result["samples"]["sigma"] == pytest.approx(160.7275, abs=1e-3)
    assert result["worst"] == ("tt sample 2", 350.0)
    assert (result["min"], result["max"]) == (50.0, 350.0)


def test_conditions_reject_garbled_points():
    assert datasheet.conditions("slow temp=-40 ramp_us=10") == ("slow", {"temp": -40.0, "ramp_us": 10.0}, None)
    assert datasheet.conditions("tt sample 21") == ("tt", {}, "21")
    for where in ("", "tt temp", "tt temp=hot", "tt sample"):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.conditions(where)


# WHOLE TABLE

def test_table_of_the_case_runs(cases, capsys):
    status, out, err = run_generator(cases, capsys)
    assert status == 0, err
    assert out.startswith(datasheet.BEGIN) and out.rstrip().endswith(datasheet.END)
    rows = out.split("   * - ")
    freq = next(row for row in rows if row.startswith("freq_temperature\n"))
    assert "−4.2 E (slow, 125 °C)" in freq and "−5.3 S (slow, 125 °C)" in freq
    assert "missed on the schematic" in freq
    mismatch = next(row for row in rows if row.startswith("ref_drift_mismatch\n"))
    assert "166.7 E; 143.3 S" in mismatch and "160.7 E; 121 S" in mismatch
    assert "350 E (sample 2); 280 S (sample 2)" in mismatch and "missed, note 1" in mismatch
    model = next(row for row in rows if row.startswith("model_agreement\n"))
    assert "not measured, pending, note 2" in model and " E" not in model
    assert "1. ref_drift_mismatch: missed; best figure" in out
    assert "SIGNOFF OPEN (jolt_tempo)" in out


def test_splice_replaces_only_the_generated_part(tmp_path):
    document = tmp_path / "sheet.rst"
    document.write_text(f"Title\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nAfter.\n")
    text = datasheet.splice(document, f"{datasheet.BEGIN}\nnew\n{datasheet.END}\n")
    assert text == f"Title\n\n{datasheet.BEGIN}\nnew\n{datasheet.END}\n\nAfter.\n"
    document.write_text("no markers\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.splice(document, "x")


# BROKEN INPUT

def replace_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("change", [
    ("extracted/spec/values.csv", "ref_line,slow,0.21,%/V,schematic", "ref_line,slow,0.21,%/V"),
    ("extracted/spec/values.csv", "ref_line,slow,0.21,", "ref_line,slow,,"),
    ("extracted/spec/values.csv", "ref_line,slow,0.21,", "ref_line,slow,nan,"),
    ("extracted/spec/values.csv", "ref_line,slow,0.21,%/V", "ref_line,slow,0.21,%"),
    ("extracted/spec/values.csv", "ref_line,slow", "ref_lines,slow"),
    ("extracted/spec/values.csv", "row,where,value", "row,place,value"),
    ("schematic/spec/values.csv", "freq_temperature,fast temp=125", "freq_temperature,fast temp=hot"),
    ("core/report.json", '"verdict"', '"outcome"'),
    ("pending", "missed; best figure: three test samples", ""),
])
def test_garbled_input_fails(cases, capsys, change):
    name, old, new = change
    replace_line(cases / name, old, new)
    status, out, err = run_generator(cases, capsys)
    assert status == 1 and out == ""
    assert err.startswith("datasheet: ")


@pytest.mark.parametrize("name", ["extracted/spec/values.csv", "schematic/report.json",
                                  "core/spec/values.csv", "extracted/netlists/tempo_ref.spice",
                                  "pending"])
def test_missing_file_fails(cases, capsys, name):
    (cases / name).unlink()
    status, out, err = run_generator(cases, capsys)
    assert status == 1 and out == ""
    assert "missing" in err


def test_runs_on_the_wrong_netlist_fail(cases, capsys):
    shutil.copy(cases / "extracted" / "netlists" / "tempo_ref.spice", cases / "schematic" / "netlists")
    status, _, err = run_generator(cases, capsys)
    assert status == 1 and "simulated the extracted core, the schematic one expected" in err

    (cases / "schematic" / "netlists" / "tempo_ref.spice").unlink()
    (cases / "extracted" / "netlists" / "tempo_ref.spice").write_text("* tempo_ref\n")
    status, _, err = run_generator(cases, capsys)
    assert status == 1 and "simulated the configured core, the extracted one expected" in err


def test_missing_row_fails_unless_pending(cases, capsys):
    values = cases / "extracted" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("ref_line,")))
    status, _, err = run_generator(cases, capsys)
    assert status == 1 and "row ref_line is missing" in err

    with open(cases / "pending", "a") as handle:
        handle.write("jolt_tempo:spec:ref_line    a reason\n")
    status, _, err = run_generator(cases, capsys)
    assert status == 1 and "measured on the schematic" in err


def test_row_missing_on_the_schematic_alone_fails(cases, capsys):
    values = cases / "schematic" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("startup,")))
    status, _, err = run_generator(cases, capsys)
    assert status == 1 and "row startup is missing" in err
