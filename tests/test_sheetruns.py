import shutil
from pathlib import Path

import pytest

from design import sheetruns

CASES = Path(__file__).parent / "cases" / "sheetruns"
AT = {"vdd": [3.0, 5.0], "temp": [27]}


@pytest.fixture
def out(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    return tmp_path / "cases" / "clock"


def test_figures_of_every_point(out):
    command, cpu, points = sheetruns.signoff_sim("clock", ["tt", "slow"], AT, out, 1, read=True)
    assert command.startswith("signoff sim signoff/jolt_tempo.toml clock --corner tt,slow")
    assert "--at=vdd=3,5" in command
    assert cpu == pytest.approx(34.0)
    assert points["slow temp=27 vdd=5.0"]["freq_khz"] == 250.75
    assert points["tt temp=27 vdd=3.0"]["code"] == 31
    assert sheetruns.condition("slow temp=27 vdd=5.0", "vdd") == 5.0
    with pytest.raises(sheetruns.RecordError):
        sheetruns.condition("slow temp=27", "vdd")


def test_a_missing_point_fails(out):
    with pytest.raises(sheetruns.RecordError, match="4 of 6 points"):
        sheetruns.signoff_sim("clock", ["tt", "slow", "fast"], {"vdd": [3.0, 5.0]}, out, 1, read=True)
    log = Path(f"{out}.log")
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if "tt temp=27 vdd=5.0" not in line))
    with pytest.raises(sheetruns.RecordError, match="3 of 4 points"):
        sheetruns.signoff_sim("clock", ["tt", "slow"], AT, out, 1, read=True)


def test_a_point_at_another_corner_fails(out):
    with pytest.raises(sheetruns.RecordError, match="not asked for"):
        sheetruns.signoff_sim("clock", ["tt"], AT, out, 1, read=True)


def test_a_garbled_figure_fails(out):
    log = Path(f"{out}.log")
    log.write_text(log.read_text().replace("freq_khz=250.1,", "freq_khz=fast,"))
    with pytest.raises(sheetruns.RecordError, match="unreadable figure"):
        sheetruns.signoff_sim("clock", ["tt", "slow"], AT, out, 1, read=True)


def test_a_missing_log_fails(out):
    Path(f"{out}.log").unlink()
    with pytest.raises(sheetruns.RecordError, match="missing"):
        sheetruns.signoff_sim("clock", ["tt", "slow"], AT, out, 1, read=True)
