import subprocess

import pytest

from design import simruns


def fake_run(stdout, returncode=0):
    def run(command, capture_output, text, cwd=None):
        return subprocess.CompletedProcess(command, returncode, stdout, "")
    return run


def simulate(corner="slow"):
    return simruns.simulate("config.toml", "trimreach", corner, "unused")


def test_printed_figures_are_kept(monkeypatch):
    monkeypatch.setattr(simruns.subprocess, "run", fake_run(
        "trimreach slow: code0_khz=140.36, code63_khz=306.26\n"
        "row trim_reach_high, met on the schematic: 306.257 kHz (at least 295) at slow\n"
        "Not a sign-off.\n"))
    assert simulate() == ["trimreach slow: code0_khz=140.36, code63_khz=306.26",
                          "row trim_reach_high, met on the schematic: 306.257 kHz (at least 295) at slow"]


def test_a_missed_row_is_a_result(monkeypatch):
    monkeypatch.setattr(simruns.subprocess, "run", fake_run(
        "trimreach slow: code0_khz=140.36, code63_khz=290.00\n"
        "row trim_reach_high, missed on the schematic: 290 kHz (at least 295) at slow\n", 1))
    assert "signoff sim failed" not in simulate()[-1]


def test_a_run_that_printed_no_figure_fails(monkeypatch):
    monkeypatch.setattr(simruns.subprocess, "run", fake_run("Traceback\nBenchError\n", 1))
    assert simulate("fast")[-1].startswith("trimreach fast: signoff sim failed (exit 1)")


def test_a_garbled_figure_fails(monkeypatch):
    monkeypatch.setattr(simruns.subprocess, "run", fake_run("trimreach tt: code0_khz=nope, code63_khz=364.79\n"))
    assert "signoff sim failed" in simulate("tt")[-1]


def test_a_nan_figure_fails(monkeypatch):
    monkeypatch.setattr(simruns.subprocess, "run", fake_run("trimreach tt: code0_khz=nan, code63_khz=364.79\n"))
    assert "signoff sim failed" in simulate("tt")[-1]


def test_a_row_not_measured_fails(monkeypatch):
    monkeypatch.setattr(simruns.subprocess, "run", fake_run(
        "trimreach tt: code0_khz=140.36, code63_khz=364.79\nrow trim_reach_low, not measured at tt\n", 1))
    assert "signoff sim failed" in simulate("tt")[-1]


def test_samples_go_before_the_jobs(monkeypatch):
    seen = []

    def run(command, capture_output, text):
        seen.append(command)
        return subprocess.CompletedProcess(command, 0, "trimreach tt: code0_khz=1\n", "")
    monkeypatch.setattr(simruns.subprocess, "run", run)
    simruns.simulate("config.toml", "trimreach", "tt", "out", samples=0, jobs=2)
    assert seen[0] == ["signoff", "sim", "config.toml", "trimreach", "--corner", "tt", "--samples", "0",
                       "-j", "2", "--out", "out"]


def test_a_range_figure_is_a_result(monkeypatch):
    monkeypatch.setattr(simruns.subprocess, "run", fake_run(
        "trimreach tt: vdd_level=5..5, trim_level=1.0346e-07..5, static_na=0.26\n"))
    assert "signoff sim failed" not in simulate("tt")[-1]


def test_a_garbled_range_fails(monkeypatch):
    monkeypatch.setattr(simruns.subprocess, "run", fake_run("trimreach tt: vdd_level=5..x, static_na=0.26\n"))
    assert "signoff sim failed" in simulate("tt")[-1]


def test_bench_cells_returns_the_run_netlists(monkeypatch, tmp_path):
    run = tmp_path / "spec" / "supplystep" / "slow"
    run.mkdir(parents=True)
    for name in ("header.spice", "cells.spice"):
        (run / name).write_text("* netlist\n")
    monkeypatch.setattr(simruns.subprocess, "run", fake_run("supplystep slow: step_err_pct=2.3, code=39\n", 1))
    values, line, header, cells = simruns.bench_cells("config.toml", "supplystep", "slow", tmp_path)
    assert values["code"] == 39 and header == run / "header.spice" and cells == run / "cells.spice"


def test_bench_cells_without_a_figure_or_netlists_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(simruns.subprocess, "run", fake_run("Traceback\n", 1))
    with pytest.raises(simruns.SimRunError):
        simruns.bench_cells("config.toml", "supplystep", "slow", tmp_path)
    monkeypatch.setattr(simruns.subprocess, "run", fake_run("supplystep slow: code=39\n"))
    with pytest.raises(simruns.SimRunError):
        simruns.bench_cells("config.toml", "supplystep", "slow", tmp_path)


def test_a_schematic_core_is_not_an_extracted_one(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "tempo_ref.spice").write_text(".subckt tempo_ref vdd vss vbp vbc\n")
    with pytest.raises(simruns.SimRunError):
        simruns.extracted_core(tmp_path)
