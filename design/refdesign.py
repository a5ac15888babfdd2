"""Design runs of the reference core: the two-step choice of M and dR, the loop and its operating point."""
import argparse
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tempo import bench, records, spice
from tempo.corners import ROOT, leaf_netlist, load_corners, model_header

CELL = ROOT / "spice" / "tempo_ref.spice"
TOP = ROOT / "spice" / "jolt_tempo.spice"
REF_LOAD = ROOT / "benches" / "refload.sp"
SEGMENT = r"sky130_fd_pr__res_high_po w=1.41 l=(\S+)"
# The cascode carries the whole branch current, however the mirror below it is split.
CORE_PROBE = "@m.xref.xmpc0.msky130_fd_pr__pfet_g5v0d10v5[id]"

# The working branch current stays below 1.6 uA at every corner, temperature and supply.
# Anything above UPPER_STATE is taken as a landing on the core's upper state.
UPPER_STATE = 2e-6
LOOP_SUPPLIES = (3.0, 5.0)
LOOP_TEMPS = (-40, 27, 125)
LOOP_STEP = 0.05
ZERO_BIAS = 20e-9

# Process and passives of the loop runs: the three sign-off corners, the crossings of
# transistors against passives, and ff devices with nominal passives.
LOOP_PROCESSES = {
    "tt": {},
    "slow": {},
    "fast": {},
    "ss_low": {"process": "ss", "res": "low", "cap": "low"},
    "ff_high": {"process": "ff", "res": "high", "cap": "high"},
    "ff_nominal": {"process": "ff", "res": "nom", "cap": "nom"},
}


def loop_corner(name):
    base = {"ss_low": "slow", "ff_high": "fast", "ff_nominal": "fast"}.get(name, name)
    settings = dict(load_corners()[base])
    settings.update(LOOP_PROCESSES[name])
    return settings


class UpperState(spice.SimulationError):
    pass


def check_working(current, where, upper=UPPER_STATE):
    current = np.atleast_1d(np.asarray(current, dtype=float))
    if not np.all(np.isfinite(current)):
        raise spice.SimulationError(f"{where}: branch current is not finite")
    if upper is not None and current.max() > upper:
        raise UpperState(f"{where}: branch current {current.max() * 1e6:.2f} uA, "
                         f"the operating point is on the upper state")
    if current.min() < 0.2e-6:
        raise spice.SimulationError(f"{where}: branch current {current.min() * 1e9:.1f} nA, "
                                    f"the reference did not start")


def cell_text():
    return CELL.read_text()


def m1_width(text):
    return float(re.search(r"^xm1a \S+ \S+ \S+ \S+ \S+ w=(\S+)", text, re.M).group(1))


def chain_name(index):
    """Instance suffix of the index-th segment of a chain: a to z, then aa, ab and on."""
    name = ""
    index += 1
    while index:
        index, rest = divmod(index - 1, 26)
        name = chr(97 + rest) + name
    return name


def resistor_chain(text, branch, count, length, width=1.41):
    """The cell with R0 or R1 replaced by count equal res_high_po segments, in the old place."""
    lines = text.splitlines()
    pattern = re.compile(rf"xr{branch}[a-z]+ ")
    places = [k for k, line in enumerate(lines) if pattern.match(line)]
    start, end = ("s0", "e0") if branch == "0" else ("s1", "e1")
    nodes = [start] + [f"r{branch}n{k}" for k in range(1, count)] + [end]
    chain = [f"xr{branch}{chain_name(k)} {nodes[k]} {nodes[k + 1]} vss "
             f"sky130_fd_pr__res_high_po w={width} l={length:.2f}" for k in range(count)]
    if not places:
        raise ValueError(f"the cell holds no R{branch} segment")
    kept = [line for k, line in enumerate(lines) if k not in places]
    kept[places[0]:places[0]] = chain
    return "\n".join(kept) + "\n"


