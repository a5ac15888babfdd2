import numpy as np
import pytest

from design import ringruns
from tempo import measure


def ring_table(period=4e-6, duty=0.4, stop=70e-6, step=10e-9):
    time = np.arange(0, stop, step)
    clk = np.where((time % period) < duty * period, 3.3, 0.0)
    flat = np.ones_like(time)
    return {"time": time, "v(vdd)": 3.3 * flat, "v(clk)": clk, "v(vring)": 2.5 * flat,
            "i(vddring)": -3e-6 * flat, "i(vddschmitt)": -1e-6 * flat, "i(viout)": 2.3e-6 * flat}


def test_ring_figures_come_from_whole_periods_after_the_skip():
    found = ringruns.ring_figures(ring_table())
    assert found["period_us"] == pytest.approx(4.0, rel=1e-3)
    assert found["duty_pct"] == pytest.approx(40.0, abs=0.5)
    assert found["idd_ua"] == pytest.approx(4.0, rel=1e-3)
    assert found["ibias_ua"] == pytest.approx(2.3, rel=1e-3)
    assert found["vring_v"] == pytest.approx(2.5, rel=1e-3)


def test_a_ring_that_stops_fails():
    table = ring_table()
    table["v(clk)"] = np.where(table["time"] < 20e-6, table["v(clk)"], 0.0)
    with pytest.raises(measure.MeasureError):
        ringruns.ring_figures(table)
