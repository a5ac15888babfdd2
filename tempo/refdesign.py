"""Design runs of the reference core: the two-step choice of M and dR, and the broken loop."""
import argparse
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from tempo import spice
from tempo.corners import ROOT, load_corners, model_header

CELL = ROOT / "spice" / "tempo_ref.spice"
SEGMENT = r"sky130_fd_pr__res_high_po w=1.41 l=(\S+)"


def cell_text():
    return CELL.read_text()


def m1_width(text):
    return float(re.search(r"^xm1a \S+ \S+ \S+ \S+ \S+ w=(\S+)", text, re.M).group(1))


def variant(text, width=None, r0_segments=None, r1_segments=None):
    """The reference cell with another M1 width or other segment counts for R0 and R1."""
    if width is not None:
        area = round(0.29 * width, 3)
        perimeter = round(2 * width + 0.58, 3)
        text = re.sub(r"^(xm1[abc] \S+ \S+ \S+ \S+ \S+) w=\S+ l=20 ad=\S+ as=\S+ pd=\S+ ps=\S+",
                      rf"\1 w={width:.3f} l=20 ad={area} as={area} pd={perimeter} ps={perimeter}",
                      text, flags=re.M)
    length = re.search(SEGMENT, text).group(1)
    for branch, count in (("0", r0_segments), ("1", r1_segments)):
        if count is None:
            continue
        text = "\n".join(line for line in text.splitlines()
                         if not re.match(rf"x r{branch}[a-z] ".replace(" ", ""), line)) + "\n"
        start, end = (("s0", "e0") if branch == "0" else ("s1", "e1"))
        nodes = [start] + [f"r{branch}n{k}" for k in range(1, count)] + [end]
        lines = [f"xr{branch}{chr(97 + k)} {nodes[k]} {nodes[k + 1]} vss "
                 f"sky130_fd_pr__res_high_po w=1.41 l={length}" for k in range(count)]
        text = text.replace(".ends tempo_ref", "\n".join(lines) + "\n.ends tempo_ref")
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


def temperature_curve(text, corner="tt", vdd=None):
    """Core branch current against temperature, swept outwards from 27 C."""
    settings = load_corners()[corner]
    vdd = settings["vdd"] if vdd is None else vdd
    probe = "@m.xref.xmp0.msky130_fd_pr__pfet_g5v0d10v5[id]"
    deck = (f"reference temperature curve\n{model_header(settings, 27, vdd)}{text}\n"
            f"vdd vdd 0 {vdd}\nxref vdd 0 vbp vbc tempo_ref\n{unit_load()}"
            f".control\nset num_threads=1\noptran 1 1 1 0 0 0\nsave {probe}\n"
            f"dc temp 27 125 7\nlet core = abs({probe})\nwrdata hot.dat core\n"
            f"dc temp 27 -40 -6.7\nlet core = abs({probe})\nwrdata cold.dat core\n.endc\n.end\n")
    data = simulate(deck)
    hot, cold = data["hot.dat"], data["cold.dat"]
    temp = np.concatenate([cold[::-1, 0], hot[1:, 0]])
    current = np.concatenate([cold[::-1, 1], hot[1:, 1]])
    return temp, current


def box_drift(temp, current):
    i27 = np.interp(27, temp, current)
    return i27, (current.max() - current.min()) / (i27 * (temp.max() - temp.min())) * 1e6


def tune_width(text, target=1e-6, corner="tt"):
    """M1 width that gives the target core current at 27 C, by a secant in log-log."""
    width_a = m1_width(text)
    current_a = box_drift(*temperature_curve(variant(text, width_a), corner))[0]
    width_b = width_a * 0.97
    for _ in range(8):
        current_b = box_drift(*temperature_curve(variant(text, width_b), corner))[0]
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


