import numpy as np
import pytest

from tempo import measure

PERIOD = 4e-6
VDD = 3.3
EDGE = 20e-9


def clock(duty, periods=12, delay=1e-6, seed=1):
    """Trapezoidal clock from 0 to VDD on an uneven time grid, with its edge times at VDD/2."""
    rises = delay + PERIOD * np.arange(periods)
    falls = rises + duty * PERIOD
    time_points = [0.0]
    level_points = [0.0]
    for rise, fall in zip(rises, falls):
        time_points += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        level_points += [0.0, VDD, VDD, 0.0]
    stop = rises[-1] + PERIOD
    time_points.append(stop)
    level_points.append(0.0)
    generator = np.random.default_rng(seed)
    time = np.unique(np.concatenate([time_points, np.linspace(0, stop, 4000),
                                     generator.uniform(0, stop, 3000)]))
    return time, np.interp(time, time_points, level_points), rises, falls


# EDGES

def test_edges_find_rising_and_falling_times():
    time, signal, rises, falls = clock(0.3)
    rising, falling = measure.edges(time, signal, VDD / 2, 0.1 * VDD)
    assert rising == pytest.approx(rises, abs=1e-12)
    assert falling == pytest.approx(falls, abs=1e-12)


def test_edges_ignore_ripple_inside_the_hysteresis():
    time = np.linspace(0, 10e-6, 10001)
    ramp = np.interp(time, [0, 2e-6, 8e-6, 10e-6], [0, VDD, VDD, 0])
    ripple = 0.1 * np.sin(2 * np.pi * time / 50e-9)
    rising, falling = measure.edges(time, ramp + ripple, VDD / 2, 0.2 * VDD)
    assert rising.size == 1 and falling.size == 1
    assert 0.9e-6 < rising[0] < 1.1e-6
    assert 8.9e-6 < falling[0] < 9.1e-6


