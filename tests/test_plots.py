import shutil
from pathlib import Path

import matplotlib.image
import pytest

from publish import plots

CASES = Path(__file__).parent / "cases" / "plots"


@pytest.fixture
def records(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    return folder


def test_every_plot_is_drawn_at_600_by_400(records, tmp_path):
    assert plots.main(["transistors", "model", "--runs", str(records), "--out", str(tmp_path)]) == 0
    for name in plots.PLOTS:
        image = matplotlib.image.imread(tmp_path / f"{name}.png")
        assert image.shape[:2] == (400, 600)


@pytest.mark.parametrize("name", ["model_sweep.csv", "model_points.csv", "model_trim.csv"])
def test_model_plots_fail_without_the_model_records(records, tmp_path, capsys, name):
    (records / name).unlink()
    assert plots.main(["model", "--runs", str(records), "--out", str(tmp_path)]) == 1
    assert f"missing {records / name}, which the model bench writes" in capsys.readouterr().err


@pytest.mark.parametrize("name, old, new", [
    ("freq_supply.csv", "tt,3.5,27,31,", "tt,3.5,27,"),
    ("ref_temp.csv", "slow,3.0,0,", "slow,3.0,cold,"),
    ("model_trim.csv", "corner,code,freq_khz", "corner,code,khz"),
    ("model_sweep.csv", "fast,5.0,125,16,", "ss,5.0,125,16,"),
    ("startup_clk.csv", "rise,20.000", "up,20.000"),
])
def test_garbled_records_fail(records, tmp_path, capsys, name, old, new):
    path = records / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert plots.main(["transistors", "model", "--runs", str(records), "--out", str(tmp_path)]) == 1
    assert str(path) in capsys.readouterr().err


def test_a_record_without_data_fails(records, tmp_path):
    (records / "ref_temp.csv").write_text("# nothing\ncorner,vdd,temp_c,iref_ua\n")
    assert plots.main(["ref_temp", "--runs", str(records), "--out", str(tmp_path)]) == 1
