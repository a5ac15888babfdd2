import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tempo import bench, measure, spice  # noqa: E402


def startup(setting):
    code, _ = bench.trim(setting)

    folder = setting.folder / "startup"
    result = spice.run(bench.startup_deck(setting, code, setting.vdd, setting.temp), folder,
                       "startup", temperature=setting.temp)
    table = spice.read_table(folder / "startup.txt")
    rising, _ = measure.edges(table["time"], table["v(clk)"], setting.vdd / 2, 0.1 * setting.vdd)
    bench.report(f"startup: code {code}, {setting.vdd:g} V, {setting.temp:g} C, "
                 f"{rising.size} rising edges, cpu {result.cpu_seconds:.1f} s")

    # A wrong or missing clock prints the simulated length, so that the row fails on a
    # number instead of voiding the run.
    try:
        settle = measure.startup_settle(rising, table["time"][-1], 1 / bench.TARGET,
                                        clean=bench.STARTUP_CLEAN_PERIODS)
    except measure.ClockFault as fault:
        bench.report(f"startup: {fault}")
        settle = bench.STARTUP_LENGTH
    return {"settle_us": settle * 1e6, "code": code}


if __name__ == "__main__":
    sys.exit(bench.main(startup))
