import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from tempo import measure, spice
from tempo import trim as trimming
from tempo.corners import ROOT

TOP = ROOT / "spice" / "jolt_tempo.spice"
TARGET = trimming.TARGET
TRIM_VDD = 3.3
TRIM_TEMP = 27.0
SKIP_PERIODS = 3
MEASURED_PERIODS = 10
FEWEST_PERIODS = 4
MAX_STEP = 20e-9
RAMP = 10e-6
STARTUP_LENGTH = 150e-6
STARTUP_CLEAN_PERIODS = 8


class BenchError(RuntimeError):
    pass


@dataclass
class Setting:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    process: str
    vdd: float
    temp: float
    seed: str
    vccd: float = None

    @classmethod
    def from_environment(cls, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VCCD")
                   if not environ.get(name)]
        if missing:
            raise BenchError(f"environment lacks {', '.join(missing)}")
        header, netlist = Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"])
        for path in (header, netlist, TOP):
            if not path.is_file():
                raise BenchError(f"missing file {path}")
        try:
            vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
            vccd = float(environ["SIGNOFF_VCCD"])
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD={environ['SIGNOFF_VDD']!r}, "
                             f"SIGNOFF_TEMP={environ['SIGNOFF_TEMP']!r} or "
                             f"SIGNOFF_VCCD={environ['SIGNOFF_VCCD']!r} is not a number") from None
        if not (math.isfinite(vdd) and math.isfinite(temp) and vdd > 0):
            raise BenchError(f"bad supply {vdd} V or temperature {temp} C")
        if not (math.isfinite(vccd) and vccd > 0):
            raise BenchError(f"bad 1.8 V supply {vccd} V")
        folder = Path(environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        return cls(header.resolve(), netlist.resolve(), folder, environ.get("SIGNOFF_CORNER", ""),
                   environ.get("SIGNOFF_PROCESS", ""), vdd, temp, environ.get("SIGNOFF_SEED", ""),
                   vccd)


@dataclass
class Clock:
    code: int
    vdd: float
    temp: float
    frequency: float
    duty: float
    swing: float
    current: float
    periods: int
    cpu_seconds: float
    table: Path = None
    window: tuple = None


@dataclass
class Output18:
    duty: float
    swing: float
    current: float
    periods: int


def report(text):
    print(text, file=sys.stderr, flush=True)


# DECK PIECES

def preamble(title, header, netlist, vdd, top=True):
    """Title, models, cells and the supply override.

    The header ends with the run's own .temp and vdd, so every deck restates vdd after it
    and sets its temperature by option temp in the control block. A second .options temp=
    line does not override the header's .temp in ngspice 45.
    """
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    if top:
        lines.append(f".include {TOP}")
    lines.append(f".param vdd={vdd:g}")
    return "\n".join(lines) + "\n"


def control(temp, analysis, table, vectors):
    """Control block that runs one analysis and writes the vectors that a measure needs.

    Gear integration is used because trapezoidal ringing on the clk edges adds to the
    measured swing.
    """
    saved = " ".join(vectors)
    return "\n".join([
        ".control",
        "set num_threads=1",
        f"option temp={temp:g}",
        "option method=gear",
        f"save {saved}",
        analysis,
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {table} {saved}",
        ".endc",
        ".end",
    ]) + "\n"


def pins(code, supply, supply18="{vccd}"):
    """Sources and loads around jolt_tempo. vccd comes from the header's parameter unless given."""
    if not (isinstance(code, int) and 0 <= code <= 63):
        raise BenchError(f"trim code {code!r} is not a whole number from 0 to 63")
    # Every deck holds the same elements in the same order, so that one mismatch seed gives
    # the same device draws in the trim runs and in the measurement.
    lines = [f"vsupply supply 0 {supply}", "rsupply supply vdd 1", "vground vss 0 0",
             f"vsupply18 supply18 0 {supply18}", "rsupply18 supply18 vccd 1"]
    for bit in range(6):
        source = "supply" if code >> bit & 1 else "0"
        lines.append(f"rtrim{bit} {source} trim{bit} 1k")
    lines += ["cload clk vss 100f", "cload18 clk_1v8 vss 50f",
              "xdut vdd vss vccd trim0 trim1 trim2 trim3 trim4 trim5 clk clk_1v8 jolt_tempo"]
    return "\n".join(lines) + "\n"


# CLOCK AT ONE CONDITION

def clock_deck(setting, code, vdd, temp, stop):
    return (preamble(f"jolt_tempo clock at code {code}, {vdd:g} V, {temp:g} C",
                     setting.header, setting.netlist, vdd)
            + "\n" + pins(code, "{vdd}")
            + ".ic v(xdut.xring.stage1)=0\n\n"
            + control(temp, f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}", "clock.txt",
                      ["v(clk)", "i(vsupply)", "v(clk_1v8)", "i(vsupply18)"]))


