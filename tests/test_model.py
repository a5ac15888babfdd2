import shutil

import numpy as np
import pytest

from tempo import model, spice
from tempo.corners import ROOT

CASES = ROOT / "tests" / "cases"
# The trim's LSB is 4/3 of a unit, so code 24 is 80 units.
TRIM_UNITS = np.array([48.0, 4 / 3, 8 / 3, 16 / 3, 32 / 3, 64 / 3, 128 / 3]) * 25e-9


def units_at(code):
    return 48 + 4 / 3 * code


def synthetic_supply(vdd=3.3, current=1e-6, slope=0.01, charge_value=1.6e-12):
    supply = model.Supply(vdd)
    supply.reference_terms = np.array([current, current * slope, 0.0, 0.0])
    supply.mirror_units = TRIM_UNITS.copy()
    supply.charge_terms = np.zeros((model.RATIO_TERMS, model.TEMP_TERMS))
    supply.charge_terms[0, 0] = charge_value
    return supply


# REFERENCE

def test_reference_fit_recovers_a_cubic():
    temps = np.linspace(-40, 125, 8)
    y = (temps - 27) / 100
    currents = 1e-6 * (1 + 2e-3 * y - 5e-3 * y ** 2 + 1e-3 * y ** 3)
    terms = model.fit_reference(temps, currents)
    assert terms == pytest.approx([1e-6, 2e-9, -5e-9, 1e-9], rel=1e-6, abs=1e-15)


@pytest.mark.parametrize("currents", [np.full(8, 30e-6), np.full(8, 1e-9)])
def test_reference_fit_rejects_a_current_outside_the_working_state(currents):
    with pytest.raises(model.ModelError, match="working state"):
        model.fit_reference(np.linspace(-40, 125, 8), currents)


def test_reference_fit_rejects_too_few_temperatures_and_a_nan():
    with pytest.raises(model.ModelError, match="temperatures"):
        model.fit_reference([-40, 27, 125], [1e-6] * 3)
    currents = np.full(8, 1e-6)
    currents[3] = np.nan
    with pytest.raises(model.ModelError, match="finite"):
        model.fit_reference(np.linspace(-40, 125, 8), currents)


# MIRROR

def test_mirror_of_the_trim_units_is_its_units_over_40():
    currents = {code: units_at(code) * 25e-9 for code in model.BIT_CODES}
    units = model.fit_mirror(currents)
    assert units == pytest.approx(TRIM_UNITS)
    for code in (0, 1, 2, 24, 31, 32, 63):
        assert model.mirror_ratio(units, code) == pytest.approx(units_at(code) / 40)


def test_mirror_ratio_follows_each_bit_and_not_its_neighbour():
    units = TRIM_UNITS.copy()
    units[2] *= 1.5  # bit 1 carries four units in place of 8/3
    assert model.mirror_ratio(units, 2) == pytest.approx(52 / 40)
    assert model.mirror_ratio(units, 1) == pytest.approx(units_at(1) / 40)
    assert model.mirror_ratio(units, 24) == pytest.approx(2.0)


def test_mirror_fit_rejects_a_missing_code_and_a_dead_bit():
    currents = {code: (48 + code) * 25e-9 for code in model.BIT_CODES}
    del currents[16]
    with pytest.raises(model.ModelError, match="lacks codes"):
        model.fit_mirror(currents)
    currents = {code: (48 + code) * 25e-9 for code in model.BIT_CODES}
    currents[4] = currents[0]
    with pytest.raises(model.ModelError, match="positive"):
        model.fit_mirror(currents)
    with pytest.raises(model.ModelError, match="whole number"):
        model.mirror_ratio(TRIM_UNITS, 64)


# RING

def test_charge_fit_recovers_a_known_surface():
    ratios, temps = np.meshgrid([1.2, 1.6, 2.0, 2.4, 2.8], [-40, 0, 27, 60, 95, 125])
    ratios, temps = ratios.ravel(), temps.ravel()
    x, y = (ratios - 2) / 0.8, (temps - 27) / 100
    charges = 1.6e-12 * (1 + 0.05 * x + 0.1 * x ** 2 - 0.02 * y + 0.01 * x * y)
    terms = model.fit_charge(ratios, temps, charges)
    assert terms[0, 0] == pytest.approx(1.6e-12, rel=1e-9)
    assert terms[1, 0] == pytest.approx(0.05 * 1.6e-12, rel=1e-6)
    assert terms[0, 1] == pytest.approx(-0.02 * 1.6e-12, rel=1e-6)
    assert model.charge(terms, 2.3, 80.0) == pytest.approx(
        1.6e-12 * (1 + 0.05 * 0.375 + 0.1 * 0.375 ** 2 - 0.02 * 0.53 + 0.01 * 0.375 * 0.53))


def test_charge_fit_at_one_temperature_has_no_temperature_terms():
    ratios = np.array([1.2, 1.6, 2.0, 2.4, 2.8])
    terms = model.fit_charge(ratios, np.full(5, 27.0), np.full(5, 1.6e-12))
    assert np.all(terms[:, 1:] == 0)
    assert model.charge(terms, 2.0, 27.0) == pytest.approx(1.6e-12)


def test_charge_fit_rejects_too_few_ratios_and_a_negative_charge():
    with pytest.raises(model.ModelError, match="ratios"):
        model.fit_charge([2.0, 2.0, 2.4], [27, 60, 27], [1e-12] * 3)
    with pytest.raises(model.ModelError, match="positive"):
        model.fit_charge([1.2, 1.6, 2.0, 2.4, 2.8], [27] * 5, [1e-12, 1e-12, -1e-12, 1e-12, 1e-12])


