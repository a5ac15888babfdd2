import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tempo import bench  # noqa: E402
from tempo import trim as trimming  # noqa: E402

# Runs are sized for the slowest clock expected at each end, so that a slow part still
# gives enough whole periods.
GUESSES = {trimming.LOWEST_CODE: 0.5 * bench.TARGET, trimming.HIGHEST_CODE: 0.9 * bench.TARGET}


def trimreach(setting):
    ends = {code: bench.measure_clock(setting, code, bench.TRIM_VDD, bench.TRIM_TEMP, guess,
                                      f"code{code}", slack=0.8)
            for code, guess in GUESSES.items()}
    return {
        "code0_khz": ends[trimming.LOWEST_CODE].frequency / 1e3,
        "code63_khz": ends[trimming.HIGHEST_CODE].frequency / 1e3,
    }


if __name__ == "__main__":
    sys.exit(bench.main(trimreach))
