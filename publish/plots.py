# Generator of the datasheet plots doc/freq_supply.png, doc/startup.png, doc/ref_temp.png, doc/freq_temp.png and doc/trim.png (make plots, make model-plots)
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tempo.corners import ROOT  # noqa: E402

RUNS = ROOT / "doc" / "runs"
DOC = ROOT / "doc"
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
TARGET_KHZ = 250.0
SIZE = (6, 4)
DPI = 100


class PlotError(RuntimeError):
    pass


# CSV INPUT

def read_csv(path, columns, text_columns=("corner", "edge")):
    """Rows of a record as dicts, numbers as floats; '#' lines are comments."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != list(columns):
        raise PlotError(f"{path}: header is {header}, expected {','.join(columns)}")
    rows = []
    for number, fields in enumerate(reader, start=1):
        if len(fields) != len(columns):
            raise PlotError(f"{path} data line {number}: {len(fields)} fields, {len(columns)} expected")
        row = {}
        for name, text in zip(columns, fields):
            if name in text_columns:
                row[name] = text.strip()
                continue
            try:
                row[name] = float(text)
            except ValueError:
                raise PlotError(f"{path} data line {number}: {name} {text!r} is not a number") from None
            if not math.isfinite(row[name]):
                raise PlotError(f"{path} data line {number}: {name} is not finite")
        if "corner" in row and row["corner"] not in CORNERS:
            raise PlotError(f"{path} data line {number}: unknown corner {row['corner']!r}")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path} holds no data")
    return rows


def comments(path):
    return [line[1:].strip() for line in Path(path).read_text().splitlines() if line.startswith("#")]


def by_corner(rows, **match):
    chosen = {}
    for row in rows:
        if all(math.isclose(row[name], value) for name, value in match.items()):
            chosen.setdefault(row["corner"], []).append(row)
    return chosen


# FIGURE

def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return fig, axes[:, 0]


def dress(axis, xlabel, ylabel, title, **legend):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.legend(**{"fontsize": 8, **legend})
    axis.grid(alpha=0.3)


def finish(fig, source, path):
    fig.text(0.01, 0.01, source, fontsize=6, color="0.3")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path}")


# TRANSISTOR PLOTS

def freq_supply(runs, out):
    path = runs / "freq_supply.csv"
    rows = read_csv(path, ["corner", "vdd", "temp_c", "code", "freq_khz", "freq_err_pct", "duty_pct", "idd_ua"])
    fig, (axis,) = figure()
    for corner, points in by_corner(rows).items():
        points.sort(key=lambda row: row["vdd"])
        axis.plot([row["vdd"] for row in points], [row["freq_khz"] for row in points], "o-",
                  color=COLOURS[corner], label=f"{corner}, code {int(points[0]['code'])}")
    for bound in (0.98, 1.02):
        axis.axhline(TARGET_KHZ * bound, color="0.5", linestyle="--", linewidth=0.8)
    dress(axis, "vdd (V)", "clk frequency (kHz)",
          "Frequency against supply at 27 °C, trimmed at 3.3 V and 27 °C")
    finish(fig, "Transistors, tempo_ref extracted, other cells schematic. "
                "make freq-supply, doc/runs/freq_supply.csv", out / "freq_supply.png")


def startup(runs, out):
    wave_path, clk_path = runs / "startup_wave.csv", runs / "startup_clk.csv"
    wave = read_csv(wave_path, ["time_us", "vdd_v", "vring_v"])
    edges = read_csv(clk_path, ["edge", "time_us"])
    if any(row["edge"] not in ("rise", "fall") for row in edges):
        raise PlotError(f"{clk_path}: an edge is neither rise nor fall")
    settle = next((line for line in comments(wave_path) if "settle_us" in line), "")

    fig, (top, bottom) = figure(2)
    time = [row["time_us"] for row in wave]
    top.plot(time, [row["vdd_v"] for row in wave], color="0.4", label="vdd")
    top.plot(time, [row["vring_v"] for row in wave], color="tab:blue", label="vring")
    top.set_ylabel("V")
    top.legend(fontsize=8, loc="lower right")
    top.grid(alpha=0.3)
    top.set_title("Start-up from zero, 10 µs supply ramp, tt, 3.3 V, 27 °C", fontsize=9)

    # clk is drawn from its recorded edges, which keeps the record small.
    level, steps_time, steps_level = 0.0, [0.0], [0.0]
    high = max(row["vdd_v"] for row in wave)
    for row in edges:
        steps_time += [row["time_us"], row["time_us"]]
        steps_level += [level, high if row["edge"] == "rise" else 0.0]
        level = steps_level[-1]
    steps_time.append(time[-1])
    steps_level.append(level)
    bottom.plot(steps_time, steps_level, color="tab:green", linewidth=0.7, label="clk")
    bottom.set_xlabel("time (µs)")
    bottom.set_ylabel("clk (V)")
    bottom.grid(alpha=0.3)
    found = re.search(r"settle_us (\S+) from the startup bench", settle)
    if not found:
        raise PlotError(f"{wave_path} gives no settle_us from the startup bench")
    moment = float(found.group(1))
    for axis in (top, bottom):
        axis.axvline(moment, color="tab:red", linestyle="--", linewidth=0.8)
    bottom.text(moment, 0.5 * high, f" settled at {moment:.1f} µs", color="tab:red", fontsize=7,
                va="center", bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
    finish(fig, "Transistors, tempo_ref extracted, other cells schematic. make startup-wave, "
                "doc/runs/startup_wave.csv and startup_clk.csv", out / "startup.png")


def ref_temp(runs, out):
    path = runs / "ref_temp.csv"
    rows = read_csv(path, ["corner", "vdd", "temp_c", "iref_ua"])
    drifts = {}
    for line in comments(path):
        head, _, rest = line.partition(":")
        if head in CORNERS and "drift_ppm" in rest:
            drifts[head] = rest.split("drift_ppm")[1].split()[0]
    fig, (axis,) = figure()
    for corner, points in by_corner(rows).items():
        points.sort(key=lambda row: row["temp_c"])
        label = f"{corner}, {points[0]['vdd']:g} V"
        if corner in drifts:
            label += f", {drifts[corner]} ppm/°C"
        axis.plot([row["temp_c"] for row in points], [row["iref_ua"] for row in points],
                  color=COLOURS[corner], label=label)
    dress(axis, "temperature (°C)", "reference current (µA)",
          "Reference current against temperature, each corner's supply")
    finish(fig, "Transistors, tempo_ref extracted, DC sweep of the ref bench's circuit, box drift "
                "from the ref bench. make ref-temp, doc/runs/ref_temp.csv", out / "ref_temp.png")


# MODEL PLOTS

def model_record(path):
    if not path.is_file():
        raise PlotError(f"missing {path}, which the model bench writes; the model plots wait for it")
    return path


def freq_temp(runs, out):
    sweep = read_csv(model_record(runs / "model_sweep.csv"), ["corner", "vdd", "temp_c", "code", "freq_khz"])
    points = read_csv(model_record(runs / "model_points.csv"),
                      ["corner", "vdd", "temp_c", "code", "model_khz", "transistor_khz", "period_err_pct"])
    styles = {3.0: ":", 3.3: "-", 5.0: "--"}
    fig, (axis,) = figure()
    for vdd, style in styles.items():
        for corner, curve in by_corner(sweep, vdd=vdd).items():
            curve.sort(key=lambda row: row["temp_c"])
            axis.plot([row["temp_c"] for row in curve], [row["freq_khz"] for row in curve], style,
                      color=COLOURS[corner], linewidth=1,
                      label=f"{corner}, code {int(curve[0]['code'])}" if vdd == 3.3 else None)
    codes = {row["corner"]: row["code"] for row in sweep}
    for corner, checks in by_corner(points).items():
        # Checks at other codes belong to the trim table.
        checks = [row for row in checks if row["code"] == codes.get(corner)]
        axis.plot([row["temp_c"] for row in checks], [row["transistor_khz"] for row in checks], "o",
                  color=COLOURS[corner], markersize=4, markerfacecolor="none")
    for bound in (0.95, 1.05):
        axis.axhline(TARGET_KHZ * bound, color="0.5", linestyle="--", linewidth=0.6)
    axis.plot([], [], "k:", label="3.0 V")
    axis.plot([], [], "k-", label="3.3 V")
    axis.plot([], [], "k--", label="5.0 V")
    axis.plot([], [], "ko", markerfacecolor="none", label="transistors")
    dress(axis, "temperature (°C)", "clk frequency (kHz)",
          "Frequency against temperature after trim", fontsize=7, ncol=2)
    finish(fig, "Lines: real-number model (doc/runs/model_sweep.csv). Circles: transistors "
                "(doc/runs/model_points.csv). make model-plots", out / "freq_temp.png")


def trim(runs, out):
    table = read_csv(model_record(runs / "model_trim.csv"), ["corner", "code", "freq_khz"])
    points = read_csv(model_record(runs / "model_points.csv"),
                      ["corner", "vdd", "temp_c", "code", "model_khz", "transistor_khz", "period_err_pct"])
    fig, (axis,) = figure()
    for corner, rows in by_corner(table).items():
        rows.sort(key=lambda row: row["code"])
        axis.plot([row["code"] for row in rows], [row["freq_khz"] for row in rows], ".-",
                  color=COLOURS[corner], linewidth=0.8, markersize=3, label=corner)
    for corner, checks in by_corner(points, vdd=3.3, temp_c=27.0).items():
        axis.plot([row["code"] for row in checks], [row["transistor_khz"] for row in checks], "o",
                  color=COLOURS[corner], markersize=5, markerfacecolor="none")
    axis.plot([], [], "ko", markerfacecolor="none", label="transistors")
    axis.axhline(TARGET_KHZ, color="0.5", linestyle="--", linewidth=0.8)
    dress(axis, "trim code", "clk frequency (kHz)",
          "Trim table at 3.3 V and 27 °C")
    finish(fig, "Line: real-number model (doc/runs/model_trim.csv). Circles: transistors "
                "(doc/runs/model_points.csv). make model-plots", out / "trim.png")


PLOTS = {"freq_supply": freq_supply, "startup": startup, "ref_temp": ref_temp,
         "freq_temp": freq_temp, "trim": trim}
GROUPS = {"transistors": ["freq_supply", "startup", "ref_temp"], "model": ["freq_temp", "trim"]}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("plots", nargs="+", choices=[*PLOTS, *GROUPS])
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--out", type=Path, default=DOC)
    args = parser.parse_args(argv)
    names = [name for item in args.plots for name in GROUPS.get(item, [item])]
    try:
        for name in names:
            PLOTS[name](args.runs, args.out)
    except PlotError as error:
        print(f"plots {name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
