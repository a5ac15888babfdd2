import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tempo import bench, model  # noqa: E402

SUPPLIES = (3.0, 3.3, 5.0)
CHECKS = ((3.3, 27.0, None), (3.0, -40.0, None), (3.0, 125.0, None), (5.0, -40.0, None),
          (5.0, 125.0, None), (3.3, 27.0, 0), (3.3, 27.0, 63))
SPREAD_TEMPS = (-40.0, 27.0, 125.0)


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def transistor_check(setting, clock, vdd, temp, code):
    predicted = clock.sweep(vdd, code, temp, temp)[temp]
    circuit = bench.measure_clock(setting, code, vdd, temp, 1 / predicted,
                                  f"check_{vdd:g}V_{temp:g}C_code{code}")
    return predicted, 1 / circuit.frequency


def sweeps(setting):
    """1 C sweeps at three supplies, the trim table and transistor checks at one corner."""
    supplies = model.characterise(setting, {vdd: model.RING_TEMPS for vdd in SUPPLIES},
                                  setting.folder)
    clock = model.Model(supplies, setting.folder / "model")
    code, table, saturated = clock.trim()

    figures = {"code": code, "trim_saturated": int(saturated)}
    rows = []
    for vdd in SUPPLIES:
        periods = clock.sweep(vdd, code)
        figures[f"dev_{vdd:.1f}_pct".replace(".", "v")] = model.frequency_deviation(periods)
        rows += [[setting.corner, f"{vdd:g}", f"{temp:g}", code, f"{1e-3 / period:.4f}"]
                 for temp, period in sorted(periods.items())]
    write_csv(setting.folder / "model_sweep.csv", ["corner", "vdd", "temp_c", "code", "freq_khz"], rows)

    frequencies = [1 / table[index] for index in range(64)]
    steps = [(frequencies[index + 1] / frequencies[index] - 1) * 100 for index in range(63)]
    figures["trim_monotonic"] = int(all(step > 0 for step in steps))
    figures["trim_largest_step_pct"] = max(steps)
    figures["trim_smallest_step_pct"] = min(steps)
    write_csv(setting.folder / "model_trim.csv", ["corner", "code", "freq_khz"],
              [[setting.corner, index, f"{1e-3 * frequency:.4f}"]
               for index, frequency in enumerate(frequencies)])

    rows, errors = [], []
    for vdd, temp, fixed in CHECKS:
        at_code = code if fixed is None else fixed
        predicted, measured = transistor_check(setting, clock, vdd, temp, at_code)
        errors.append((predicted / measured - 1) * 100)
        rows.append([setting.corner, f"{vdd:g}", f"{temp:g}", at_code, f"{1e-3 / predicted:.4f}",
                     f"{1e-3 / measured:.4f}", f"{errors[-1]:.4f}"])
    write_csv(setting.folder / "model_points.csv",
              ["corner", "vdd", "temp_c", "code", "model_khz", "transistor_khz", "period_err_pct"], rows)
    figures["check_err_pct"] = model.worst(errors)
    return figures


def spread(setting, check=False):
    """The trimmed frequency's deviation over temperature from the model of one mismatch sample.

    The reference and trim runs hold their cells in the whole circuit's order, so they draw this
    sample's mismatch. The ring runs draw their own, except in a check against the whole circuit.
    """
    vdd = bench.TRIM_VDD
    supplies = model.characterise(setting, {vdd: SPREAD_TEMPS}, setting.folder, own_draws=check)
    clock = model.Model(supplies, setting.folder / "model")
    code, table, saturated = clock.trim()
    figures = {"freq_dev_pct": model.frequency_deviation(clock.sweep(vdd, code)), "code": code,
               "trim_err_pct": (1 / (table[code] * bench.TARGET) - 1) * 100,
               "trim_saturated": int(saturated)}
    if check:
        for temp in SPREAD_TEMPS:
            predicted, measured = transistor_check(setting, clock, vdd, temp, code)
            figures[f"err_{temp:g}c_pct".replace("-", "m")] = (predicted / measured - 1) * 100
    if setting.seed and setting.seed.isdigit():
        figures["seed"] = int(setting.seed)
    return figures


if __name__ == "__main__":
    modes = {"sweeps": sweeps, "spread": spread, "check": lambda setting: spread(setting, True)}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        print(f"usage: {sys.argv[0]} {'|'.join(modes)}", file=sys.stderr)
        sys.exit(2)
    sys.exit(bench.main(modes[sys.argv[1]]))
