import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tempo import bench, measure, production  # noqa: E402

FUSE = 0b101010
VCCD_RISE = (100e-6, 120e-6)
STARTS = (150e-6, 170e-6)
LENGTH = 200e-6
# vccd off while the clock runs, vccd ramping with rst_n low, then rst_n held through two starts
WINDOWS = {"vccd_off": (40e-6, 100e-6), "vccd_ramp": (100e-6, 150e-6), "reset_held": (150e-6, 200e-6)}
# the clock is compared over the last 30 us of each window, clear of the start-up
CLOCK_SPAN = 30e-6


def deck(setting, vvp, vccd):
    vdd, temp = setting.vdd, setting.temp
    supply = f"pwl(0 0 {bench.RAMP:g} {{vdd}})"
    low, high = VCCD_RISE
    vccd_supply = f"pwl(0 0 {low:g} 0 {high:g} {{vccd}})"
    pulses = " ".join(f"{at:g} 0 {at + 5e-9:g} {{vccd}} {at + 2e-6:g} {{vccd}} {at + 2e-6 + 5e-9:g} 0"
                      for at in STARTS)
    vectors = (["v(clk)", "i(vvccd)", "v(ten)"]
               + [f"v(xdut.trim{bit})" for bit in range(production.CODE_BITS)])
    return (production.preamble(f"jolt_tempo_search supply domains at {vdd:g} V, {temp:g} C",
                                setting, vdd, vccd)
            + production.models(vvp, vccd) + "\n"
            + production.search_pins(FUSE, supply, vccd_supply, "0", f"pwl(0 0 {pulses})") + "\n"
            + bench.control(temp, f"tran {bench.MAX_STEP:g} {LENGTH:g} 0 {bench.MAX_STEP:g} uic",
                            "domains.txt", vectors))


def domains(setting):
    vccd = production.vccd_of(setting)
    result, table, _ = production.simulate(setting, "domains",
                                           lambda vvp: deck(setting, vvp, vccd), setting.temp)
    time = table["time"]
    pins = [table[f"v(xdut.trim{bit})"] for bit in range(production.CODE_BITS)]

    figures = {}
    rising, _ = measure.edges(time, table["v(clk)"], setting.vdd / 2, 0.1 * setting.vdd)
    frequencies = {}
    for name, (start, stop) in WINDOWS.items():
        window = production.levels(time, pins, start, stop)
        figures[f"{name}_wrong_bits"] = production.wrong_bits(window, FUSE, setting.vdd)
        inside = rising[(rising >= stop - CLOCK_SPAN) & (rising <= stop)]
        if inside.size - 1 < bench.FEWEST_PERIODS:
            raise measure.MeasureError(f"{name}: {max(inside.size - 1, 0)} periods of clk, "
                                       f"at least {bench.FEWEST_PERIODS} needed")
        frequencies[name] = measure.frequency(inside)
        figures[f"{name}_khz"] = frequencies[name] / 1e3

    # With vccd at 0 V any current in its supply comes from the vdd domain.
    start, stop = WINDOWS["vccd_off"]
    inside = rising[(rising >= start) & (rising <= stop)]
    inflow = measure.average(time, table["i(vvccd)"], inside[0], inside[-1])
    figures["vccd_off_current_na"] = abs(inflow) * 1e9
    reference = frequencies["vccd_off"]
    figures["clock_shift_pct"] = max(abs(frequency / reference - 1) * 100
                                     for frequency in frequencies.values())
    ten = production.levels(time, [table["v(ten)"]], WINDOWS["vccd_off"][0], LENGTH)
    figures["ten_highest_v"] = float(np.max(ten.highest))
    bench.report(f"domains {setting.corner}: fuse code {FUSE}, "
                 + ", ".join(f"{name} {value:.4g}" for name, value in figures.items())
                 + f", cpu {result.cpu_seconds:.1f} s")
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(domains))
