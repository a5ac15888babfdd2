import math
import re

HEADING = re.compile(r"^(max|min)_delay/(setup|hold) group (.+?)\s*$")
ENDPOINT = re.compile(r"^(\S+)\s.*?(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+\((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
MARKER = re.compile(r"^violation type: ")
FIGURE = re.compile(r"^(cells|cell_area_um2|chip_area_um2) (\S+)\s*$")

# Three values printed to four places, each rounded by half a unit
ROUNDING = 2e-4


class FlowError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} reads {text!r}")
    return value


# SLACK
def endpoint_slacks(text):
    """Return {"max": [(group, endpoint, slack)], "min": [...]} from report_checks -format end."""
    slacks = {"max": [], "min": []}
    check = group = None
    in_rows = False
    rows = 0
    for line in text.splitlines():
        heading = HEADING.match(line)
        if heading:
            if group is not None and not rows:
                raise FlowError(f"the group {group} has no endpoint")
            check, group = heading.group(1), heading.group(3)
            in_rows = False
            rows = 0
            continue
        if check is None:
            continue
        if not in_rows:
            in_rows = line.startswith("----")
            continue
        if not line.strip():
            check = None
            continue
        row = ENDPOINT.match(line)
        if not row:
            raise FlowError(f"cannot read the endpoint line {line.strip()!r}")
        endpoint, required, actual, slack, status = row.groups()
        required, actual, slack = (number(value, endpoint) for value in (required, actual, slack))

        # Setup slack is the required time less the arrival, hold slack the reverse.
        expected = required - actual if check == "max" else actual - required
        if abs(expected - slack) > ROUNDING:
            raise FlowError(f"{endpoint}: slack {slack} does not match required {required} "
                            f"and actual {actual}")
        if (slack < 0 and status == "MET") or (slack > 0 and status == "VIOLATED"):
            raise FlowError(f"{endpoint}: slack {slack} is marked {status}")

        # A miss of under half a unit prints as zero, so it is held at the least printable miss.
        if status == "VIOLATED" and slack == 0:
            slack = -1e-4
        slacks[check].append((group, endpoint, slack))
        rows += 1
    if group is not None and not rows:
        raise FlowError(f"the group {group} has no endpoint")
    return slacks


def worst_slack(text, check):
    """Return (group, endpoint, slack) with the least slack of check "max" (setup) or "min" (hold)."""
    rows = endpoint_slacks(text)[check]
    if not rows:
        raise FlowError(f"no {'setup' if check == 'max' else 'hold'} endpoint in the timing report")
    return min(rows, key=lambda row: row[2])


# ROUTING
def route_violations(log_text, report_text):
    """Return the detailed router's final violation count, which its report must agree with."""
    counts = [int(match.group(1)) for match in map(VIOLATIONS.match, log_text.splitlines()) if match]
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    if "DRT-0180" not in log_text:
        raise FlowError("the detailed router's log stops before its post processing")
    markers = sum(1 for line in report_text.splitlines() if MARKER.match(line))
    if report_text.strip() and not markers:
        raise FlowError("the detailed router's report holds text but no violation")
    if markers != counts[-1]:
        raise FlowError(f"the detailed router's log counts {counts[-1]} violations and its "
                        f"report {markers}")
    return markers


# CELLS AND AREA
def design_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            if name in figures:
                raise FlowError(f"{name} is printed twice")
            figures[name] = number(value, name)
    missing = {"cells", "cell_area_um2", "chip_area_um2"} - figures.keys()
    if missing:
        raise FlowError(f"no {', '.join(sorted(missing))} in the report")
    if figures["cells"] != int(figures["cells"]) or figures["cells"] <= 0:
        raise FlowError(f"cells reads {figures['cells']}")
    figures["cells"] = int(figures["cells"])
    return figures
