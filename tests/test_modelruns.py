import pytest

from design import modelruns


def sample(error, saturated=0):
    return {"trim_err_pct": error, "trim_saturated": saturated, "freq_dev_pct": 0.0, "code": 30}


def test_untrimmed_counts_either_sign_beyond_the_limit():
    samples = {1: sample(2.5), 2: sample(-2.5), 3: sample(1.9), 4: sample(-1.9)}
    assert modelruns.untrimmed(samples) == [1, 2]


def test_untrimmed_counts_a_saturated_trim_even_when_near():
    samples = {7: sample(0.3, saturated=1), 8: sample(0.3)}
    assert modelruns.untrimmed(samples) == [7]


def test_untrimmed_limit_is_two_percent():
    assert modelruns.TRIM_LIMIT_PCT == 2.0
    assert modelruns.untrimmed({1: sample(2.01)}) == [1]
    assert modelruns.untrimmed({1: sample(1.99)}) == []


def test_untrimmed_fails_without_the_trim_error():
    with pytest.raises(KeyError):
        modelruns.untrimmed({1: {"freq_dev_pct": 0.0, "code": 30}})


def test_spread_record_names_the_corner():
    assert modelruns.spread_record("tt") == "model_spread.txt"
    assert modelruns.spread_record("slow") == "model_spread_slow.txt"
