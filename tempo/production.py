import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tempo import bench, icarus, measure, spice
from tempo.corners import ROOT

SEARCH_TOP = ROOT / "spice" / "jolt_tempo_search.spice"
SEARCH_RTL = [ROOT / "benches" / "tempo_search_cosim.sv", ROOT / "rtl" / "tempo_search.sv"]
COSIM_LIBRARY = "ivlng"
CODE_BITS = 6
LEVEL_TOLERANCE = 0.1  # share of the rail that a settled logic level may miss by
REVERSAL = re.compile(r"^Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!\s*$",
                      re.MULTILINE)
REPORT = re.compile(r"^tempo_search ([\d.]+) ns: code (\d+) ten ([01]) done ([01]) fault ([01])\s*$",
                    re.MULTILINE)


class ProductionError(bench.BenchError):
    pass


# SETTING

def vccd_of(setting):
    """The run's vccd, which must lie in the 1.8 V domain for the logic to be powered."""
    vccd = setting.vccd
    if not (isinstance(vccd, float) and math.isfinite(vccd) and 1.0 < vccd < 2.5):
        raise ProductionError(f"vccd {vccd} V lies outside the 1.8 V domain")
    return vccd


def compile_search(folder):
    """tempo_search and its vector wrapper, compiled for d_cosim into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "tempo_search.vvp"
    for source in SEARCH_RTL:
        if not source.is_file():
            raise ProductionError(f"missing file {source}")
    icarus.call(["iverilog", "-g2012", "-o", str(target)] + [str(source) for source in SEARCH_RTL],
                folder, "iverilog", ProductionError, r"fatal|error|sorry")
    if not target.is_file():
        raise ProductionError(f"iverilog wrote no {target}")
    return target


# CO-SIMULATION LOG

def reversals(log, bound):
    """The log less Icarus's time-reversal lines, and the largest reversal in seconds.

    d_cosim holds an output of the logic that falls inside a timestep and cuts the step short,
    so the analog time can fall back behind the logic's by a fraction of a step. The shim
    prints that as an error. Any reversal beyond bound is a real fault of the run.
    """
    largest = 0.0
    for match in REVERSAL.finditer(log):
        ahead, behind = float(match.group(1)), float(match.group(2))
        if not (math.isfinite(ahead) and math.isfinite(behind)):
            raise ProductionError(f"unreadable line: {match.group(0)}")
        largest = max(largest, ahead - behind)
    if largest > bound:
        raise ProductionError(f"the logic ran {largest * 1e9:.1f} ns ahead of the analog time, "
                              f"more than {bound * 1e9:.1f} ns")
    return REVERSAL.sub("", log), largest


def logic_reports(log):
    """(time in s, code, ten, done, fault) for each change of the logic's outputs."""
    return [(float(match.group(1)) * 1e-9, int(match.group(2)), int(match.group(3)),
             int(match.group(4)), int(match.group(5))) for match in REPORT.finditer(log)]


# RUN

def simulate(setting, name, deck, temperature):
    """Compile the logic, run deck(vvp) in the run's folder NAME and read its NAME.txt.

    Returns the run, its table and the logic's largest lead over the analog time.
    """
    folder = setting.folder / name
    vvp = compile_search(folder)
    result = spice.run(deck(vvp), folder, name, temperature=temperature,
                       excused=lambda log: reversals(log, bench.MAX_STEP)[0])
    _, lead = reversals(result.log, bench.MAX_STEP)
    return result, spice.read_table(folder / f"{name}.txt"), lead


# DECK PIECES

def models(vvp, vccd):
    """Bridges at the 1.8 V domain's levels and the compiled logic."""
    threshold = vccd / 2
    return "\n".join([
        # One threshold, so that a slow edge never reaches the logic as x.
        f".model tempo_search_in adc_bridge(in_low={threshold:g} in_high={threshold:g})",
        f'.model tempo_search d_cosim simulation="{COSIM_LIBRARY}" sim_args=["{vvp}"]',
        f".model tempo_search_out dac_bridge(out_low=0 out_high={vccd:g} t_rise=1n t_fall=1n)",
    ]) + "\n"


def search_pins(fuse, supply, vccd_supply, rst_n, start):
    """Sources, fuse code, tester pins and loads around one jolt_tempo_search."""
    if not (isinstance(fuse, int) and 0 <= fuse <= 63):
        raise ProductionError(f"fuse code {fuse!r} is not a whole number from 0 to 63")
    lines = [f"vsupply supply 0 {supply}", "rsupply supply vdd 1", "vground vss 0 0",
             f"vvccd vccd_supply 0 {vccd_supply}", "rvccd vccd_supply vccd 1"]
    for bit in range(CODE_BITS):
        source = "supply" if fuse >> bit & 1 else "0"
        lines.append(f"rpin{bit} {source} pin{bit} 1k")
    lines += [
        f"vrst rst_source 0 {rst_n}",
        "rrst rst_source rst_n 1k",
        f"vstart start_source 0 {start}",
        "rstart start_source start 1k",
        "cload clk vss 100f",
        "cload18 clk_1v8 vss 50f",
        "xdut vdd vss vccd pin0 pin1 pin2 pin3 pin4 pin5 rst_n start clk clk_1v8 "
        "code0 code1 code2 code3 code4 code5 ten done fault jolt_tempo_search",
    ]
    return "\n".join(lines) + "\n"


def preamble(title, setting, vdd, vccd):
    return (bench.preamble(title, setting.header, setting.netlist, vdd)
            + f".include {SEARCH_TOP}\n.param vccd={vccd:g}\n")


# MEASUREMENTS

@dataclass
class Levels:
    """Lowest and highest voltage of each pin over a window."""
    lowest: np.ndarray
    highest: np.ndarray


def levels(time, pins, start, stop):
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"fewer than two points between {start:g} and {stop:g} s")
    values = np.asarray([np.asarray(pin, dtype=float)[inside] for pin in pins])
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("pin voltages are not finite")
    return Levels(values.min(axis=1), values.max(axis=1))


def wrong_bits(window, code, rail, tolerance=LEVEL_TOLERANCE):
    """Pins of a window that left the rail of their bit of code, the lowest bit first."""
    if rail <= 0:
        raise measure.MeasureError(f"rail {rail} V")
    count = 0
    for bit, (lowest, highest) in enumerate(zip(window.lowest, window.highest)):
        if code >> bit & 1:
            count += lowest < (1 - tolerance) * rail
        else:
            count += highest > tolerance * rail
    return int(count)


def read_code(values, rail):
    """Code from the settled level of each bit, the lowest bit first, or an error on a mid level."""
    code = 0
    for bit, value in enumerate(values):
        if value > (1 - LEVEL_TOLERANCE) * rail:
            code |= 1 << bit
        elif value > LEVEL_TOLERANCE * rail:
            raise measure.MeasureError(f"bit {bit} sits at {value:.3f} V of {rail:g} V")
    return code
