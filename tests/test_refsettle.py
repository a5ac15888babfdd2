import numpy as np
import pytest

from design import refsettle

START = 2e-6


def trace(tau, change=50e-9, before=1e-6, stop=80e-6, points=1601):
    time = np.linspace(0, stop, points)
    current = np.where(time < START, before, before + change * (1 - np.exp(-(time - START) / tau)))
    return time, current


# TIME CONSTANT

@pytest.mark.parametrize("tau", [3e-6, 8e-6, 12e-6])
def test_time_constant_of_an_exponential(tau):
    assert refsettle.time_constant(*trace(tau), START) == pytest.approx(tau, rel=0.01)


def test_time_constant_of_a_falling_step():
    assert refsettle.time_constant(*trace(8e-6, change=-80e-9), START) == pytest.approx(8e-6, rel=0.01)


def test_slower_trace_reads_longer():
    fast = refsettle.time_constant(*trace(4e-6), START)
    slow = refsettle.time_constant(*trace(8e-6), START)
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_unsettled_trace_fails():
    with pytest.raises(ValueError, match="settled"):
        refsettle.time_constant(*trace(40e-6), START)


def test_flat_trace_fails():
    time, current = trace(8e-6, change=0)
    with pytest.raises(ValueError, match="does not move"):
        refsettle.time_constant(time, current, START)


def test_garbled_traces_fail():
    time, current = trace(8e-6)
    bad = current.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError, match="finite"):
        refsettle.time_constant(time, bad, START)
    with pytest.raises(ValueError, match="equal"):
        refsettle.time_constant(time, current[:-1], START)
    with pytest.raises(ValueError, match="outside"):
        refsettle.time_constant(time, current, 90e-6)
    with pytest.raises(ValueError, match="equal"):
        refsettle.time_constant([], [], START)
