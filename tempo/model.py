import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tempo import bench, icarus, measure, spice
from tempo import trim as trimming
from tempo.corners import ROOT

MODEL = ROOT / "model" / "jolt_tempo.sv"
MODEL_BENCH = ROOT / "model" / "jolt_tempo_tb.sv"
HELD_BIAS = ROOT / "benches" / "heldbias.sp"

REF_RANGE = (-40.0, 125.0)
REF_STEPS = 7  # eight temperatures for a cubic
RING_TEMPS = (-40.0, 0.0, 27.0, 60.0, 95.0, 125.0)
RING_CODES = (0, 16, 32, 48, 63)
BIT_CODES = (0, 1, 2, 4, 8, 16, 32)
# Code 24 is 80 units, twice the reference branch, as in the ref bench's read-out.
READ_CODE = 24
REF_TERMS = 4  # cubic in temperature
RATIO_TERMS = 4
TEMP_TERMS = 3
RATIO_CENTRE, RATIO_SPAN = 2.0, 0.8
TEMP_CENTRE, TEMP_SPAN = 27.0, 100.0
WORKING_CURRENT = (0.1e-6, 2e-6)
# Periods per ring run, after the same three settling periods as the whole-circuit clock.
RING_PERIODS = bench.SKIP_PERIODS + bench.MEASURED_PERIODS + 1
CHARGE_GUESS = 1.2e-11  # period times ibias, a little above the largest seen, sizes each run


class ModelError(bench.BenchError):
    pass


@dataclass
class Supply:
    """Block figures at one supply, and the model terms fitted to them."""
    vdd: float
    reference_temps: np.ndarray = None
    reference_currents: np.ndarray = None
    mirror_currents: dict = field(default_factory=dict)  # code to iout, at 27 C
    ring: list = field(default_factory=list)  # (temp, ratio, ibias, period, vring)
    reference_terms: np.ndarray = None
    mirror_units: np.ndarray = None
    charge_terms: np.ndarray = None

    def reference(self, temp):
        return np.polyval(self.reference_terms[::-1], (np.asarray(temp) - TEMP_CENTRE) / TEMP_SPAN)

    def ratio(self, code):
        return mirror_ratio(self.mirror_units, code)

    def charge(self, ratio, temp):
        return charge(self.charge_terms, ratio, temp)


# FITS

def _clean(*arrays):
    result = []
    for array in arrays:
        values = np.asarray(array, dtype=float)
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise ModelError(f"block result is not a finite series: {array!r}")
        result.append(values)
    if len({values.size for values in result}) != 1:
        raise ModelError("block result series differ in length")
    return result


def fit_reference(temps, currents, terms=REF_TERMS):
    """Powers of (T - 27)/100 for the reference current, in amperes."""
    temps, currents = _clean(temps, currents)
    if np.unique(temps).size < terms + 1:
        raise ModelError(f"reference fit needs {terms + 1} temperatures, got {np.unique(temps).size}")
    if np.any(currents < WORKING_CURRENT[0]) or np.any(currents > WORKING_CURRENT[1]):
        raise ModelError(f"reference current {currents.min():.3g} to {currents.max():.3g} A "
                         "leaves the working state")
    return np.polyfit((temps - TEMP_CENTRE) / TEMP_SPAN, currents, terms - 1)[::-1]


def fit_mirror(currents):
    """Unit currents of the trim mirror from iout at code 0 and at each bit alone.

    The first entry is iout at code 0, then the current that each bit adds, LSB first.
    """
    missing = [code for code in BIT_CODES if code not in currents]
    if missing:
        raise ModelError(f"trim run lacks codes {missing}")
    base = float(currents[0])
    units = [base] + [float(currents[1 << bit]) - base for bit in range(6)]
    if not all(math.isfinite(unit) and unit > 0 for unit in units):
        raise ModelError(f"trim mirror units are not all positive: {units}")
    return np.array(units)


def mirror_units_at(units, code):
    if not (isinstance(code, (int, np.integer)) and 0 <= code <= 63):
        raise ModelError(f"trim code {code!r} is not a whole number from 0 to 63")
    return units[0] + sum(units[bit + 1] for bit in range(6) if code >> bit & 1)


def mirror_ratio(units, code):
    """iout over the reference current, with READ_CODE at exactly 2."""
    return 2.0 * mirror_units_at(units, code) / mirror_units_at(units, READ_CODE)