def measure_clock(setting, code, vdd, temp, guess, name, slack=0.9):
    """Frequency, duty, swing and supply current over whole periods after the first few.

    The run is long enough for MEASURED_PERIODS at slack times the guessed frequency.
    """
    skip = SKIP_PERIODS / guess
    stop = skip + (MEASURED_PERIODS + 1) / (slack * guess)
    folder = setting.folder / name
    result = spice.run(clock_deck(setting, code, vdd, temp, stop), folder, name, temperature=temp)
    table = spice.read_table(folder / "clock.txt")
    time, clk, current = table["time"], table["v(clk)"], -table["i(vsupply)"]

    rising, falling = measure.edges(time, clk, vdd / 2, 0.1 * vdd)
    window = rising[rising >= skip]
    if window.size - 1 < FEWEST_PERIODS:
        raise measure.MeasureError(f"{name}: {max(window.size - 1, 0)} whole periods of clk after "
                                   f"{skip * 1e6:.1f} us, at least {FEWEST_PERIODS} needed")
    start, end = window[0], window[-1]
    clock = Clock(code, vdd, temp,
                  frequency=measure.frequency(window),
                  duty=measure.duty(window, falling),
                  swing=measure.swing(time, clk, start, end),
                  current=measure.average(time, current, start, end),
                  periods=window.size - 1,
                  cpu_seconds=result.cpu_seconds,
                  table=folder / "clock.txt",
                  window=(start, end))
    report(f"{name}: code {code}, {vdd:g} V, {temp:g} C, {clock.frequency / 1e3:.3f} kHz over "
           f"{clock.periods} periods, {stop * 1e6:.0f} us simulated, "
           f"cpu {result.cpu_seconds:.1f} s")
    return clock


# 1.8 V CLOCK

def output18(time, signal, current, vccd, start, end):
    """Duty and swing of clk_1v8 and the average vccd current, over start to end of a clk run.

    The duty is taken over the whole periods of clk_1v8 that begin at or after start.
    """
    try:
        vccd = float(vccd)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"1.8 V supply {vccd!r} is not a number") from None
    if not (math.isfinite(vccd) and vccd > 0):
        raise measure.MeasureError(f"bad 1.8 V supply {vccd} V")
    rising, falling = measure.edges(time, signal, vccd / 2, 0.1 * vccd)
    window = rising[rising >= start]
    if window.size - 1 < FEWEST_PERIODS:
        raise measure.MeasureError(f"{max(window.size - 1, 0)} whole periods of clk_1v8 after "
                                   f"{start * 1e6:.1f} us, at least {FEWEST_PERIODS} needed")
    return Output18(duty=measure.duty(window, falling),
                    swing=measure.swing(time, signal, start, end),
                    current=measure.average(time, current, start, end),
                    periods=window.size - 1)