def broken_loop(corner, temps, text=None):
    """Gate voltage each branch needs at a forced current, for the loop cut at vg."""
    text = text or cell_text()
    keep = [line for line in text.splitlines() if re.match(r"x(m0[abc]|m1[abc]|r0[a-z]|r1[a-z]|q0[a-h]|q1) ", line)]
    body = "\n".join(keep).replace(" vg ", " GATE ")
    body = "\n".join(line.replace("GATE", "g0") if line.startswith(("xm0", "xr0", "xq0")) else line.replace("GATE", "g1")
                     for line in body.splitlines())
    body = body.replace("xm0a m0d", "xm0a g0").replace("xm1a m1d", "xm1a g1")
    settings = load_corners()[corner]
    deck = [f"broken loop\n{model_header(settings, 27)}", ".subckt core g0 g1 vss", body, ".ends core",
            "xcore g0 g1 0 core", "iforce 0 x0 1u", "vcopy x0 g0 0", "fcopy 0 g1 vcopy 1",
            ".control", "set num_threads=1"]
    for temp in temps:
        deck += [f"option temp={temp}", "dc iforce 10n 40u 10n", "let error = v(g0) - v(g1)",
                 f"wrdata t{int(temp) + 100}.dat error"]
    deck += [".endc", ".end"]
    data = simulate("\n".join(deck) + "\n")
    curves = {}
    for temp in temps:
        table = data[f"t{int(temp) + 100}.dat"]
        curves[temp] = (table[:, 0], table[:, 1])
    return curves


def segment_variant(text, length):
    return re.sub(r"(sky130_fd_pr__res_high_po w=1\.41 l=)\S+", rf"\g<1>{length:.2f}", text)


def loop_voltages(corner, temps, text=None):
    """I, I*dR and dVBE of the closed loop at each temperature, at the corner's supply."""
    text = text or cell_text()
    settings = load_corners()[corner]
    lines = [f"reference loop voltages\n{model_header(settings, 27)}{text}",
             f"vdd vdd 0 {settings['vdd']}", "xref vdd 0 vbp vbc tempo_ref", unit_load(),
             ".control", "set num_threads=1", "optran 1 1 1 0 0 0"]
    probe = "@m.xref.xmp0.msky130_fd_pr__pfet_g5v0d10v5[id]"
    for temp in temps:
        lines += [f"option temp={temp}", "op",
                  f"let core = abs({probe})",
                  "let drop = v(xref.s1) - v(xref.e1) - v(xref.s0) + v(xref.e0)",
                  "let dvbe = v(xref.e1) - v(xref.e0)",
                  f"wrdata v{int(temp) + 100}.dat core drop dvbe"]
    lines += [".endc", ".end"]
    data = simulate("\n".join(lines) + "\n")
    rows = {}
    for temp in temps:
        values = data[f"v{int(temp) + 100}.dat"][0]
        rows[temp] = values[1::2]
    return rows


def crossings(current, error):
    index = np.where(np.diff(np.sign(error)) != 0)[0]
    return [current[k] - error[k] * (current[k + 1] - current[k]) / (error[k + 1] - error[k]) for k in index]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=["step1", "sign", "segment", "loop", "broken"])
    parser.add_argument("--out", default="doc/runs")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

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
        lines = ["# closed loop as drawn, each corner's supply, schematic",
                 "# corner temp_C core_ua i_dR_mV dVBE_mV ratio"]
        for corner in ("tt", "slow", "fast"):
            for temp, (current, drop, dvbe) in loop_voltages(corner, [-40, 27, 125]).items():
                # An operating point at 5 V can land on the core's upper state.
                if current > 2e-6:
                    lines.append(f"{corner} {temp} upper state, {current * 1e6:.1f} uA")
                    continue
                lines.append(f"{corner} {temp} {current * 1e6:.4f} {drop * 1e3:.2f} {dvbe * 1e3:.2f} "
                             f"{drop / dvbe:.3f}")
    else:
        lines = ["# broken loop at vg, forced equal branch currents, schematic",
                 "# corner temp_C crossings_uA (the lower one is the operating point)"]
        for corner in ("tt", "slow", "fast"):
            for temp, (current, error) in broken_loop(corner, [-40, 27, 125]).items():
                found = " ".join(f"{value * 1e6:.3f}" for value in crossings(current, error) if value > 20e-9)
                lines.append(f"{corner} {temp} {found}")
    lines.insert(0, f"# generated by python3 -m tempo.refdesign {args.run} (make ref-{args.run})")
    text = "\n".join(lines) + "\n"
    (out / f"ref_{args.run}.txt").write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
