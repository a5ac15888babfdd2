import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tempo import bench  # noqa: E402


def clock(setting):
    code, clocks = bench.trim(setting)
    result = bench.clock_after_trim(setting, code, clocks, setting.vdd, setting.temp, "clock")
    output18 = bench.measure_output18(result, setting.vccd)
    return {
        "freq_khz": result.frequency / 1e3,
        "freq_err_pct": (result.frequency / bench.TARGET - 1) * 100,
        "swing_pct": result.swing / setting.vdd * 100,
        "duty_pct": result.duty * 100,
        "idd_ua": result.current * 1e6,
        "swing18_pct": output18.swing / setting.vccd * 100,
        "duty18_pct": output18.duty * 100,
        "idd18_ua": output18.current * 1e6,
        "code": code,
    }


if __name__ == "__main__":
    sys.exit(bench.main(clock))
