import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tempo.corners import ROOT  # noqa: E402
from tempo.flow import FlowError, design_figures, route_violations, worst_slack  # noqa: E402

FLOW = ROOT / "flow" / "run.sh"
SDC = ROOT / "flow" / "constraint.sdc"
CORNER_SCRIPT = ROOT / "benches" / "flow_corner.tcl"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
FOLDERS = ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR")
TOOLS = ("OPENROAD_EXE",)

# Generous bounds on runs that take about 3 minutes and 10 s here


def run(command, log, environment=None):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT,
                                    env=environment)
    except OSError as error:
        raise FlowError(f"cannot run {command[0]}: {error}") from None
    if result.returncode:
        raise FlowError(f"{Path(command[0]).name} failed (exit {result.returncode}), see {log}")
    return log.read_text()


def flow_variables(work, folder):
    """Ask the flow for its folders, its openroad and each corner's Liberty."""
    names = [*FOLDERS, *TOOLS, *CORNERS.values()]
    text = run([str(FLOW), str(work), *(f"print-{name}" for name in names)],
               folder / "flow_variables.log")
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow printed no {', '.join(missing)}")
    return values


def existing(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def flow(folder):
    work = folder / "flow"
    run([str(FLOW), str(work)], folder / "flow.log")
    variables = flow_variables(work, folder)
    results, logs, reports = (Path(variables[name]) for name in FOLDERS)
    odb, spef = existing(results / "6_final.odb"), existing(results / "6_final.spef")

    figures = {}
    for corner, name in CORNERS.items():
        liberty = variables[name].split()
        if len(liberty) != 1:
            raise FlowError(f"{name} should name one Liberty file, not {variables[name]!r}")
        environment = dict(os.environ, CORNER_LIBERTY=str(existing(liberty[0])),
                           FLOW_ODB=str(odb), FLOW_SDC=str(existing(SDC)), FLOW_SPEF=str(spef))
        text = run([variables["OPENROAD_EXE"], "-no_init", "-no_splash", "-threads", "1", "-exit",
                    str(CORNER_SCRIPT)], folder / f"sta_{corner}.log", environment)
        for check, figure in (("max", "setup"), ("min", "hold")):
            group, endpoint, slack = worst_slack(text, check)
            print(f"{figure} {corner}: {slack:.4f} ns at {endpoint} ({group})", file=sys.stderr)
            figures[f"{figure}_{corner}_ns"] = slack
        area = design_figures(text)

    figures["drc_violations"] = route_violations(
        existing(logs / "5_2_route.log").read_text(),
        existing(reports / "5_route_drc.rpt").read_text())
    figures.update(area)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = flow(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
