import subprocess

from tempo import trimruns


def fake_run(stdout, returncode=0):
    def run(command, capture_output, text):
        return subprocess.CompletedProcess(command, returncode, stdout, "")
    return run


def test_printed_figures_are_kept(monkeypatch):
    monkeypatch.setattr(trimruns.subprocess, "run", fake_run(
        "trimreach slow: code0_khz=140.36, code63_khz=306.26\n"
        "row trim_reach_high, met on the schematic: 306.257 kHz (at least 295) at slow\n"
        "Not a sign-off.\n"))
    lines = trimruns.simulate(("slow", "trimreach", "unused"))
    assert lines == ["trimreach slow: code0_khz=140.36, code63_khz=306.26",
                     "row trim_reach_high, met on the schematic: 306.257 kHz (at least 295) at slow"]


def test_a_run_that_printed_no_figure_fails(monkeypatch):
    monkeypatch.setattr(trimruns.subprocess, "run", fake_run("Traceback\nBenchError\n", 1))
    lines = trimruns.simulate(("fast", "trimreach", "unused"))
    assert lines[-1].startswith("trimreach fast: signoff sim failed (exit 1)")


def test_a_garbled_figure_fails(monkeypatch):
    monkeypatch.setattr(trimruns.subprocess, "run", fake_run(
        "trimreach tt: code0_khz=nope, code63_khz=364.79\n"))
    lines = trimruns.simulate(("tt", "trimreach", "unused"))
    assert "signoff sim failed" in lines[-1]


def test_a_nan_figure_fails(monkeypatch):
    monkeypatch.setattr(trimruns.subprocess, "run", fake_run(
        "trimreach tt: code0_khz=nan, code63_khz=364.79\n"))
    lines = trimruns.simulate(("tt", "trimreach", "unused"))
    assert "signoff sim failed" in lines[-1]
