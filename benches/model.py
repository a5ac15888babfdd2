import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tempo import bench, model  # noqa: E402


def agreement(setting):
    # The trim supply needs ring runs at the trim temperature only.
    ring_temps = {bench.TRIM_VDD: [bench.TRIM_TEMP], setting.vdd: model.RING_TEMPS}
    supplies = model.characterise(setting, ring_temps, setting.folder)
    clock = model.Model(supplies, setting.folder / "model")
    code, _, saturated = clock.trim()
    sweep = clock.sweep(setting.vdd, code)
    predicted = sweep.get(setting.temp)
    if predicted is None:
        predicted = clock.sweep(setting.vdd, code, setting.temp, setting.temp)[setting.temp]
    circuit = bench.measure_clock(setting, code, setting.vdd, setting.temp, 1 / predicted, "circuit")
    reference_fit, ring_fit = model.fit_residuals(supplies)
    return {
        "period_err_pct": (predicted * circuit.frequency - 1) * 100,
        "model_period_us": predicted * 1e6,
        "circuit_period_us": 1e6 / circuit.frequency,
        "freq_dev_pct": model.frequency_deviation(sweep),
        "ref_fit_ppm": reference_fit,
        "ring_fit_pct": ring_fit,
        "code": code,
        "trim_saturated": int(saturated),
    }


if __name__ == "__main__":
    sys.exit(bench.main(agreement))