def measure_output18(clock, vccd):
    """The 1.8 V clock of a clk run, read from the run's own table."""
    if clock.table is None or clock.window is None:
        raise BenchError("the clock run kept no table to read clk_1v8 from")
    table = spice.read_table(clock.table)
    for name in ("v(clk_1v8)", "i(vsupply18)"):
        if name not in table:
            raise BenchError(f"{clock.table} holds no {name}")
    start, end = clock.window
    return output18(table["time"], table["v(clk_1v8)"], -table["i(vsupply18)"], vccd, start, end)


# TRIM

def trim(setting):
    """Trim code at 3.3 V and 27 C for the run's process and mismatch sample.

    Returns the code and the clock measured at each code tried.
    """
    clocks = {}

    def at_code(code):
        # The untrimmed clock may lie 22% below target, so the first run is sized for that.
        guess, slack = TARGET, 0.8
        if clocks:
            ratio = trimming.units(code) / trimming.units(trimming.FIRST_CODE)
            guess = clocks[trimming.FIRST_CODE].frequency * ratio ** trimming.ASSUMED_SLOPE
            slack = 0.9
        clocks[code] = measure_clock(setting, code, TRIM_VDD, TRIM_TEMP, guess, f"trim_code{code}",
                                     slack)
        return clocks[code].frequency

    found = trimming.search(at_code)
    cpu = sum(clock.cpu_seconds for clock in clocks.values())
    label = " ".join(["trim", setting.corner] + ([f"seed {setting.seed}"] if setting.seed else []))
    report(f"{label.strip()}: code {found.code} at "
           f"{found.frequency / 1e3:.3f} kHz after {len(clocks)} transients, cpu {cpu:.1f} s")
    return found.code, clocks


def clock_after_trim(setting, code, clocks, vdd, temp, name):
    """Clock at vdd and temp, taken from the trim's own run when the condition is the trim's."""
    if math.isclose(vdd, TRIM_VDD) and math.isclose(temp, TRIM_TEMP):
        return clocks[code]
    return measure_clock(setting, code, vdd, temp, TARGET, name)


# START-UP

def startup_deck(setting, code, vdd, temp):
    return (preamble(f"jolt_tempo start-up at code {code}, {vdd:g} V, {temp:g} C",
                     setting.header, setting.netlist, vdd)
            + "\n" + pins(code, f"pwl(0 0 {RAMP:g} {{vdd}})") + "\n"
            + control(temp, f"tran {MAX_STEP:g} {STARTUP_LENGTH:g} 0 {MAX_STEP:g} uic",
                      "startup.txt", ["v(clk)"]))


# SUPPLY STEP

STEP_LOW = 3.0
STEP_HIGH = 5.0
STEP_EDGE = 100e-9
STEP_TIMES = (20e-6, 80e-6)  # up, then down
STEP_LENGTH = 140e-6
STEP_DELAY = 10e-6
STEP_SETTLED_PERIODS = 4


def step_deck(setting, code, temp):
    up, down = STEP_TIMES
    supply = (f"pwl(0 {STEP_LOW:g} {up:g} {STEP_LOW:g} {up + STEP_EDGE:g} {STEP_HIGH:g} "
              f"{down:g} {STEP_HIGH:g} {down + STEP_EDGE:g} {STEP_LOW:g})")
    return (preamble(f"jolt_tempo supply step at code {code}, {STEP_LOW:g} to {STEP_HIGH:g} V, "
                     f"{temp:g} C", setting.header, setting.netlist, STEP_LOW)
            + "\n" + pins(code, supply)
            + ".ic v(xdut.xring.stage1)=0\n\n"
            + control(temp, f"tran {MAX_STEP:g} {STEP_LENGTH:g} 0 {MAX_STEP:g}", "supplystep.txt",
                      ["v(clk)"]))


# ENTRY

def main(bench):
    """Run bench(setting) -> figures and print them, or report the failure and exit non-zero."""
    try:
        setting = Setting.from_environment()
        figures = bench(setting)
    except (BenchError, spice.SimulationError, measure.MeasureError, trimming.TrimError) as error:
        report(f"{Path(sys.argv[0]).stem}: {error}")
        return 1
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0
