import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tempo import bench, measure, production  # noqa: E402

FUSE = 0b010101  # differs from every code that the corners trim to in its two lowest bits
RESET_RELEASE = 2e-6
START = 12e-6
LENGTH = 1.30e-3
SETTLED_PERIODS = 3
FEWEST_PERIODS = 8


def deck(setting, vvp, vccd):
    vdd, temp = bench.TRIM_VDD, bench.TRIM_TEMP
    rst_n = f"pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 5e-9:g} {{vccd}})"
    start = f"pwl(0 0 {START:g} 0 {START + 5e-9:g} {{vccd}} {START + 1e-6:g} {{vccd}} {START + 1e-6 + 5e-9:g} 0)"
    vectors = ["v(clk)", "v(done)", "v(fault)", "v(ten)"] + [f"v(code{bit})" for bit in range(6)]
    return (production.preamble(f"jolt_tempo_search production trim at {vdd:g} V, {temp:g} C",
                                setting, vdd, vccd)
            + production.models(vvp, vccd) + "\n"
            + production.search_pins(FUSE, "{vdd}", "{vccd}", rst_n, start)
            + ".ic v(xdut.xclock.xring.stage1)=0\n\n"
            + bench.control(temp, f"tran {bench.MAX_STEP:g} {LENGTH:g} 0 {bench.MAX_STEP:g}",
                            "prodtrim.txt", vectors))


def production_trim(setting):
    vccd = production.vccd_of(setting)
    project_code, _ = bench.trim(setting)

    result, table, lead = production.simulate(setting, "prodtrim",
                                              lambda vvp: deck(setting, vvp, vccd), bench.TRIM_TEMP)
    time = table["time"]

    rises, _ = measure.edges(time, table["v(done)"], vccd / 2, 0.1 * vccd)
    if rises.size == 0:
        raise measure.MeasureError(f"done never rose in {LENGTH * 1e6:.0f} us")
    done = rises[0]
    if done < START:
        raise measure.MeasureError(f"done rose at {done * 1e6:.1f} us, before the start")
    last = time >= time[-1] - 1e-6
    fault = production.read_code([table["v(fault)"][last].mean()], vccd)
    code = production.read_code([table[f"v(code{bit})"][last].mean() for bit in range(6)], vccd)

    reports = production.logic_reports(result.log)
    if not reports or reports[-1][1:] != (code, 1 - fault, 1, fault):
        raise measure.MeasureError(f"the pins read code {code}, fault {fault}, but the logic's last "
                                   f"report is {reports[-1] if reports else 'missing'}")

    rising, _ = measure.edges(time, table["v(clk)"], bench.TRIM_VDD / 2, 0.1 * bench.TRIM_VDD)
    after = rising[rising > done]
    if after.size - SETTLED_PERIODS - 1 < FEWEST_PERIODS:
        raise measure.MeasureError(f"{max(after.size - SETTLED_PERIODS - 1, 0)} periods of clk after "
                                   f"done, at least {FEWEST_PERIODS} needed")
    frequency = measure.frequency(after[SETTLED_PERIODS:])
    bench.report(f"prodtrim {setting.corner}: code {code} (project's search {project_code}), "
                 f"{frequency / 1e3:.3f} kHz, done at {done * 1e6:.1f} us, fault {fault}, "
                 f"cpu {result.cpu_seconds:.1f} s")
    return {
        "freq_err_pct": (frequency / bench.TARGET - 1) * 100,
        "freq_khz": frequency / 1e3,
        "code": code,
        "project_code": project_code,
        "code_difference": code - project_code,
        "fault": fault,
        "search_us": (done - START) * 1e6,
        "logic_lead_ns": lead * 1e9,
        "cpu_s": result.cpu_seconds,
    }


if __name__ == "__main__":
    sys.exit(bench.main(production_trim))