def test_ring_point_reads_the_period_of_a_square_wave(tmp_path):
    period, vdd, ibias = 4e-6, 3.3, 2e-6
    time = np.arange(0, 80e-6, 20e-9)
    clk = np.where((time % period) < period / 2, vdd, 0.0)
    rows = ["time v(clk) v(vring)"] + [f"{t:.12e} {v:.6e} 2.5" for t, v in zip(time, clk)]
    (tmp_path / "ring0.txt").write_text("\n".join(rows) + "\n")
    found, vring = model._ring_point(tmp_path, 0, vdd, ibias)
    assert found == pytest.approx(period, rel=1e-3)
    assert vring == pytest.approx(2.5)


@pytest.mark.parametrize("case", ["table_nan.txt", "table_ragged.txt", "table_text.txt"])
def test_ring_point_fails_on_a_garbled_or_missing_table(tmp_path, case):
    with pytest.raises(spice.SimulationError):
        model._ring_point(tmp_path, 0, 3.3, 2e-6)
    shutil.copy(CASES / case, tmp_path / "ring0.txt")
    with pytest.raises(spice.SimulationError):
        model._ring_point(tmp_path, 0, 3.3, 2e-6)


# WORST AND DEVIATION

@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([-1.0, 3.0, -2.0], 3.0),
                                              ([2.0, -3.0, 1.0], -3.0), ([-2.0, 3.0, -1.0], 3.0)])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    assert model.worst(values) == expected


def test_worst_fails_on_nothing_or_a_nan():
    with pytest.raises(model.ModelError):
        model.worst([])
    with pytest.raises(model.ModelError):
        model.worst([1.0, np.nan])


def test_frequency_deviation_is_negative_when_the_period_grows():
    periods = {-40.0: 3.96e-6, 27.0: 4.0e-6, 125.0: 4.2e-6}
    assert model.frequency_deviation(periods) == pytest.approx((4.0 / 4.2 - 1) * 100)
    with pytest.raises(model.ModelError, match="27 C"):
        model.frequency_deviation({-40.0: 4e-6, 125.0: 4e-6})


# ICARUS

def test_model_clock_matches_the_equations(tmp_path):
    supply = synthetic_supply()
    clock = model.Model([supply], tmp_path)
    periods = clock.codes(3.3, 27.0)
    for code in (0, 31, 63):
        expected = 5 * 1.6e-12 / (units_at(code) / 40 * 1e-6)
        assert periods[code] == pytest.approx(expected, rel=1e-6)
    sweep = clock.sweep(3.3, 24, -40, 125, 55)
    assert sorted(sweep) == [-40.0, 15.0, 70.0, 125.0]
    assert sweep[125.0] == pytest.approx(4e-6 / (1 + 0.01 * 0.98), rel=1e-6)


def test_model_trim_picks_the_nearest_code(tmp_path):
    # 250 kHz at code 24 needs 2 uA, so a reference 1% high puts it between codes 23 and 24,
    # nearer 23 (-0.7% against +1.0%).
    clock = model.Model([synthetic_supply(current=1.01e-6)], tmp_path)
    code, _, saturated = clock.trim()
    assert (code, saturated) == (23, False)


@pytest.mark.parametrize("current, expected", [(0.5e-6, 63), (2e-6, 0)])
def test_model_trim_beyond_the_range_takes_the_nearer_end(tmp_path, current, expected):
    clock = model.Model([synthetic_supply(current=current)], tmp_path)
    assert clock.trim()[::2] == (expected, True)


def test_model_between_two_supplies_is_linear(tmp_path):
    clock = model.Model([synthetic_supply(3.0, 1e-6), synthetic_supply(5.0, 1.1e-6)], tmp_path)
    low = clock.codes(3.0, 27.0)[32]
    high = clock.codes(5.0, 27.0)[32]
    middle = clock.codes(4.0, 27.0)[32]
    assert middle == pytest.approx((low + high) / 2, rel=1e-6)
    with pytest.raises(model.ModelError):
        clock.codes(5.5, 27.0)


def test_model_fails_on_a_garbled_parameter_file(tmp_path):
    clock = model.Model([synthetic_supply()], tmp_path)
    clock.parameters.write_text("supply 0 0 0 3.3\nreference zero 0 0 1e-6\n")
    with pytest.raises(model.ModelError):
        clock.codes(3.3, 27.0)
    clock.parameters.write_text("supply 0 0 0 3.3\ncharge 0 5 0 1e-12\n")
    with pytest.raises(model.ModelError, match="charge term"):
        clock.codes(3.3, 27.0)
    clock.parameters.unlink()
    with pytest.raises(model.ModelError):
        clock.codes(3.3, 27.0)


def test_model_skips_comment_lines_and_reads_the_same_periods(tmp_path):
    supply = synthetic_supply()
    plain = model.Model([supply], tmp_path / "plain").codes(3.3, 27.0)
    clock = model.Model([supply], tmp_path / "commented")
    model.write_parameters(clock.parameters, [supply], ["Generated by a test", "second # line"])
    text = clock.parameters.read_text()
    assert text.startswith("# Generated by a test\n# second # line\nsupply 0 0 0 3.300000\n")
    assert clock.codes(3.3, 27.0) == plain
    clock.parameters.write_text(text.replace("\nsupply", "\n  # indented\nsupply"))
    with pytest.raises(model.ModelError, match="line 3 is not"):
        clock.codes(3.3, 27.0)
    clock.parameters.write_text(text.replace("3.300000", "3.300000 7"))
    with pytest.raises(model.ModelError, match="not 'key supply j k value'"):
        clock.codes(3.3, 27.0)


def test_parameter_comment_may_not_span_lines(tmp_path):
    with pytest.raises(model.ModelError, match="spans lines"):
        model.write_parameters(tmp_path / "model.params", [synthetic_supply()], ["one\ntwo"])
