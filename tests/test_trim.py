import math

import pytest

from tempo import trim

TARGET = 250e3


def ring(exponent, start):
    """Frequency against code for f proportional to iout**exponent, start * TARGET at code 32."""
    return lambda code: start * TARGET * ((48 + code) / 80) ** exponent


def nearest(frequency):
    return min(range(64), key=lambda code: abs(math.log(frequency(code) / TARGET)))


class Recorder:
    def __init__(self, frequency):
        self.frequency = frequency
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.frequency(code)


# SEARCH ON POWER LAWS

SLOW_SHALLOW = pytest.param(
    0.8, 0.75, marks=pytest.mark.xfail(
        strict=False, raises=trim.TrimError,
        reason="with f ~ iout**0.8, -25% at code 32 needs 1.43 times the current, beyond code 63 "
               "(1.39 times), so the search stops at code 63 instead of returning it"))


@pytest.mark.parametrize("exponent, start", [SLOW_SHALLOW, (0.8, 1.30), (1.2, 0.75), (1.2, 1.30)])
def test_search_returns_the_nearest_code(exponent, start):
    frequency = ring(exponent, start)
    recorder = Recorder(frequency)
    result = trim.search(recorder, TARGET)
    expected = nearest(frequency)
    assert result.code == expected
    assert result.frequency == frequency(expected)
    assert recorder.codes[0] == 32
    assert len(recorder.codes) <= 5
    assert len(set(recorder.codes)) == len(recorder.codes)
    tried = set(recorder.codes)
    assert {expected - 1, expected} <= tried or {expected, expected + 1} <= tried


def test_search_brackets_the_target_with_adjacent_codes():
    frequency = ring(1.0, 0.9)
    result = trim.search(Recorder(frequency), TARGET)
    below = [code for code, value in result.measured.items() if value < TARGET]
    above = [code for code, value in result.measured.items() if value >= TARGET]
    assert min(above) - max(below) == 1
    assert result.code in (max(below), min(above))


def test_search_picks_the_nearer_code_in_log_frequency():
    # Code 32 lies 1.000% below and code 33 1.005% above, so plain f would pick 32.
    def frequency(code):
        if code <= 32:
            return TARGET * (0.99 - 0.01 * (32 - code))
        return TARGET * (1.01005 + 0.01 * (code - 33))

    result = trim.search(Recorder(frequency), TARGET)
    assert result.code == 33
    assert result.code == nearest(frequency)


def test_search_returns_a_code_that_hits_the_target():
    frequency = ring(1.0, 80 / 90)
    assert frequency(42) == pytest.approx(TARGET)
    assert trim.search(Recorder(frequency), TARGET).code == 42


# FAILURES

def test_target_beyond_code_63_fails():
    recorder = Recorder(ring(0.8, 0.6))
    with pytest.raises(trim.TrimError, match="beyond code 63"):
        trim.search(recorder, TARGET)
    assert 63 in recorder.codes


def test_target_beyond_code_0_fails():
    recorder = Recorder(ring(1.2, 2.0))
    with pytest.raises(trim.TrimError, match="beyond code 0"):
        trim.search(recorder, TARGET)
    assert 0 in recorder.codes


def test_frequency_that_falls_with_code_fails():
    with pytest.raises(trim.TrimError):
        trim.search(Recorder(lambda code: TARGET * (1.3 - 0.01 * code)), TARGET)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), 0.0, -1.0])
def test_missing_frequency_fails(value):
    with pytest.raises(trim.TrimError, match="code 32"):
        trim.search(lambda code: value, TARGET)


def test_search_converges_across_a_step():
    def frequency(code):
        return TARGET * (1 + 0.3 * math.copysign(1, code - 31.5)) * ((48 + code) / 80) ** 0.8

    recorder = Recorder(frequency)
    assert trim.search(recorder, TARGET).code == nearest(frequency)
    assert len(recorder.codes) <= 5


def test_search_stops_after_its_measurement_budget():
    # A flat curve with a step at the last code makes every interpolation land low.
    recorder = Recorder(lambda code: TARGET * (100.0 if code == 63 else 0.5))
    with pytest.raises(trim.TrimError, match=f"after {trim.MEASUREMENTS} measurements"):
        trim.search(recorder, TARGET)
    assert len(recorder.codes) == trim.MEASUREMENTS
