from types import SimpleNamespace

import numpy as np
import pytest

from tempo import measure, production


def test_vccd_is_the_corner_own():
    assert production.vccd_of(SimpleNamespace(vccd=1.62)) == pytest.approx(1.62)


@pytest.mark.parametrize("value", [None, 0.0, 3.3, float("nan")])
def test_vccd_outside_the_domain_fails(value):
    with pytest.raises(production.ProductionError):
        production.vccd_of(SimpleNamespace(vccd=value))


def test_levels_span_only_the_window():
    time = np.linspace(0, 10, 11)
    pin = np.where(time < 5, 0.0, 3.3)
    window = production.levels(time, [pin, 3.3 - pin], 6, 10)
    assert window.lowest.tolist() == [3.3, 0.0]
    assert window.highest.tolist() == [3.3, 0.0]


def test_levels_need_points_and_finite_values():
    time = np.linspace(0, 10, 11)
    with pytest.raises(measure.MeasureError):
        production.levels(time, [time], 20, 30)
    with pytest.raises(measure.MeasureError):
        production.levels(time, [np.full(11, np.nan)], 0, 10)


def test_wrong_bits_count_each_pin_against_its_own_bit():
    rail = 3.3
    # bit 0 high, bit 1 low, bit 2 high but dipping to mid-rail, bit 3 low but glitching high
    window = production.Levels(np.array([3.2, 0.0, 1.6, 0.0]), np.array([3.3, 0.1, 3.3, 2.0]))
    assert production.wrong_bits(window, 0b0101, rail) == 2
    # the same pins read against the complementary code are all wrong
    assert production.wrong_bits(window, 0b1010, rail) == 4


def test_wrong_bits_are_zero_on_clean_rails_in_either_bit_order():
    high, low = 3.3, 0.0
    window = production.Levels(np.array([high, low, low]), np.array([high, low, low]))
    assert production.wrong_bits(window, 0b001, 3.3) == 0
    assert production.wrong_bits(window, 0b100, 3.3) == 2


def test_code_reads_lowest_bit_first():
    assert production.read_code([1.8, 0.0, 0.0, 1.8, 0.0, 1.8], 1.8) == 0b101001
    assert production.read_code([0.0, 1.8], 1.8) == 0b10


def test_code_on_a_mid_level_fails():
    with pytest.raises(measure.MeasureError):
        production.read_code([1.8, 0.9], 1.8)


def test_models_follow_vccd():
    text = production.models("/run/tempo_search.vvp", 1.62)
    assert "in_low=0.81 in_high=0.81" in text
    assert "out_high=1.62" in text
    assert 'sim_args=["/run/tempo_search.vvp"]' in text


def test_fuse_code_sets_each_pin_and_rejects_a_bad_code():
    text = production.search_pins(0b000011, "3.3", "1.8", "0", "0")
    assert "rpin0 supply pin0 1k" in text
    assert "rpin1 supply pin1 1k" in text
    assert "rpin2 0 pin2 1k" in text
    with pytest.raises(production.ProductionError):
        production.search_pins(64, "3.3", "1.8", "0", "0")


def test_missing_logic_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(production, "SEARCH_RTL", [tmp_path / "absent.sv"])
    with pytest.raises(production.ProductionError):
        production.compile_search(tmp_path / "run")


def test_broken_logic_source_fails(tmp_path, monkeypatch):
    source = tmp_path / "broken.sv"
    source.write_text("module broken(; endmodule\n")
    monkeypatch.setattr(production, "SEARCH_RTL", [source])
    with pytest.raises(production.ProductionError):
        production.compile_search(tmp_path / "run")


LOG = """Circuit: production trim
Error: time reversal (7.585e-05->7.584526491e-05) in Icarus Shim VPI!
tempo_search 12250.0 ns: code 32 ten 0 done 0 fault 0
Error: time reversal (0.00015565->0.0001556349242) in Icarus Shim VPI!
tempo_search 975650.0 ns: code 23 ten 1 done 1 fault 0
"""


def test_reversals_are_removed_and_the_largest_is_kept():
    rest, largest = production.reversals(LOG, 20e-9)
    assert "time reversal" not in rest and "tempo_search 975650.0 ns" in rest
    assert largest == pytest.approx(0.00015565 - 0.0001556349242)


def test_a_reversal_beyond_the_bound_fails():
    with pytest.raises(production.ProductionError):
        production.reversals(LOG, 10e-9)


def test_other_errors_stay_in_the_log():
    rest, _ = production.reversals(LOG + "Error: measure tdone failed!\n", 20e-9)
    assert "Error: measure tdone failed!" in rest


def test_logic_reports_in_order():
    reports = production.logic_reports(LOG)
    assert reports[0] == pytest.approx((12.25e-6, 32, 0, 0, 0))
    assert reports[-1][1:] == (23, 1, 1, 0)
    assert production.logic_reports("tempo_search at noon: code 3\n") == []
