import importlib.util
from pathlib import Path

import pytest

from tempo import flow

CASES = Path(__file__).parent / "cases" / "flow"
ROOT = Path(__file__).resolve().parent.parent


def table(check, group, rows):
    kind = "max_delay/setup" if check == "max" else "min_delay/hold"
    lines = [f"{kind} group {group}", "", "                      Required    Actual",
             "Endpoint                 Delay     Delay     Slack", "-" * 50]
    lines += [f"{name} (sky130_fd_sc_hd__dfrtp_1)  {required:.4f}  {actual:.4f}  {slack:.4f} "
              f"({'MET' if slack >= 0 else 'VIOLATED'})" for name, required, actual, slack in rows]
    return "\n".join(lines) + "\n\n"


def load_bench():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# SLACK
def test_known_report_gives_its_worst_setup_and_hold():
    text = (CASES / "sta_slow.log").read_text()
    assert flow.worst_slack(text, "max") == ("path delay", "start_pipe[0]$_DFF_PN0_/D", 19.2563)
    assert flow.worst_slack(text, "min") == ("ref_clk", "bit_index[2]$_DFFE_PN1P_/D", 0.8774)


def test_worst_is_found_in_either_order():
    early = table("max", "ref_clk", [("a/D", 100.0, 97.5, 2.5)])
    late = table("max", "asynchronous", [("b/RESET_B", 100.0, 99.0, 1.0)])
    for text in (early + late, late + early):
        assert flow.worst_slack(text, "max") == ("asynchronous", "b/RESET_B", 1.0)


def test_violated_setup_and_hold_are_negative():
    setup = table("max", "ref_clk", [("a/D", 10.0, 12.5, -2.5), ("b/D", 10.0, 4.0, 6.0)])
    hold = table("min", "ref_clk", [("c/D", 0.6, 0.45, -0.15), ("d/D", 0.5, 0.9, 0.4)])
    assert flow.worst_slack(setup + hold, "max")[2] == -2.5
    assert flow.worst_slack(setup + hold, "min")[2] == pytest.approx(-0.15)


def test_a_swapped_slack_sign_fails():
    # Setup slack printed as arrival less required
    text = table("max", "ref_clk", [("a/D", 10.0, 12.5, 2.5)])
    with pytest.raises(flow.FlowError, match="does not match"):
        flow.endpoint_slacks(text)


def test_a_zero_printed_miss_stays_negative():
    text = table("min", "ref_clk", [("a/D", 0.5, 0.5, 0.0)]).replace("(MET)", "(VIOLATED)")
    assert flow.worst_slack(text, "min")[2] < 0


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("19.2563 (MET)", "nan (MET)"),
    lambda text: text.replace("0.8774 (MET)", "0.87"),
    lambda text: text.replace("76.7289 (MET)", "76.7289 (VIOLATED)"),
    lambda text: "\n".join(text.splitlines()[:31]),
])
def test_a_garbled_report_fails(damage):
    text = damage((CASES / "sta_slow.log").read_text())
    with pytest.raises(flow.FlowError):
        flow.endpoint_slacks(text)


def test_a_report_without_endpoints_fails():
    with pytest.raises(flow.FlowError, match="no hold endpoint"):
        flow.worst_slack(table("max", "ref_clk", [("a/D", 10.0, 4.0, 6.0)]), "min")
    with pytest.raises(flow.FlowError):
        flow.worst_slack("", "max")


# ROUTING
def test_known_router_output_gives_its_count():
    log, report = (CASES / "route_two.log").read_text(), (CASES / "route_two.rpt").read_text()
    assert flow.route_violations(log, report) == 2


def test_a_clean_route_has_an_empty_report():
    log = (CASES / "route_two.log").read_text().replace("violations = 2.", "violations = 0.")
    assert flow.route_violations(log, "") == 0


@pytest.mark.parametrize("log_change, report", [
    (lambda log: log, ""),
    (lambda log: log, "violation type Short\n"),
    (lambda log: log.replace("[INFO DRT-0180] Post processing.\n", ""), None),
    (lambda log: log.replace("DRT-0199", "DRT-0000"), None),
    (lambda log: "", None),
])
def test_router_output_that_disagrees_or_stops_fails(log_change, report):
    log = log_change((CASES / "route_two.log").read_text())
    report = (CASES / "route_two.rpt").read_text() if report is None else report
    with pytest.raises(flow.FlowError):
        flow.route_violations(log, report)


# CELLS AND AREA
def test_known_design_figures():
    assert flow.design_figures((CASES / "sta_slow.log").read_text()) == {
        "cells": 566, "cell_area_um2": 5311.3, "chip_area_um2": 12017.6}


@pytest.mark.parametrize("text", [
    "cells 566\ncell_area_um2 5311.3\n",
    "cells 566.5\ncell_area_um2 5311.3\nchip_area_um2 12017.6\n",
    "cells 566\ncell_area_um2 inf\nchip_area_um2 12017.6\n",
    "cells 566\ncells 570\ncell_area_um2 5311.3\nchip_area_um2 12017.6\n",
])
def test_missing_or_garbled_design_figures_fail(text):
    with pytest.raises(flow.FlowError):
        flow.design_figures(text)


# BENCH
def test_bench_fails_when_the_flow_fails(tmp_path, monkeypatch, capsys):
    bench = load_bench()
    monkeypatch.setattr(bench, "FLOW", Path("/bin/false"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 1
    assert "failed" in capsys.readouterr().err


def test_bench_fails_when_the_flow_leaves_no_database(tmp_path, monkeypatch, capsys):
    bench = load_bench()
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\n"
                      f"for name in RESULTS_DIR LOG_DIR REPORTS_DIR; do echo \"$name: {tmp_path}\"; done\n"
                      "echo 'OPENROAD_EXE: openroad'\n"
                      "echo 'SLOW_LIB_FILES: slow.lib'\necho 'FAST_LIB_FILES: fast.lib'\n")
    script.chmod(0o755)
    monkeypatch.setattr(bench, "FLOW", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 1
    assert "missing" in capsys.readouterr().err
