import math
import re
from pathlib import Path

import pytest

from tempo import trim

TARGET = 250e3


def ring(exponent, start):
    """Frequency against code for f proportional to iout**exponent, start * TARGET at code 32."""
    return lambda code: start * TARGET * (trim.units(code) / trim.units(32)) ** exponent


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

@pytest.mark.parametrize("exponent, start", [(0.8, 0.75), (0.8, 1.30), (1.2, 0.75), (1.2, 1.30)])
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
    frequency = ring(1.0, trim.units(32) / trim.units(42))
    assert frequency(42) == pytest.approx(TARGET)
    assert trim.search(Recorder(frequency), TARGET).code == 42


# FAILURES

def test_target_beyond_code_63_fails():
    recorder = Recorder(ring(0.8, 0.6))
    with pytest.raises(trim.TrimError, match="beyond code 63"):
        trim.search(recorder, TARGET)
    assert 63 in recorder.codes


def test_target_beyond_code_0_fails():
    recorder = Recorder(ring(1.2, 2.5))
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
        return TARGET * (1 + 0.3 * math.copysign(1, code - 31.5)) * (trim.units(code) / trim.units(32)) ** 0.8

    recorder = Recorder(frequency)
    assert trim.search(recorder, TARGET).code == nearest(frequency)
    assert len(recorder.codes) <= 5


def test_search_stops_after_its_measurement_budget():
    # A flat curve with a step at the last code makes every interpolation land low.
    recorder = Recorder(lambda code: TARGET * (100.0 if code == 63 else 0.5))
    with pytest.raises(trim.TrimError, match=f"after {trim.MEASUREMENTS} measurements"):
        trim.search(recorder, TARGET)
    assert len(recorder.codes) == trim.MEASUREMENTS


# NETLIST

def test_trim_units_follow_the_mirror_netlist():
    text = (Path(__file__).resolve().parent.parent / "spice" / "tempo_trim.spice").read_text()

    def count(instance):
        line = re.search(rf"^{instance} .* l=20 .*$", text, re.MULTILINE)
        if not line:
            return 0
        copies = re.search(r" m=(\d+)", line.group(0))
        return int(copies.group(1)) if copies else 1

    def leg(group):
        return count(f"xmirror_{group}") + count(f"xthird_{group}_c") / 3

    assert count("xthird_leg0_a") == count("xthird_leg0_c") > 0
    assert leg("base") == trim.units(0) == 48
    for bit in range(6):
        assert leg(f"leg{bit}") == pytest.approx(trim.units(1 << bit) - trim.units(0))