def test_edges_reject_flat_and_garbled_input():
    time = np.linspace(0, 1e-6, 100)
    rising, falling = measure.edges(time, np.full(100, VDD), VDD / 2, 0.1)
    assert rising.size == 0 and falling.size == 0
    with pytest.raises(measure.MeasureError):
        measure.frequency(rising)
    with pytest.raises(measure.MeasureError):
        measure.edges([], [], VDD / 2, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.edges(time, np.where(time > 5e-7, np.nan, 0.0), VDD / 2, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.edges(time[::-1], np.zeros(100), VDD / 2, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.edges(time, np.zeros(99), VDD / 2, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.edges(time, ["high"] * 100, VDD / 2, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.edges(time, np.zeros(100), VDD / 2, -0.1)


# PERIOD, FREQUENCY AND DUTY

def test_frequency_counts_whole_periods():
    time, signal, rises, _ = clock(0.5)
    rising, _ = measure.edges(time, signal, VDD / 2, 0.1 * VDD)
    assert measure.frequency(rising) == pytest.approx(250e3, rel=1e-9)
    assert measure.periods(rising) == pytest.approx(np.full(11, PERIOD), rel=1e-9)


def test_frequency_window_starts_and_counts():
    rising = np.array([0.0, 1.0, 3.0, 6.0, 10.0])
    assert measure.frequency(rising, start=0.5) == pytest.approx(3 / 9)
    assert measure.frequency(rising, start=0.5, count=1) == pytest.approx(1 / 2)
    with pytest.raises(measure.MeasureError):
        measure.frequency(rising, start=7.0)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_is_high_time_over_period(duty):
    time, signal, _, _ = clock(duty)
    rising, falling = measure.edges(time, signal, VDD / 2, 0.1 * VDD)
    assert measure.duty(rising, falling) == pytest.approx(duty, abs=1e-9)


def test_duty_needs_one_falling_edge_per_period():
    with pytest.raises(measure.MeasureError):
        measure.duty([0.0, 1.0, 2.0], [0.5])
    with pytest.raises(measure.MeasureError):
        measure.duty([0.0, 1.0], [0.3, 0.6])


# SWING AND AVERAGE

@pytest.mark.parametrize("order", [1, -1])
def test_swing_is_max_minus_min_inside_the_window(order):
    time = np.linspace(0, 10, 101)
    signal = order * np.interp(time, [0, 4, 6, 10], [0.2, 3.0, -0.5, 0.2])
    signal[0] = 100.0
    signal[-1] = -100.0
    assert measure.swing(time, signal, 1, 9) == pytest.approx(3.5)


def test_average_over_whole_periods():
    time, signal, rises, _ = clock(0.25)
    current = 1e-6 + 4e-6 * signal / VDD
    value = measure.average(time, current, rises[1], rises[9])
    assert value == pytest.approx(1e-6 + 4e-6 * 0.25, rel=1e-6)


def test_average_interpolates_the_window_ends():
    assert measure.average([0.0, 2.0], [0.0, 2.0], 0.5, 1.5) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 2.0], [0.0, 2.0], 1.5, 3.0)
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 2.0], [0.0, 2.0], 1.5, 1.0)


# START-UP

def edges_from_periods(first, values):
    return first + np.concatenate([[0.0], np.cumsum(values)])


def test_settle_time_is_the_edge_after_the_last_stray_period():
    values = [6.0, 5.0, 4.5, 4.0, 4.0, 4.1, 4.0, 4.0]
    rising = edges_from_periods(20.0, values)
    assert measure.settle_time(rising) == pytest.approx(20.0 + 6.0 + 5.0 + 4.5)
    assert measure.clean_periods(rising) == 5


@pytest.mark.parametrize("values, settled", [
    ([4.0, 4.0, 5.0, 4.0, 4.0, 4.0], 13.0),
    ([4.0, 5.0, 4.0, 4.0, 4.0, 4.0], 9.0),
    ([5.0, 4.0, 4.0, 3.0, 4.0, 4.0], 16.0),
    ([3.0, 4.0, 4.0, 5.0, 4.0, 4.0], 16.0),
    ([3.0, 4.0, 4.0, 4.0], 3.0),
    ([5.0, 4.0, 4.0, 4.0], 5.0),
])
def test_settle_time_takes_the_last_stray_period(values, settled):
    assert measure.settle_time(edges_from_periods(0.0, values)) == pytest.approx(settled)


def test_settle_time_of_a_clean_clock_is_its_first_edge():
    assert measure.settle_time(edges_from_periods(7.0, [4.0] * 6)) == pytest.approx(7.0)


def test_startup_settle_accepts_a_clean_clock():
    rising = edges_from_periods(30e-6, [6e-6, 4.5e-6] + [4e-6] * 30)
    assert measure.startup_settle(rising, 165e-6, 4e-6) == pytest.approx(40.5e-6)


@pytest.mark.parametrize("rising, stop", [
    (edges_from_periods(30e-6, [4e-6] * 7), 60e-6),
    (edges_from_periods(30e-6, [4.5e-6] * 20), 122e-6),
    (edges_from_periods(30e-6, [3.5e-6] * 20), 102e-6),
    (edges_from_periods(10e-6, [4e-6] * 20), 170e-6),
    (edges_from_periods(10e-6, [4e-6] * 20 + [5e-6] * 3 + [4e-6] * 6), 136e-6),
], ids=["few-edges", "slow", "fast", "stopped", "late-glitch"])
def test_startup_settle_faults_a_wrong_or_missing_clock(rising, stop):
    with pytest.raises(measure.ClockFault):
        measure.startup_settle(rising, stop, 4e-6)


def test_startup_settle_faults_an_empty_record():
    with pytest.raises(measure.ClockFault):
        measure.startup_settle(np.array([]), 170e-6, 4e-6)


# REFERENCE CURRENT

TEMPERATURES = [-40.0, 0.0, 27.0, 85.0, 125.0]


@pytest.mark.parametrize("currents", [
    [1.010e-6, 1.004e-6, 1.000e-6, 0.998e-6, 0.995e-6],
    [0.995e-6, 0.998e-6, 1.000e-6, 1.004e-6, 1.010e-6],
], ids=["falling", "rising"])
def test_box_drift(currents):
    expected = 0.015e-6 / (1.000e-6 * 165) * 1e6
    assert measure.box_drift(TEMPERATURES, currents) == pytest.approx(expected, rel=1e-9)
    shuffled = [4, 0, 2, 1, 3]
    assert measure.box_drift([TEMPERATURES[i] for i in shuffled],
                             [currents[i] for i in shuffled]) == pytest.approx(expected, rel=1e-9)


def test_box_drift_interpolates_the_room_current():
    assert measure.box_drift([-40.0, 125.0], [1.0, 2.0]) == pytest.approx(
        1.0 / ((1.0 + 67 / 165) * 165) * 1e6)


@pytest.mark.parametrize("currents", [[2.00e-6, 2.01e-6, 2.02e-6], [2.02e-6, 2.01e-6, 2.00e-6]])
def test_line_regulation(currents):
    value = measure.line_regulation([3.0, 3.3, 5.0], currents)
    assert value == pytest.approx(0.02e-6 / (2.01e-6 * 2.0) * 100, rel=1e-9)


def test_reference_figures_reject_bad_sweeps():
    with pytest.raises(measure.MeasureError):
        measure.box_drift([50.0, 125.0], [1.0, 1.1])
    with pytest.raises(measure.MeasureError):
        measure.box_drift([-40.0, -40.0, 125.0], [1.0, 1.0, 1.1])
    with pytest.raises(measure.MeasureError):
        measure.box_drift([-40.0, 27.0, 125.0], [1.0, float("inf"), 1.1])
    with pytest.raises(measure.MeasureError):
        measure.line_regulation([3.0, 5.0], [0.0, 0.0])
    with pytest.raises(measure.MeasureError):
        measure.line_regulation([], [])


# SUPPLY STEP

STEPS = [20e-6, 80e-6]
STOP = 140e-6


def stepped_clock(low=4.0e-6, high=3.9e-6, disturb=None):
    """Rising edges of a clock that runs at the low-supply period, then high, then low again.

    disturb maps a step index to (from, to, factor): periods that begin between from and to
    microseconds after that step are scaled by factor.
    """
    edges, time = [], 1e-6
    while time < STOP:
        edges.append(time)
        period = low if time < STEPS[0] or time >= STEPS[1] else high
        for index, (begin, end, factor) in (disturb or {}).items():
            if STEPS[index] + begin * 1e-6 <= time < STEPS[index] + end * 1e-6:
                period *= factor
        time += period
    return np.array(edges)


def test_step_errors_of_a_steady_clock_are_zero():
    assert measure.step_errors(stepped_clock(), STEPS, STOP) == pytest.approx([0, 0], abs=1e-9)


def test_step_errors_ignore_the_first_ten_microseconds():
    rising = stepped_clock(disturb={0: (0, 9, 0.5), 1: (0, 4, 1.5)})
    assert measure.step_errors(rising, STEPS, STOP) == pytest.approx([0, 0], abs=1e-9)


@pytest.mark.parametrize("index, factor", [(0, 1 / 1.6), (1, 1 / 1.6), (1, 1.1)],
                         ids=["fast-after-rise", "fast-after-fall", "slow-after-fall"])
def test_step_errors_catch_a_late_disturbance(index, factor):
    # A re-fired start-up runs the clock fast for tens of microseconds after the step.
    rising = stepped_clock(disturb={index: (12, 30, factor)})
    errors = measure.step_errors(rising, STEPS, STOP)
    assert errors[index] == pytest.approx((factor - 1) * 100, rel=1e-6)
    assert errors[1 - index] == pytest.approx(0, abs=1e-9)


def test_step_errors_compare_each_level_with_its_own_settled_period():
    errors = measure.step_errors(stepped_clock(low=4.0e-6, high=3.0e-6), STEPS, STOP)
    assert errors == pytest.approx([0, 0], abs=1e-9)


@pytest.mark.parametrize("rising", [
    np.array([]),
    np.arange(1e-6, 70e-6, 4e-6),
    np.concatenate([np.arange(1e-6, 100e-6, 4e-6), np.arange(100e-6, 121e-6, 4e-6)]),
    np.arange(95e-6, 141e-6, 4e-6),
    np.concatenate([np.arange(1e-6, 85e-6, 4e-6), np.arange(110e-6, 141e-6, 4e-6)]),
], ids=["no-clock", "stops-before-fall", "stops-at-end", "starts-late", "stalls-at-window"])
def test_step_errors_fault_a_missing_clock(rising):
    with pytest.raises(measure.ClockFault):
        measure.step_errors(rising, STEPS, STOP)


def test_step_errors_reject_bad_steps():
    rising = stepped_clock()
    with pytest.raises(measure.MeasureError):
        measure.step_errors(rising, [80e-6, 20e-6], STOP)
    with pytest.raises(measure.MeasureError):
        measure.step_errors(rising, [20e-6, 135e-6], STOP)
    with pytest.raises(measure.MeasureError):
        measure.step_errors(rising, [], STOP)
    with pytest.raises(measure.MeasureError):
        measure.step_errors(rising, STEPS, STOP, settled=0)