def variant(text, width=None, r0_segments=None, r1_segments=None):
    """The reference cell with another M1 width or other segment counts for R0 and R1."""
    if width is not None:
        area = round(0.29 * width, 3)
        perimeter = round(2 * width + 0.58, 3)
        text = re.sub(r"^(xm1[a-z]+ \S+ \S+ \S+ \S+ \S+) w=\S+ l=20 ad=\S+ as=\S+ pd=\S+ ps=\S+",
                      rf"\1 w={width:.3f} l=20 ad={area} as={area} pd={perimeter} ps={perimeter}",
                      text, flags=re.M)
    for branch, count in (("0", r0_segments), ("1", r1_segments)):
        if count is not None:
            length = float(re.search(rf"^xr{branch}[a-z]+ .*{SEGMENT}", text, re.M).group(1))
            text = resistor_chain(text, branch, count, length)
    return text


def simulate(deck):
    with tempfile.TemporaryDirectory() as folder:
        spice.run(deck, folder, "run")
        outputs = {file.name: np.loadtxt(file, ndmin=2) for file in Path(folder).glob("*.dat")}
    if not outputs:
        raise spice.SimulationError("ngspice wrote no data")
    return outputs


def unit_load(count=8):
    lines = []
    for k in range(count):
        lines.append(f"xlu{k} lu{k} vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58")
        lines.append(f"xluc{k} iout vbc lu{k} vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    return "\n".join(lines) + "\nvout iout 0 1.3\n"


def temperature_curve(text, corner="tt", vdd=None, settings=None, upper=UPPER_STATE, readout=False):
    """Core branch current against temperature, swept outwards from 27 C.

    A search that passes through untuned variants gives upper=None, since their working current
    can lie well above 1 uA. With readout, the current is the ref bench's own: half of the trim
    mirror's 80-unit copy, with the bench's whole load.
    """
    settings = settings or load_corners()[corner]
    vdd = settings["vdd"] if vdd is None else vdd
    if readout:
        load, save, current = f".include {REF_LOAD}\n", "", "i(vsense) / 2"
    else:
        load, save, current = unit_load(), f"save {CORE_PROBE}\n", f"abs({CORE_PROBE})"
    deck = (f"reference temperature curve\n{model_header(settings, 27, vdd)}{text}\n"
            f"vdd vdd 0 {vdd}\nxref vdd 0 vbp vbc tempo_ref\n{load}"
            f".control\nset num_threads=1\noptran 1 1 1 0 0 0\n{save}"
            f"dc temp 27 125 7\nlet core = {current}\nwrdata hot.dat core\n"
            f"dc temp 27 -40 -6.7\nlet core = {current}\nwrdata cold.dat core\n.endc\n.end\n")
    data = simulate(deck)
    hot, cold = data["hot.dat"], data["cold.dat"]
    temp = np.concatenate([cold[::-1, 0], hot[1:, 0]])
    current = np.concatenate([cold[::-1, 1], hot[1:, 1]])
    check_working(current, f"temperature curve at {corner}, {vdd:g} V", upper)
    return temp, current


def box_drift(temp, current):
    i27 = np.interp(27, temp, current)
    return i27, (current.max() - current.min()) / (i27 * (temp.max() - temp.min())) * 1e6


def tune_width(text, target=1e-6, corner="tt"):
    """M1 width that gives the target core current at 27 C, by a secant in log-log."""
    width_a = m1_width(text)
    current_a = box_drift(*temperature_curve(variant(text, width_a), corner, upper=None))[0]
    width_b = width_a * 0.97
    for _ in range(8):
        current_b = box_drift(*temperature_curve(variant(text, width_b), corner, upper=None))[0]
        if abs(current_b / target - 1) < 0.002:
            break
        slope = (np.log(current_b) - np.log(current_a)) / (np.log(width_b) - np.log(width_a))
        width_a, current_a = width_b, current_b
        width_b = float(np.exp(np.log(width_b) + (np.log(target) - np.log(current_b)) / slope))
        width_b = min(max(width_b, 9.0), 40.0)
    return width_b


def sign_sweep(pairs):
    text = cell_text()
    rows = []
    for r0, r1 in pairs:
        shape = variant(text, r0_segments=r0, r1_segments=r1)
        width = tune_width(shape)
        temp, current = temperature_curve(variant(shape, width))
        i27, drift = box_drift(temp, current)
        rows.append((r0, r1, width, width / 8.3, i27, drift,
                     current[0] / i27 - 1, current[-1] / i27 - 1))
    return rows


def broken_loop(corner, temp, vdd, text=None, downward=False, step=1e-3):
    """Current that the cell pushes into vg when vg is forced, swept over 0 V to the supply.

    The whole cell is kept, with its cascodes and bias, and eight trim units load vbp and vbc.
    kick is held at vss, so the start-up stays released and the sweep sees the core loop alone.
    """
    text = (text or cell_text()).replace(".subckt tempo_ref vdd vss vbp vbc",
                                         ".subckt tempo_ref vdd vss vbp vbc vg", 1)
    text = text.replace(".ends tempo_ref", "vkickoff kick vss 0\n.ends tempo_ref")
    settings = loop_corner(corner)
    sweep = f"dc vcut {vdd} 0 {-step}" if downward else f"dc vcut 0 {vdd} {step}"
    deck = (f"reference loop cut at vg\n{model_header(settings, temp, vdd)}{text}\n"
            f"vdd vdd 0 {vdd}\nxref vdd 0 vbp vbc vg tempo_ref\n{unit_load()}vcut vg 0 0\n"
            f".control\nset num_threads=1\noption temp={temp}\n"
            f"save vcut#branch {CORE_PROBE}\n{sweep}\n"
            f"let error = vcut#branch\nlet core = abs({CORE_PROBE})\n"
            f"wrdata cut.dat error core\n.endc\n.end\n")
    table = simulate(deck)["cut.dat"]
    if table.shape[1] != 4 or table.shape[0] < vdd / step:
        raise spice.SimulationError(f"loop cut at {corner}, {vdd:g} V, {temp:g} C: "
                                    f"{table.shape[0]} points of {table.shape[1] // 2} vectors")
    if downward:
        table = table[::-1]
    return table[:, 0], table[:, 1], table[:, 3]


def segment_variant(text, length):
    return re.sub(r"(sky130_fd_pr__res_high_po w=1\.41 l=)\S+", rf"\g<1>{length:.2f}", text)


def loop_voltages(corner, temps, text=None):
    """I, I*dR and dVBE of the closed loop at each temperature, at the corner's supply."""
    text = text or cell_text()
    settings = load_corners()[corner]
    keeper = "@m.xref.xmla15.msky130_fd_pr__pfet_g5v0d10v5[id]"
    lines = [f"reference loop voltages\n{model_header(settings, 27)}{text}",
             f"vdd vdd 0 {settings['vdd']}", "xref vdd 0 vbp vbc tempo_ref", unit_load(),
             ".control", "set num_threads=1", "optran 1 1 1 0 0 0"]
    for temp in temps:
        lines += [f"option temp={temp}", "op",
                  f"let core = abs({CORE_PROBE})",
                  "let drop = v(xref.s1) - v(xref.e1) - v(xref.s0) + v(xref.e0)",
                  "let dvbe = v(xref.e1) - v(xref.e0)",
                  f"let keeper = abs({keeper})",
                  f"wrdata v{int(temp) + 100}.dat core drop dvbe keeper"]
    lines += [".endc", ".end"]
    data = simulate("\n".join(lines) + "\n")
    rows = {}
    for temp in temps:
        values = data[f"v{int(temp) + 100}.dat"][0][1::2]
        check_working(values[0], f"loop at {corner}, {settings['vdd']:g} V, {temp} C")
        rows[temp] = values
    return rows


def held_state(state, vdd, port="vbc"):
    """An .ic line that holds the cell's nodes on the old upper state or on the zero state."""
    if state == "upper":
        levels = {"vg": vdd - 0.9, "vbpc": vdd - 2.46, "vbc": 0.23, "vnc": vdd - 0.5, "m0d": 2.46,
                  "m1d": 2.67, "s0": 0.98, "s1": 1.4, "kick": 0.8, "kickb": vdd, "kick2": 0}
    else:
        levels = {"vg": 0.36, "vbpc": vdd - 0.5, "vbc": vdd - 0.5, "vnc": 0.8, "m0d": 0, "m1d": 0,
                  "s0": 0, "s1": 0, "kick": 0.3, "kickb": vdd, "kick2": 0}
    names = {node: port if node == "vbc" else f"xref.{node}" for node in levels}
    return ".ic " + " ".join(f"v({names[node]})={level:.3f}" for node, level in levels.items()) + "\n"


def core_ops(corner, vdd, temps, state=None, text=None):
    """Branch current of the cell with eight trim units at each temperature.

    With no state this is a plain operating point. Otherwise the operating point is found with
    the cell's nodes held on that state, and the current is read 100 us after release.
    """
    text = text or cell_text()
    lines = [f"reference operating points\n{model_header(loop_corner(corner), 27, vdd)}{text}",
             f"vdd vdd 0 {vdd}", "xref vdd 0 vbp vbc tempo_ref", unit_load(),
             held_state(state, vdd) if state else "", ".control", "set num_threads=1",
             f"save {CORE_PROBE}"]
    for temp in temps:
        lines.append(f"option temp={temp}")
        if state:
            lines += ["tran 100n 100u", f"let trace = abs({CORE_PROBE})",
                      "let core = trace[length(trace) - 1]", f"echo held {temp} $&core"]
        else:
            lines += ["op", f"let core = abs({CORE_PROBE})", f"echo held {temp} $&core"]
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        log = spice.run("\n".join(lines) + "\n", folder, "run").log
    found = dict(re.findall(r"^held (\S+) (\S+)$", log, re.M))
    missing = [temp for temp in temps if str(temp) not in found]
    if missing:
        raise spice.SimulationError(f"operating points at {corner}, {vdd:g} V: none at {missing}")
    return [float(found[str(temp)]) for temp in temps]


def whole_circuit_op(corner, temp, vdd, code=32):
    """Branch current, supply current and vring of the whole circuit from a plain operating point."""
    probe = CORE_PROBE.replace("xref", "xdut.xref")
    deck = (f"whole circuit operating point\n{model_header(loop_corner(corner), temp, vdd)}{leaf_netlist()}"
            f"{TOP.read_text()}\n{bench.pins(code, vdd)}"
            f".control\nset num_threads=1\noption temp={temp}\nop\n"
            f"let core = abs({probe})\nlet supply = -vsupply#branch\n"
            f"wrdata op.dat core supply v(xdut.vring)\n.endc\n.end\n")
    return simulate(deck)["op.dat"][0][1::2]


def crossings(gate, error, current):
    """Zero crossings of the loop error as (vg, branch current, stable or unstable)."""
    found = []
    for k in np.flatnonzero(np.sign(error[1:]) != np.sign(error[:-1])):
        if error[k] == 0 and k > 0:
            continue
        fraction = error[k] / (error[k] - error[k + 1])
        where = gate[k] + fraction * (gate[k + 1] - gate[k])
        current_there = current[k] + fraction * (current[k + 1] - current[k])
        kind = "stable" if error[k + 1] < error[k] else "unstable"
        found.append((where, current_there, kind))
    return found


HEAD_LENGTH = 0.5
ANCHOR_LENGTH = 19.0


def segment_ohms(length, width=1.41):
    """Nominal res_high_po segment at 30 C: a head with no TC and a body of l + 0.247 um."""
    return 345.8 / (width + 0.156) + 325.0 * (length + 0.247) / width


def head_shape(text, heads, r0_segments, r0_length):
    """R1 as a chain of short head-rich segments against R0 of long body-rich ones."""
    text = resistor_chain(text, "1", heads, HEAD_LENGTH)
    return resistor_chain(text, "0", r0_segments, r0_length)


def anchor_count(heads, drop=6e3):
    """Fewest R0 segments of at most ANCHOR_LENGTH that leave dR near drop."""
    return max(1, math.ceil((heads * segment_ohms(HEAD_LENGTH) - drop) / segment_ohms(ANCHOR_LENGTH)))


def ends(temp, current):
    i27, drift = box_drift(temp, current)
    return i27, drift, current[0] / i27 - 1, current[-1] / i27 - 1


def level_length(heads, r0_segments, low=15.0, high=21.0, text=None):
    """R0 segment length that levels the two ends at typical, M1 retuned to 1 uA each time."""
    text = text or cell_text()

    def tilt(length):
        shape = head_shape(text, heads, r0_segments, length)
        width = tune_width(shape)
        i27, drift, cold, hot = ends(*temperature_curve(variant(shape, width)))
        return cold - hot, width

    (tilt_low, _), (tilt_high, width) = tilt(low), tilt(high)
    for _ in range(6):
        length = high - tilt_high * (high - low) / (tilt_high - tilt_low)
        low, tilt_low = high, tilt_high
        high = length
        tilt_high, width = tilt(high)
        if abs(tilt_high) < 1e-3:
            break
    return high, width


def cold_ratio(text, corner):
    """I dR / dVBE at -40 C, or None when the operating point lands on the upper state."""
    try:
        current, drop, dvbe, _ = loop_voltages(corner, [-40], text)[-40]
    except UpperState:
        return None
    return drop / dvbe


# KIT MISMATCH PARAMETERS (models_global.spice of the combined model set)
SIGMA_VTH_NFET = 8.2e-3   # V um, sw_mm_vth0 of nfet_g5v0d10v5
SIGMA_VTH_PFET = 12.0e-3  # V um, sw_mm_vth0 of pfet_g5v0d10v5
SIGMA_IS_PNP = 0.13 * 1.662e-2  # mm_is of one pnp_05v5_W3p40L3p40 unit, on IS and on XTI
PNP_XTI = 5.0             # xti of the W3p40L3p40 model, scaled by (1 + mm_is)
PNP_NF = 1.0009
PNP_TNOM = 303.15         # tref = 30
SIGMA_HEAD = 6.3e-2       # res_high_po head, over sqrt(w)
SIGMA_BODY = 2.06e-2      # res_high_po body, over sqrt(w l)
BODY_TC = "tc1=0.514e-3 tc2=1.22e-6"


def devices(text, pattern):
    """(w, l) of every instance whose name matches pattern."""
    found = []
    for line in text.splitlines():
        if re.match(pattern, line):
            found.append((float(re.search(r" w=(\S+)", line).group(1)), float(re.search(r" l=(\S+)", line).group(1))))
    return found


def pair_sigmas(text):
    """One sigma of each core pair, from the kit's mismatch parameters and the drawn sizes."""
    def stack(units, sigma=SIGMA_VTH_NFET):
        # An array of equal units, in series or in parallel, averages their threshold draws.
        return math.sqrt(sum((sigma / math.sqrt(w * l)) ** 2 for w, l in units)) / len(units)

    nmos = math.hypot(stack(devices(text, r"xm0[a-z]+ ")), stack(devices(text, r"xm1[a-z]+ ")))
    pmos = math.hypot(stack(devices(text, r"xmp0[a-z]* "), SIGMA_VTH_PFET),
                      stack(devices(text, r"xmp1[a-z]* "), SIGMA_VTH_PFET))
    units0 = len(re.findall(r"^xq0[a-z]+ ", text, re.M))
    units1 = len(re.findall(r"^xq1[a-z]* ", text, re.M))
    pnp = SIGMA_IS_PNP * math.sqrt(1 / units0 + 1 / units1)
    segments = devices(text, r"xr[01][a-z]+ ")
    head = math.sqrt(sum((SIGMA_HEAD / math.sqrt(w) * 345.8 / (w + 0.156)) ** 2 for w, l in segments))
    body = math.sqrt(sum((SIGMA_BODY / math.sqrt(w * l) * 325.0 * (l + 0.247) / w) ** 2 for w, l in segments))
    return {"nmos": nmos, "pmos": pmos, "pnp": pnp, "head": head, "body": body}


def offset(text, source, sign, sigmas):
    """The cell with one pair moved by sign times its sigma, in the direction that raises branch 1."""
    lines = text.splitlines()
    value = sign * sigmas[source]
    if source == "nmos":
        lines = [re.sub(r"^(xm1[a-z]+ \S+) vg ", r"\1 vgoff ", line) for line in lines]
        extra = [f"voffn vgoff vg {value:.6e}"]
    elif source == "pmos":
        lines = [re.sub(r"^(xmp1[a-z]* \S+) vbpc ", r"\1 vbpcoff ", line) for line in lines]
        extra = [f"voffp vbpcoff vbpc {-value:.6e}"]
    elif source == "pnp":
        # The kit's mm_is scales IS and XTI alike, so the step on VEB grows with ln(T/Tnom)
        # and is mostly a tilt. A step in IS alone misses most of it.
        lines = [re.sub(r"^(xq1 \S+ \S+) e1 ", r"\1 e1off ", line) for line in lines]
        thermal = "8.617333e-5 * (temper + 273.15)"
        extra = [f"boffq e1 e1off v = {thermal} * ({PNP_NF} * ln(1 + {value:.6e}) + "
                 f"{PNP_XTI} * {value:.6e} * ln((temper + 273.15) / {PNP_TNOM}))"]
    else:
        # The +sigma step goes into R1 and the -sigma step into R0, so no resistor is negative.
        branch, node = ("1", "e1") if sign > 0 else ("0", "e0")
        lines = [re.sub(rf"^(xr{branch}[a-z]+ \S+) {node} ", rf"\1 {node}off ", line) for line in lines]
        model = "" if source == "head" else f" {BODY_TC}"
        extra = [f"roff {node}off {node} {abs(value):.4f}{model}"]
    text = "\n".join(lines) + "\n"
    return text.replace(".ends tempo_ref", "\n".join(extra) + "\n.ends tempo_ref")


def call(item):
    function, arguments = item
    return function(*arguments)


def run_parallel(jobs, workers):
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(call, jobs))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=["step1", "sign", "segment", "loop", "broken", "heads", "single", "budget"])
    parser.add_argument("--out", default="doc/runs")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    status = 0

    if args.run == "step1":
        shape = variant(cell_text(), r0_segments=1, r1_segments=1)
        width = tune_width(shape)
        temp, current = temperature_curve(variant(shape, width))
        i27, drift = box_drift(temp, current)
        lines = ["# step 1 of the reference design, dR = 0 (R0 and R1 one segment each), schematic, tt, 3.3 V",
                 f"m1_width_um {width:.3f}", f"M {width / 8.3:.3f}", f"core_ua_27C {i27 * 1e6:.4f}",
                 f"box_drift_ppm {drift:.0f}", f"end_-40C_pct {(current[0] / i27 - 1) * 100:+.2f}",
                 f"end_125C_pct {(current[-1] / i27 - 1) * 100:+.2f}"]
    elif args.run == "sign":
        pairs = [(4, 1), (3, 1), (2, 1), (1, 1), (1, 2), (1, 3), (1, 4), (1, 5)]
        lines = ["# dR sign sweep, M1 width retuned for 1 uA at 27 C each time, schematic, tt, 3.3 V",
                 "# r0_seg r1_seg dR_seg m1_width_um M core_ua_27C box_drift_ppm end_-40C_pct end_125C_pct"]
        for r0, r1, width, ratio, i27, drift, cold, hot in sign_sweep(pairs):
            lines.append(f"{r0} {r1} {r1 - r0:+d} {width:.3f} {ratio:.3f} {i27 * 1e6:.4f} {drift:.0f} "
                         f"{cold * 100:+.2f} {hot * 100:+.2f}")
    elif args.run == "segment":
        lines = ["# segment length of R0 and R1 (1 and 4 segments), M as drawn, schematic, each corner's supply",
                 "# segment_um corner core_ua_27C box_drift_ppm end_-40C_pct end_125C_pct"]
        for length in (17.0, 18.0, 19.0):
            for corner in ("tt", "slow", "fast"):
                temp, current = temperature_curve(segment_variant(cell_text(), length), corner)
                i27, drift = box_drift(temp, current)
                lines.append(f"{length:.0f} {corner} {i27 * 1e6:.4f} {drift:.0f} "
                             f"{(current[0] / i27 - 1) * 100:+.2f} {(current[-1] / i27 - 1) * 100:+.2f}")
    elif args.run == "loop":
        lines = ["# closed loop as drawn, core with eight trim units, each corner's supply, schematic",
                 "# corner temp_C core_ua i_dR_mV dVBE_mV ratio keeper_nA"]
        for corner in ("tt", "slow", "fast"):
            for temp, (current, drop, dvbe, keeper) in loop_voltages(corner, list(LOOP_TEMPS)).items():
                lines.append(f"{corner} {temp} {current * 1e6:.4f} {drop * 1e3:.2f} {dvbe * 1e3:.2f} "
                             f"{drop / dvbe:.3f} {keeper * 1e9:.1f}")
        lines += ["# operating points with no supply stepping: plain, or found with the nodes held on the",
                  "# previous cell's upper state (upper) or on the zero state (zero) and read 100 us after",
                  "# release; the working state is 0.2 to 2 uA a branch",
                  "# cell: core with eight trim units, branch current in uA at -40, 27 and 125 C",
                  "# corner vdd_V start core_ua_-40C core_ua_27C core_ua_125C"]
        jobs = [(core_ops, (corner, vdd, LOOP_TEMPS, state))
                for corner in LOOP_PROCESSES for vdd in LOOP_SUPPLIES for state in (None, "upper", "zero")]
        jobs += [(whole_circuit_op, (corner, temp, 5.0))
                 for corner in LOOP_PROCESSES for temp in LOOP_TEMPS]
        results = run_parallel(jobs, args.workers)
        landed = []
        for (function, job), values in zip(jobs, results):
            if function is not core_ops:
                continue
            corner, vdd, _, state = job
            landed += values
            lines.append(f"{corner} {vdd:.1f} {state or 'plain'} " + " ".join(f"{value * 1e6:.4f}" for value in values))
        lines += ["# whole circuit (jolt_tempo, trim code 32), plain operating point at 5.0 V",
                  "# corner temp_C core_ua idd_ua vring_V"]
        for (function, job), values in zip(jobs, results):
            if function is not whole_circuit_op:
                continue
            corner, temp, _ = job
            landed.append(values[0])
            lines.append(f"{corner} {temp} {values[0] * 1e6:.4f} {values[1] * 1e6:.2f} {values[2]:.3f}")
        off = sum(1 for value in landed if not 0.2e-6 <= value <= UPPER_STATE)
        lines.append(f"# {len(landed)} operating points, {off} off the working state")
        status = 1 if off else 0
    elif args.run == "budget":
        lines = ["# cell as drawn, transistor corner against resistor corner, 3.3 V, schematic",
                 "# bow is the mean of the two ends and tilt the hot end less the cold end, both against 27 C",
                 "# process res core_ua_27C box_drift_ppm end_-40C_pct end_125C_pct bow_pct tilt_pct"]
        text = cell_text()
        for process in ("tt", "ss", "ff"):
            for res in ("nom", "high", "low"):
                settings = dict(load_corners()["tt"], process=process, res=res, cap=res)
                i27, drift, cold, hot = ends(*temperature_curve(text, vdd=3.3, settings=settings))
                lines.append(f"{process} {res} {i27 * 1e6:.4f} {drift:.0f} {cold * 100:+.2f} {hot * 100:+.2f} "
                             f"{(cold + hot) * 50:+.2f} {(hot - cold) * 100:+.2f}")
    elif args.run == "heads":
        lines = [f"# head-rich R1 of N segments l={HEAD_LENGTH} against R0 of long segments, R0 length levelled at tt "
                 "and M1 retuned to 1 uA at 27 C, schematic, each corner's supply",
                 "# heads r0_seg r0_length_um m1_width_um M corner core_ua_27C box_drift_ppm end_-40C_pct "
                 "end_125C_pct i_dR_over_dVBE_-40C"]
        for heads in (40, 80, 120, 160, 200):
            count = anchor_count(heads)
            length, width = level_length(heads, count)
            shape = variant(head_shape(cell_text(), heads, count, length), width)
            for corner in ("tt", "slow", "fast"):
                i27, drift, cold, hot = ends(*temperature_curve(shape, corner))
                ratio = cold_ratio(shape, corner)
                ratio = "upper" if ratio is None else f"{ratio:.3f}"
                lines.append(f"{heads} {count} {length:.2f} {width:.3f} {width / 8.3:.3f} {corner} "
                             f"{i27 * 1e6:.4f} {drift:.0f} {cold * 100:+.2f} {hot * 100:+.2f} {ratio}")
                sys.stdout.write(lines[-1] + "\n")
    elif args.run == "single":
        text = cell_text()
        sigmas = pair_sigmas(text)
        i27, drift, cold, hot = ends(*temperature_curve(text))
        lines = ["# one sigma of one core pair at a time, cell as drawn, schematic, tt, 3.3 V",
                 "# sigma from the kit: nfet 8.2 mV um and pfet 12 mV um over sqrt(W L), a stack of n "
                 "units averaging their draws; pnp mm_is 0.216% a unit on IS and on XTI (5), bf mismatch left out; "
                 "res_high_po head 6.3% over sqrt(w) "
                 "(no TC), body 2.06% over sqrt(w l) (body TC); pairs add in quadrature",
                 "# nmos and pmos are gate offsets on m1 and mp1, pnp a step of VT (NF ln(1 + sigma) + "
                 "XTI sigma ln(T/303.15 K)) on q1, "
                 "head and body a resistor in r1 (+) or r0 (-)",
                 "# source sigma sign core_ua_27C box_drift_ppm shift_ppm end_-40C_pct end_125C_pct",
                 f"none 0 0 {i27 * 1e6:.4f} {drift:.0f} 0 {cold * 100:+.2f} {hot * 100:+.2f}"]
        units = {"nmos": (1e3, "mV"), "pmos": (1e3, "mV"), "pnp": (1e2, "%"), "head": (1, "ohm"),
                 "body": (1, "ohm")}
        cases = [(source, sign) for source in sigmas for sign in (1, -1)]
        with ThreadPoolExecutor(args.jobs) as pool:
            curves = pool.map(lambda case: temperature_curve(offset(text, case[0], case[1], sigmas)), cases)
            results = [ends(*curve) for curve in curves]
        tilts = {}
        for (source, sign), moved in zip(cases, results):
            scale, unit = units[source]
            lines.append(f"{source} {sigmas[source] * scale:.4g}{unit} {sign:+d} {moved[0] * 1e6:.4f} "
                         f"{moved[1]:.0f} {moved[1] - drift:+.0f} {moved[2] * 100:+.2f} {moved[3] * 100:+.2f}")
            tilts[source] = tilts.get(source, 0) + sign * (moved[3] - moved[2]) / 2 / 165 * 1e6

        # Half the change of the end-to-end tilt between +sigma and -sigma, so the nominal bow drops out.
        lines.append("# tilt per sigma in ppm/C, (hot end - cold end) / 165 C, and the sum in quadrature")
        for source, tilt in tilts.items():
            lines.append(f"tilt {source} {abs(tilt):.0f}")
        lines.append(f"tilt quadrature {math.sqrt(sum(tilt ** 2 for tilt in tilts.values())):.0f}")
        lines.append(f"dominant {max(tilts, key=lambda source: abs(tilts[source]))}")
    else:
        lines = ["# loop cut at vg, whole reference cell with eight trim units, schematic, vg swept in "
                 f"{LOOP_STEP * 1e3:.0f} mV steps up from 0 V and down from the supply",
                 "# the start-up is held off (kick at vss), so that the sweep sees the core loop alone",
                 "# each crossing is vg_V:branch_uA:kind; stable and unstable follow the slope of the",
                 "# current into vg",
                 f"# points with the branch below {ZERO_BIAS * 1e9:.0f} nA belong to the zero state, which the",
                 "# start-up leaves; they are counted and left out of the crossing search",
                 "# corner vdd_V temp_C sweep points_at_zero crossings"]
        jobs = [(broken_loop, (corner, temp, vdd, None, downward, LOOP_STEP))
                for corner in LOOP_PROCESSES for vdd in LOOP_SUPPLIES for temp in (-40, 125)
                for downward in (False, True)]
        results = run_parallel(jobs, args.workers)
        extra = 0
        for (_, job), (gate, error, current) in zip(jobs, results):
            corner, temp, vdd, _, downward, _ = job
            zero = current < ZERO_BIAS
            found = crossings(gate[~zero], error[~zero], current[~zero])
            stable = [item for item in found if item[2] == "stable"]
            extra += max(len(stable) - 1, 0)
            text = " ".join(f"{gate:.3f}:{value * 1e6:.3f}:{kind}" for gate, value, kind in found)
            lines.append(f"{corner} {vdd:.1f} {temp} {'down' if downward else 'up'} {zero.sum()} {text}")
        lines.append(f"# {len(jobs)} sweeps, {extra} stable crossings besides the working one")
        status = 1 if extra else 0
    lines[0:0] = [f"# generated by python3 -m design.refdesign {args.run} (make ref-{args.run})",
                  *records.provenance(layout=None)]
    records.write(out / f"ref_{args.run}.txt", lines)
    return status


if __name__ == "__main__":
    sys.exit(main())
