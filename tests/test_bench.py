import numpy as np
import pytest

from tempo import bench, measure

PERIOD = 4e-6
VCCD = 1.8
EDGE = 10e-9
CURRENT = 25e-9


def output(duty, periods=10, high=VCCD, delay=1e-6):
    """Trapezoidal clk_1v8 with its vccd current, a spike on each rising edge averaging CURRENT."""
    rises = delay + PERIOD * np.arange(periods)
    falls = rises + duty * PERIOD
    time_points, level_points = [0.0], [0.0]
    for rise, fall in zip(rises, falls):
        time_points += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        level_points += [0.0, high, high, 0.0]
    stop = rises[-1] + PERIOD
    time_points.append(stop)
    level_points.append(0.0)
    time = np.unique(np.concatenate([time_points, np.linspace(0, stop, 8001)]))
    signal = np.interp(time, time_points, level_points)
    spike = 100e-9
    current = np.zeros_like(time)
    for rise in rises:
        current[(time >= rise) & (time < rise + spike)] = CURRENT * PERIOD / spike
    return time, signal, current, rises


def test_output18_known_duty_swing_and_current():
    time, signal, current, rises = output(0.3)
    start, end = rises[1] - 1e-9, rises[-1] - 1e-9
    result = bench.output18(time, signal, current, VCCD, start, end)
    assert result.duty == pytest.approx(0.3, abs=1e-4)
    assert result.swing == pytest.approx(VCCD, rel=1e-9)
    assert result.current == pytest.approx(CURRENT, rel=0.02)
    assert result.periods == rises.size - 2


def test_output18_inverted_clock_gives_the_other_duty():
    time, signal, current, rises = output(0.3)
    result = bench.output18(time, VCCD - signal, current, VCCD, rises[1], rises[-1])
    assert result.duty == pytest.approx(0.7, abs=1e-3)


def test_output18_half_swing_reads_half():
    time, signal, current, rises = output(0.5, high=VCCD / 2)
    # Edges are found at vccd/2 with 10% hysteresis, so a half swing must not reach them.
    with pytest.raises(measure.MeasureError):
        bench.output18(time, signal, current, VCCD, rises[1], rises[-1])
    result = bench.output18(time, signal, current, VCCD / 2, rises[1], rises[-1])
    assert result.swing == pytest.approx(VCCD / 2, rel=1e-9)


def test_output18_rejects_missing_or_garbled_input():
    time, signal, current, rises = output(0.5, periods=4)
    with pytest.raises(measure.MeasureError):
        bench.output18(time, signal, current, VCCD, rises[0], rises[-1])
    time, signal, current, rises = output(0.5)
    broken = signal.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasureError):
        bench.output18(time, broken, current, VCCD, rises[1], rises[-1])
    with pytest.raises(measure.MeasureError):
        bench.output18(time, signal, current[:-1], VCCD, rises[1], rises[-1])
    for vccd in (None, "x", 0.0, float("nan")):
        with pytest.raises(measure.MeasureError):
            bench.output18(time, signal, current, vccd, rises[1], rises[-1])


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.17e}" for value in row) + "\n"
                                                      for row in rows))


def run_with(table, window):
    return bench.Clock(code=32, vdd=3.3, temp=27.0, frequency=250e3, duty=0.5, swing=3.3,
                       current=10e-6, periods=8, cpu_seconds=1.0, table=table, window=window)


def test_measure_output18_reads_the_run_table(tmp_path):
    time, signal, current, rises = output(0.4)
    path = tmp_path / "clock.txt"
    write_table(path, {"time": time, "v(clk)": signal, "i(vsupply)": -current,
                       "v(clk_1v8)": signal, "i(vsupply18)": -current})
    result = bench.measure_output18(run_with(path, (rises[1], rises[-1])), VCCD)
    assert result.duty == pytest.approx(0.4, abs=1e-4)
    assert result.current == pytest.approx(CURRENT, rel=0.02)


def test_measure_output18_fails_without_its_columns(tmp_path):
    time, signal, current, rises = output(0.4)
    path = tmp_path / "clock.txt"
    write_table(path, {"time": time, "v(clk)": signal, "i(vsupply)": -current})
    with pytest.raises(bench.BenchError):
        bench.measure_output18(run_with(path, (rises[1], rises[-1])), VCCD)
    with pytest.raises(bench.BenchError):
        bench.measure_output18(run_with(None, None), VCCD)


# ENVIRONMENT

def environment(tmp_path, **changes):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
              "SIGNOFF_VCCD": "1.8"}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def test_setting_reads_vccd(tmp_path):
    setting = bench.Setting.from_environment(environment(tmp_path, SIGNOFF_VCCD="1.62"))
    assert setting.vccd == pytest.approx(1.62)


@pytest.mark.parametrize("vccd", [None, "", "abc", "0", "-1.8", "nan"])
def test_setting_fails_without_a_usable_vccd(tmp_path, vccd):
    with pytest.raises(bench.BenchError):
        bench.Setting.from_environment(environment(tmp_path, SIGNOFF_VCCD=vccd))


def test_pins_feed_vccd_and_load_clk_1v8():
    text = bench.pins(5, "{vdd}")
    assert "vsupply18 supply18 0 {vccd}" in text
    assert "cload18 clk_1v8 vss 50f" in text
    assert text.splitlines()[-1] == ("xdut vdd vss vccd trim0 trim1 trim2 trim3 trim4 trim5 clk "
                                     "clk_1v8 jolt_tempo")
    assert "vsupply18 supply18 0 1.62" in bench.pins(5, "{vdd}", supply18=1.62)
