import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tempo import bench, measure, spice  # noqa: E402

# A clock that stops or never settles prints this, so that the row fails on a number.
NO_CLOCK_PCT = 100.0


def supplystep(setting):
    code, _ = bench.trim(setting)

    folder = setting.folder / "supplystep"
    result = spice.run(bench.step_deck(setting, code, setting.temp), folder, "supplystep",
                       temperature=setting.temp)
    table = spice.read_table(folder / "supplystep.txt")
    # Edges are taken at half the lower supply, which the clock crosses at both levels.
    rising, _ = measure.edges(table["time"], table["v(clk)"], bench.STEP_LOW / 2,
                              0.1 * bench.STEP_LOW)
    bench.report(f"supplystep: code {code}, {bench.STEP_LOW:g} to {bench.STEP_HIGH:g} V and back, "
                 f"{setting.temp:g} C, {rising.size} rising edges, cpu {result.cpu_seconds:.1f} s")

    try:
        errors = measure.step_errors(rising, bench.STEP_TIMES, table["time"][-1],
                                     delay=bench.STEP_DELAY, settled=bench.STEP_SETTLED_PERIODS)
    except measure.ClockFault as fault:
        bench.report(f"supplystep: {fault}")
        return {"step_err_pct": NO_CLOCK_PCT, "code": code}
    up, down = errors
    bench.report(f"supplystep: worst period error {up:+.2f}% after the rise, "
                 f"{down:+.2f}% after the fall")
    return {"step_err_pct": max(abs(up), abs(down)), "rise_err_pct": up, "fall_err_pct": down,
            "code": code}


if __name__ == "__main__":
    sys.exit(bench.main(supplystep))