def _charge_basis(ratio, temp, temp_terms):
    x = (np.asarray(ratio, dtype=float) - RATIO_CENTRE) / RATIO_SPAN
    y = (np.asarray(temp, dtype=float) - TEMP_CENTRE) / TEMP_SPAN
    return np.stack([x ** j * y ** k for j in range(RATIO_TERMS) for k in range(temp_terms)],
                    axis=-1)


def fit_charge(ratios, temps, charges):
    """Terms of the switching charge C (VGSn + VSGp) in powers of ratio and temperature.

    A supply run at one temperature only gets no temperature terms.
    """
    ratios, temps, charges = _clean(ratios, temps, charges)
    temp_terms = min(TEMP_TERMS, np.unique(temps).size)
    if np.unique(ratios).size < RATIO_TERMS:
        raise ModelError(f"ring fit needs {RATIO_TERMS} ratios, got {np.unique(ratios).size}")
    if np.any(charges <= 0):
        raise ModelError("ring run gave a charge that is not positive")
    basis = _charge_basis(ratios, temps, temp_terms)
    solution, _, rank, _ = np.linalg.lstsq(basis, charges, rcond=None)
    if rank < basis.shape[1]:
        raise ModelError(f"ring fit is singular (rank {rank} of {basis.shape[1]})")
    terms = np.zeros((RATIO_TERMS, TEMP_TERMS))
    terms[:, :temp_terms] = solution.reshape(RATIO_TERMS, temp_terms)
    return terms


def charge(terms, ratio, temp):
    return _charge_basis(ratio, temp, TEMP_TERMS) @ terms.reshape(-1)


def worst(values):
    """The value farthest from zero, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no finite values to pick the worst of")
    return float(values[np.argmax(np.abs(values))])


# PARAMETER FILE

def write_parameters(path, supplies, comments=()):
    """The model's parameter file, one 'key supply j k value' a line, after '#' comment lines."""
    lines = []
    for comment in comments:
        if "\n" in comment:
            raise ModelError(f"comment spans lines: {comment!r}")
        lines.append(f"# {comment}")
    for index, supply in enumerate(sorted(supplies, key=lambda item: item.vdd)):
        lines.append(f"supply {index} 0 0 {supply.vdd:.6f}")
        for k, value in enumerate(supply.reference_terms):
            lines.append(f"reference {index} 0 {k} {value:.12e}")
        for j, value in enumerate(supply.mirror_units):
            lines.append(f"mirror {index} {j} 0 {value:.12e}")
        for j in range(RATIO_TERMS):
            for k in range(TEMP_TERMS):
                lines.append(f"charge {index} {j} {k} {supply.charge_terms[j, k]:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")


# BLOCK RUNS

def _supply_pins():
    lines = ["vsupply vdd 0 {supply}", "vground vss 0 0"]
    for bit in range(6):
        lines += [f"vtrim{bit} code{bit} 0 0", f"rtrim{bit} code{bit} trim{bit} 1k"]
    return "\n".join(lines) + "\n"


