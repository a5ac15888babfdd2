import os
import re
import sys
from pathlib import Path

from tempo import icarus
from tempo.corners import ROOT

SEARCH = ROOT / "rtl" / "tempo_search.sv"
MODEL = ROOT / "model" / "jolt_tempo.sv"
SEARCH_BENCH = ROOT / "model" / "tempo_search_tb.sv"
RESET_BENCH = ROOT / "model" / "tempo_search_reset_tb.sv"
PARAMETER_FOLDER = ROOT / "model" / "params"
KNOWN_MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"
CORNERS = ("tt", "slow", "fast")
RESET_CORNER = "tt"
LISTED_UNKNOWNS = 10  # the reset bench prints this many unknown outputs one by one

NUMBER = r"-?\d+(?:\.\d+)?"
TABLE_LINE = re.compile(rf"table (\S+) code0_khz ({NUMBER}) code63_khz ({NUMBER})")
CASE_LINE = re.compile(rf"case (\S+) (\S+) target_khz ({NUMBER}) expect (-?\d+) got (-?\d+) "
                       r"cycles (\d+) (pass|FAIL|miss|stale) (\S+)")
CORNER_LINE = re.compile(rf"corner (\S+) cases (\d+) failures (\d+) misses (\d+) stale (\d+) "
                         rf"search_cycles (\d+) search_us ({NUMBER})")
UNKNOWN_LINE = re.compile(rf"unknown ({NUMBER}) (edge|assert) code (\S+) ten (\S) done (\S) fault (\S)")
RESET_LINE = re.compile(r"reset checks (\d+) unknown_outputs (\d+) search_done ([01]) "
                        r"search_fault ([01]) code (\S+)")


class LogicBenchError(RuntimeError):
    pass


# ICARUS

def _call(command, folder, name):
    return icarus.call(command, folder, name, LogicBenchError, r"fatal|error|sorry")[0]


def compile_bench(folder, name, top, bench, parameters):
    """iverilog -g2012 of the search, the model and one bench against one parameter file."""
    parameters = Path(parameters)
    if not parameters.is_file():
        raise LogicBenchError(f"missing parameter file {parameters}; make model-params writes it")
    binary = Path(folder) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, f'-P{top}.PARAMETERS="{parameters}"',
               "-o", str(binary), str(SEARCH), str(MODEL), str(bench)]
    _call(command, folder, f"{name}.iverilog")
    return binary


def simulate(folder, name, binary, plusargs=()):
    return _call(["vvp", "-n", str(binary), *plusargs], folder, f"{name}.vvp")


# SEARCH BENCH OUTPUT

