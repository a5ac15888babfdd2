import numpy as np


class MeasureError(ValueError):
    pass


class ClockFault(MeasureError):
    """A readable record whose clock is wrong or missing."""


def _series(*arrays, minimum=2):
    result = []
    for array in arrays:
        try:
            values = np.asarray(array, dtype=float)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"not a numeric series: {error}") from None
        if values.ndim != 1:
            raise MeasureError(f"expected a 1-D series, got shape {values.shape}")
        if values.size < minimum:
            raise MeasureError(f"series has {values.size} points, at least {minimum} needed")
        if not np.all(np.isfinite(values)):
            raise MeasureError("series holds a non-finite value")
        result.append(values)
    if len({values.size for values in result}) > 1:
        raise MeasureError(f"series lengths differ: {[values.size for values in result]}")
    return result


def _waveform(time, signal):
    time, signal = _series(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise monotonically")
    return time, signal


def _window(time, start, stop):
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not (np.isfinite(start) and np.isfinite(stop)):
        raise MeasureError("window bound is not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside "
                           f"{time[0]:g} to {time[-1]:g} s")
    return start, stop


# EDGES

def edges(time, signal, threshold, hysteresis):
    """Rising and falling crossing times of threshold.

    An edge counts once the signal has passed threshold +- hysteresis/2, and its time is
    the last crossing of threshold itself, interpolated linearly.
    """
    time, signal = _waveform(time, signal)
    threshold, hysteresis = float(threshold), float(hysteresis)
    if not (np.isfinite(threshold) and np.isfinite(hysteresis)) or hysteresis < 0:
        raise MeasureError(f"bad threshold {threshold} or hysteresis {hysteresis}")
    upper, lower = threshold + hysteresis / 2, threshold - hysteresis / 2

    above = signal >= threshold
    crossings = np.flatnonzero(above[1:] != above[:-1]) + 1
    fraction = (threshold - signal[crossings - 1]) / (signal[crossings] - signal[crossings - 1])
    crossing_times = time[crossings - 1] + fraction * (time[crossings] - time[crossings - 1])
    crossing_up = above[crossings]

    rising, falling = [], []
    state = None
    last_up = last_down = None
    position = 0
    for index in np.flatnonzero((signal >= upper) | (signal <= lower)):
        while position < crossings.size and crossings[position] <= index:
            if crossing_up[position]:
                last_up = crossing_times[position]
            else:
                last_down = crossing_times[position]
            position += 1
        high = signal[index] >= upper
        if state is None:
            state = high
        elif high and not state:
            rising.append(last_up)
            state = True
        elif not high and state:
            falling.append(last_down)
            state = False
    return np.array(rising), np.array(falling)


def _whole_periods(rising, start=None, count=None):
    rising = np.asarray(rising, dtype=float)
    if start is not None:
        rising = rising[rising >= start]
    if count is not None:
        rising = rising[:count + 1]
    if rising.size < 2:
        raise MeasureError(f"{rising.size} rising edges in the window, a whole period needs 2")
    return rising


# PERIOD AND FREQUENCY

def periods(rising):
    (rising,) = _series(rising)
    values = np.diff(rising)
    if np.any(values <= 0):
        raise MeasureError("rising edges are not in time order")
    return values


def frequency(rising, start=None, count=None):
    """Whole periods from the first rising edge at or after start, count of them at most."""
    rising = _whole_periods(rising, start, count)
    return (rising.size - 1) / (rising[-1] - rising[0])


def duty(rising, falling, start=None, count=None):
    """High time over period, summed over whole periods that begin on a rising edge."""
    rising = _whole_periods(rising, start, count)
    (falling,) = _series(falling, minimum=1)
    high = 0.0
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period from {begin:g} s")
        high += inside[0] - begin
    return high / (rising[-1] - rising[0])


# LEVELS AND AVERAGES

def swing(time, signal, start=None, stop=None):
    time, signal = _waveform(time, signal)
    start, stop = _window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError("no sample inside the window")
    return float(signal[inside].max() - signal[inside].min())


def average(time, values, start=None, stop=None):
    """Time average over start to stop, trapezoidal, with the ends interpolated."""
    time, values = _waveform(time, values)
    start, stop = _window(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2
    return float(area / (stop - start))


# START-UP

def _relative_error(rising, final):
    values = periods(rising)
    final = values[-1] if final is None else float(final)
    if not (np.isfinite(final) and final > 0):
        raise MeasureError(f"bad final period {final}")
    return np.abs(values / final - 1)


def settle_time(rising, tolerance=0.05, final=None):
    """Time of the rising edge after which every period lies within tolerance of the final one.

    The final period is the last whole period unless given. A clock that never leaves the
    tolerance settles at its first rising edge.
    """
    rising = _whole_periods(rising)
    errors = _relative_error(rising, final)
    late = np.flatnonzero(errors > tolerance)
    return float(rising[0] if late.size == 0 else rising[late[-1] + 1])


def clean_periods(rising, tolerance=0.05, final=None):
    """Number of periods at the end of the record that lie within tolerance of the final one."""
    rising = _whole_periods(rising)
    errors = _relative_error(rising, final)
    late = np.flatnonzero(errors > tolerance)
    return int(errors.size if late.size == 0 else errors.size - 1 - late[-1])


def startup_settle(rising, stop, period, tolerance=0.05, period_tolerance=0.10, clean=8):
    """Settle time of a clock started from zero, recorded until stop.

    Raises ClockFault unless the record ends with clean periods within tolerance of the final
    period, the final period lies within period_tolerance of period, and clk still runs at stop.
    """
    rising = np.asarray(rising, dtype=float)
    if rising.size < clean + 1:
        raise ClockFault(f"{rising.size} rising edges on clk, at least {clean + 1} needed")
    final = periods(rising)[-1]
    if abs(final / period - 1) > period_tolerance:
        raise ClockFault(f"final period {final * 1e6:.3f} us lies beyond {period_tolerance:.0%} "
                         f"of {period * 1e6:g} us")
    if stop - rising[-1] > 2 * final:
        raise ClockFault(f"clk stopped at {rising[-1] * 1e6:.1f} us")
    count = clean_periods(rising, tolerance)
    if count < clean:
        raise ClockFault(f"{count} periods within {tolerance:.0%} at the end, "
                         f"at least {clean} needed")
    return settle_time(rising, tolerance)


# REFERENCE CURRENT

def _span_figure(axis, currents, reference):
    axis, currents = _series(axis, currents)
    order = np.argsort(axis)
    axis, currents = axis[order], currents[order]
    if np.any(np.diff(axis) <= 0):
        raise MeasureError("sweep repeats a point")
    if not axis[0] <= reference <= axis[-1]:
        raise MeasureError(f"reference point {reference:g} lies outside the sweep "
                           f"{axis[0]:g} to {axis[-1]:g}")
    at_reference = float(np.interp(reference, axis, currents))
    if at_reference <= 0:
        raise MeasureError(f"current at the reference point is {at_reference:g}")
    return (currents.max() - currents.min()) / (at_reference * (axis[-1] - axis[0]))


def box_drift(temperatures, currents, reference=27.0):
    """(Imax - Imin) / (I(reference) * temperature span), in ppm/C."""
    return float(_span_figure(temperatures, currents, reference) * 1e6)


def line_regulation(supplies, currents, reference=3.3):
    """(Imax - Imin) / (I(reference) * supply span), in %/V."""
    return float(_span_figure(supplies, currents, reference) * 100)


# SUPPLY STEP

def step_errors(rising, steps, stop, delay=10e-6, settled=4):
    """Worst period error, in percent with its sign, after each supply step.

    The window of a step runs from delay after it to the next step, or to stop after the last.
    Every whole period that begins inside the window is compared with the window's settled
    period, the mean of its last settled periods.
    Raises ClockFault when a window holds fewer than settled + 1 periods, or when clk is
    missing for more than two settled periods at either end of it.
    """
    rising = np.asarray(rising, dtype=float)
    (steps,) = _series(steps, minimum=1)
    stop, delay = float(stop), float(delay)
    if not (np.isfinite(stop) and np.isfinite(delay) and delay >= 0):
        raise MeasureError(f"bad stop {stop} or delay {delay}")
    if np.any(np.diff(steps) <= 0) or steps[0] < 0 or steps[-1] + delay >= stop:
        raise MeasureError(f"steps {steps.tolist()} with a delay of {delay:g} s do not fit "
                           f"before {stop:g} s in order")
    if not (isinstance(settled, int) and settled >= 1):
        raise MeasureError(f"settled must be a whole number of periods, got {settled!r}")
    if rising.size and np.any(np.diff(rising) <= 0):
        raise MeasureError("rising edges are not in time order")

    ends = np.append(steps[1:], stop)
    worst = []
    for step, end in zip(steps, ends):
        edges = rising[(rising >= step + delay) & (rising <= end)]
        if edges.size < settled + 2:
            raise ClockFault(f"{max(edges.size - 1, 0)} whole periods of clk between "
                             f"{(step + delay) * 1e6:g} and {end * 1e6:g} us, at least "
                             f"{settled + 1} needed")
        values = np.diff(edges)
        reference = values[-settled:].mean()
        if end - edges[-1] > 2 * reference or edges[0] - (step + delay) > 2 * reference:
            raise ClockFault(f"clk missing between {(step + delay) * 1e6:.1f} and "
                             f"{end * 1e6:.1f} us")
        errors = (values / reference - 1) * 100
        worst.append(float(errors[np.argmax(np.abs(errors))]))
    return worst