def reference_deck(setting, voltages):
    """tempo_ref and tempo_trim as in the whole circuit, iout read into a ring bias diode.

    Each supply gets a temperature sweep at READ_CODE, then code 0 and each trim bit alone at 27 C.
    """
    lines = [bench.preamble("jolt_tempo reference and trim mirror blocks", setting.header,
                            setting.netlist, voltages[0], top=False),
             f".param supply={voltages[0]:g}",
             _supply_pins(),
             "xref vdd vss vbp vbc tempo_ref",
             "xtrim vdd vss vbp vbc trim0 trim1 trim2 trim3 trim4 trim5 iout tempo_trim",
             "vsense iout ibias 0",
             "xnbias ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 "
             "pd=2.58 ps=2.58 m=4 mult=4",
             "cvbp vbp vss 20f", "cvbc vbc vss 20f", "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=12"]
    low, high = REF_RANGE
    step = (high - low) / REF_STEPS
    for index, vdd in enumerate(voltages):
        lines += [f"alterparam supply={vdd:g}", "reset"]
        lines += [f"alter vtrim{bit} dc={vdd if READ_CODE >> bit & 1 else 0:g}" for bit in range(6)]
        lines += [f"dc temp {low:g} {high + step / 2:g} {step:.10g}",
                  f"wrdata reference{index}.txt i(vsense)", "destroy all", "option temp=27"]
        for code in BIT_CODES:
            for bit in range(6):
                lines.append(f"alter vtrim{bit} dc={vdd if code >> bit & 1 else 0:g}")
            lines += ["op", "let unit = i(vsense)", f"echo mirror{index}_code{code} = $&unit",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_deck(setting, points, own_draws=False):
    """tempo_ring with tempo_schmitt as its load, on held bias and a set ibias, one run a point.

    Each point is (index, supply, temp, hold, ibias), currents in amperes. The feed of the
    ring's rail copies the held bias, as it copies the reference in the whole circuit.
    With own_draws, unpowered copies of tempo_ref and tempo_trim come first, so that the ring
    draws the mismatch that it has in the whole circuit, at six times the run time.
    """
    first = points[0]
    dummies = ["vdead dead 0 0", "xrefunpowered dead dead deadbp deadbc tempo_ref",
               "xtrimunpowered dead dead deadbp deadbc dead dead dead dead dead dead deadout "
               "tempo_trim"] if own_draws else []
    lines = [bench.preamble("jolt_tempo ring block on held bias", setting.header, setting.netlist,
                            first[1], top=False),
             f".param supply={first[1]:g} hold_ua=1 ibias_ua=2",
             "vsupply vdd 0 {supply}", "vground vss 0 0", *dummies,
             "xring vdd vss vbp vbc ibias osc vring nbias pbias tempo_ring",
             "xschmitt vdd vss vring nbias pbias osc clk tempo_schmitt",
             "iring vdd ibias {ibias_ua * 1u}",
             f".include {HELD_BIAS}",
             "cload clk vss 100f",
             "cvbp vbp vss 20f", "cvbc vbc vss 20f", "ciout ibias vss 15f", "cosc osc vss 10f",
             "cvring vring vss 15f", "cnbias nbias vss 10f", "cpbias pbias vss 10f",
             ".ic v(xring.stage1)=0", "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=12"]
    for index, vdd, temp, hold, ibias in points:
        stop = RING_PERIODS * CHARGE_GUESS / ibias
        lines += [f"alterparam supply={vdd:g}", f"alterparam hold_ua={hold * 1e6:.9g}",
                  f"alterparam ibias_ua={ibias * 1e6:.9g}", "reset", f"option temp={temp:g}",
                  "option method=gear", "save v(clk) v(vring)",
                  f"tran {bench.MAX_STEP:g} {stop:.6g} 0 {bench.MAX_STEP:g}",
                  f"wrdata ring{index}.txt v(clk) v(vring)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _ring_point(folder, index, vdd, ibias):
    table = spice.read_table(folder / f"ring{index}.txt")
    time, clk, vring = table["time"], table["v(clk)"], table["v(vring)"]
    skip = bench.SKIP_PERIODS * CHARGE_GUESS / ibias
    rising, _ = measure.edges(time, clk, vdd / 2, 0.1 * vdd)
    window = rising[rising >= skip]
    if window.size - 1 < bench.FEWEST_PERIODS:
        raise ModelError(f"ring run {index}: {max(window.size - 1, 0)} whole periods after "
                         f"{skip * 1e6:.1f} us")
    period = 1.0 / measure.frequency(window)
    return period, measure.average(time, vring, window[0], window[-1])


def characterise(setting, ring_temps, folder, own_draws=False, report=bench.report):
    """Block runs at each supply and the model terms fitted to them.

    ring_temps maps each supply to the temperatures of its ring runs. own_draws gives the ring
    runs the whole circuit's mismatch draw (see ring_deck).
    """
    folder = Path(folder)
    ring_temps = {round(vdd, 6): temps for vdd, temps in ring_temps.items()}
    voltages = sorted(ring_temps)
    supplies = [Supply(vdd) for vdd in voltages]

    # REFERENCE AND MIRROR
    run = spice.run(reference_deck(setting, voltages), folder / "blocks", "blocks")
    for index, supply in enumerate(supplies):
        table = spice.read_table(folder / "blocks" / f"reference{index}.txt")
        scale = next(name for name in table if name != "i(vsense)")
        supply.reference_temps = table[scale]
        supply.reference_currents = table["i(vsense)"] / 2
        supply.reference_terms = fit_reference(supply.reference_temps, supply.reference_currents)
        names = [f"mirror{index}_code{code}" for code in BIT_CODES]
        values = spice.read_values(run.log, names)
        supply.mirror_currents = {code: values[f"mirror{index}_code{code}"] for code in BIT_CODES}
        supply.mirror_units = fit_mirror(supply.mirror_currents)
    report(f"model blocks: reference and mirror at {', '.join(f'{v:g}' for v in voltages)} V, "
           f"cpu {run.cpu_seconds:.1f} s")

    # RING
    points = []
    for supply in supplies:
        for temp in ring_temps[supply.vdd]:
            hold = float(supply.reference(temp))
            for code in RING_CODES:
                ratio = supply.ratio(code)
                points.append((len(points), supply.vdd, float(temp), hold, ratio * hold))
    run = spice.run(ring_deck(setting, points, own_draws), folder / "ring", "ring")
    for index, vdd, temp, hold, ibias in points:
        period, vring = _ring_point(folder / "ring", index, vdd, ibias)
        supply = next(item for item in supplies if item.vdd == vdd)
        supply.ring.append((temp, ibias / hold, ibias, period, vring))
    for supply in supplies:
        temps, ratios, ibiases, periods, _ = np.array(supply.ring).T
        supply.charge_terms = fit_charge(ratios, temps, periods * ibiases / 5)
    report(f"model blocks: {len(points)} ring runs, cpu {run.cpu_seconds:.1f} s")
    return supplies


def fit_residuals(supplies):
    """Worst reference residual in ppm and worst ring period residual in percent."""
    reference, ring = [], []
    for supply in supplies:
        fitted = supply.reference(supply.reference_temps)
        reference.append(worst((fitted / supply.reference_currents - 1) * 1e6))
        temps, ratios, ibiases, periods, _ = np.array(supply.ring).T
        model = 5 * supply.charge(ratios, temps) / ibiases
        ring.append(worst((model / periods - 1) * 100))
    return worst(reference), worst(ring)


# ICARUS

class Model:
    """The SystemVerilog model compiled against one parameter file."""

    def __init__(self, supplies, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.parameters = self.folder / "model.params"
        write_parameters(self.parameters, supplies)
        self.binary = self.folder / "model.vvp"
        command = ["iverilog", "-g2012", f'-Pjolt_tempo_tb.PARAMETERS="{self.parameters}"',
                   "-o", str(self.binary), str(MODEL), str(MODEL_BENCH)]
        self._call(command, "iverilog")

    def _call(self, command, name):
        return icarus.call(command, self.folder, name, ModelError)[1]

    def _periods(self, arguments, key):
        output = self._call(["vvp", "-n", str(self.binary)] + arguments, "vvp")
        lines = output.splitlines()
        if "done" not in lines:
            raise ModelError(f"model run {' '.join(arguments)} did not finish")
        periods = {}
        for line in lines:
            words = line.split()
            if words and words[0] == key:
                if len(words) != 4 or words[2] != "period_ns":
                    raise ModelError(f"model printed an unreadable line: {line!r}")
                periods[float(words[1])] = float(words[3]) * 1e-9
        if not periods:
            raise ModelError(f"model run {' '.join(arguments)} printed no period")
        return periods

    def codes(self, vdd, temp):
        periods = self._periods(["+mode=codes", f"+vdd={vdd:g}", f"+temp={temp:g}"], "code")
        if sorted(periods) != list(range(64)):
            raise ModelError(f"model printed codes {sorted(periods)}, not 0 to 63")
        return {int(code): period for code, period in periods.items()}

    def sweep(self, vdd, code, start=-40.0, stop=125.0, step=1.0):
        periods = self._periods(["+mode=sweep", f"+vdd={vdd:g}", f"+code={code}",
                                 f"+from={start:g}", f"+to={stop:g}", f"+step={step:g}"], "temp")
        expected = int(round((stop - start) / step)) + 1
        if len(periods) != expected:
            raise ModelError(f"model sweep printed {len(periods)} temperatures, {expected} expected")
        return periods

    def trim(self):
        """Trim code at 3.3 V and 27 C, by the product's own search on the model's clock.

        Returns the code, the period at each code, and whether 250 kHz lies beyond the trim range,
        in which case the code is the end nearer to it.
        """
        periods = self.codes(bench.TRIM_VDD, bench.TRIM_TEMP)
        frequencies = [1.0 / periods[code] for code in range(64)]
        if max(frequencies) < trimming.TARGET:
            return trimming.HIGHEST_CODE, periods, True
        if min(frequencies) > trimming.TARGET:
            return trimming.LOWEST_CODE, periods, True
        found = trimming.search(lambda code: frequencies[code])
        return found.code, periods, False


def frequency_deviation(periods):
    """Worst deviation in percent of frequency from its 27 C value over a sweep."""
    if bench.TRIM_TEMP not in periods:
        raise ModelError("the sweep misses 27 C")
    reference = periods[bench.TRIM_TEMP]
    return worst([(reference / period - 1) * 100 for period in periods.values()])