def parse_search(text, corner):
    """Figures of one corner's run of tempo_search_tb, every line read and cross-checked."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "done":
        raise LogicBenchError(f"{corner}: the search bench did not print done")
    verdicts = {"pass": 0, "FAIL": 0, "miss": 0, "stale": 0}
    names, summary, table, nominal = set(), None, None, None
    for line in lines[:-1]:
        if summary is not None:
            raise LogicBenchError(f"{corner}: line after the summary: {line!r}")
        if match := TABLE_LINE.fullmatch(line):
            if table is not None or match[1] != corner:
                raise LogicBenchError(f"{corner}: unexpected table line: {line!r}")
            table = (float(match[2]), float(match[3]))
        elif match := CASE_LINE.fullmatch(line):
            name, expected, got, word, note = match[2], int(match[4]), int(match[5]), match[7], match[8]
            if match[1] != corner or name in names:
                raise LogicBenchError(f"{corner}: case of another corner or repeated: {line!r}")
            if (word in ("pass", "stale")) != (note == "-") or (note == "-" and got != expected):
                raise LogicBenchError(f"{corner}: verdict does not fit the case: {line!r}")
            names.add(name)
            verdicts[word] += 1
            if name == "nominal":
                nominal = (got, int(match[6]))
        elif match := CORNER_LINE.fullmatch(line):
            if match[1] != corner:
                raise LogicBenchError(f"{corner}: summary of another corner: {line!r}")
            summary = [int(match[group]) for group in range(2, 7)] + [float(match[7])]
        else:
            raise LogicBenchError(f"{corner}: unreadable line: {line!r}")
    if summary is None or table is None or nominal is None:
        raise LogicBenchError(f"{corner}: the search bench printed no summary, table or nominal case")
    cases, failures, misses, stale, cycles, microseconds = summary
    counted = (len(names), verdicts["FAIL"], verdicts["miss"], verdicts["stale"])
    if (cases, failures, misses, stale) != counted:
        raise LogicBenchError(f"{corner}: summary {summary[:4]} does not match the case lines {counted}")
    if cycles != nominal[1]:
        raise LogicBenchError(f"{corner}: search cycles {cycles} are not the nominal case's {nominal[1]}")
    return {"cases": cases, "failures": failures, "misses": misses, "stale": stale,
            "search_cycles": cycles, "search_us": microseconds, "code": nominal[0],
            "code0_khz": table[0], "code63_khz": table[1]}


def search_figures(results):
    """The search bench's figures over its corners."""
    figures = {name: sum(result[name] for result in results.values())
               for name in ("failures", "misses", "cases")}
    figures["stale_misses"] = sum(result["stale"] for result in results.values())
    for corner, result in results.items():
        figures[f"search_us_{corner}"] = result["search_us"]
        figures[f"code_{corner}"] = result["code"]
    return figures


def search_bench(folder):
    if not KNOWN_MISSES.is_file():
        raise LogicBenchError(f"missing {KNOWN_MISSES}")
    results = {}
    for corner in CORNERS:
        name = f"search_{corner}"
        binary = compile_bench(folder, name, "tempo_search_tb", SEARCH_BENCH,
                               PARAMETER_FOLDER / f"{corner}.params")
        text = simulate(folder, name, binary, [f"+corner={corner}", f"+misses={KNOWN_MISSES}"])
        results[corner] = parse_search(text, corner)
    return search_figures(results)


# RESET TEST OUTPUT

def parse_reset(text):
    """Figures of the reset test, every line read and cross-checked."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "done":
        raise LogicBenchError("the reset test did not print done")
    listed, summary = 0, None
    for line in lines[:-1]:
        if summary is not None:
            raise LogicBenchError(f"line after the reset summary: {line!r}")
        if UNKNOWN_LINE.fullmatch(line):
            listed += 1
        elif match := RESET_LINE.fullmatch(line):
            summary = match
        else:
            raise LogicBenchError(f"unreadable line: {line!r}")
    if summary is None:
        raise LogicBenchError("the reset test printed no summary")
    checks, unknowns = int(summary[1]), int(summary[2])
    if checks == 0:
        raise LogicBenchError("the reset test checked nothing")
    if listed != min(unknowns, LISTED_UNKNOWNS):
        raise LogicBenchError(f"{listed} unknown lines for {unknowns} unknown outputs")
    if summary[3] != "1":
        raise LogicBenchError("the search after the random inputs did not end")
    return {"unknown_outputs": unknowns, "checks": checks, "search_fault": int(summary[4])}


def reset_bench(folder):
    binary = compile_bench(folder, "reset", "tempo_search_reset_tb", RESET_BENCH,
                           PARAMETER_FOLDER / f"{RESET_CORNER}.params")
    return parse_reset(simulate(folder, "reset", binary))


# COMMAND

def main(bench):
    """Run bench(folder) -> figures in $SIGNOFF_DIR and print them, or report and exit non-zero."""
    name = Path(sys.argv[0]).stem
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise LogicBenchError("environment lacks SIGNOFF_DIR")
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        figures = bench(folder)
    except LogicBenchError as error:
        print(f"{name}: {error}", file=sys.stderr, flush=True)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.6g}")
    return 0
