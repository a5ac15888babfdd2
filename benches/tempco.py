import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tempo import bench  # noqa: E402


def tempco(setting):
    code, clocks = bench.trim(setting)
    room = bench.clock_after_trim(setting, code, clocks, setting.vdd, bench.TRIM_TEMP, "room")
    if math.isclose(setting.temp, bench.TRIM_TEMP):
        hot_or_cold = room
    else:
        hot_or_cold = bench.measure_clock(setting, code, setting.vdd, setting.temp,
                                          room.frequency, "drift")
    return {
        "drift_pct": (hot_or_cold.frequency / room.frequency - 1) * 100,
        "code": code,
    }


if __name__ == "__main__":
    sys.exit(bench.main(tempco))
