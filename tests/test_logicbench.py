import pytest

from tempo import logicbench

SEARCH_OUTPUT = """\
table tt code0_khz 167.1416 code63_khz 365.0850
case tt nominal target_khz 250.0000 expect 23 got 23 cycles 9635 pass -
case tt offset0_code0_5 target_khz 167.7000 expect 0 got 0 cycles 8800 pass -
case tt offset1_code1_45 target_khz 170.2000 expect 1 got 2 cycles 8900 FAIL wrong_code
case tt offset2_code3_55 target_khz 174.9000 expect 4 got 3 cycles 9000 miss wrong_code
case tt above_far target_khz 401.5935 expect -1 got -1 cycles 5200 pass -
corner tt cases 5 failures 1 misses 1 stale 0 search_cycles 9635 search_us 963.50
done
"""

RESET_OUTPUT = """\
unknown 630.000 assert code xxxxxx ten 0 done 0 fault 0
unknown 684.000 edge code xxxxxx ten 0 done 0 fault 0
reset checks 59555 unknown_outputs 2 search_done 1 search_fault 0 code 23
done
"""


# SEARCH BENCH

def test_search_output_gives_its_counts_and_the_nominal_case():
    result = logicbench.parse_search(SEARCH_OUTPUT, "tt")
    assert result == {"cases": 5, "failures": 1, "misses": 1, "stale": 0, "search_cycles": 9635,
                      "search_us": 963.5, "code": 23, "code0_khz": 167.1416,
                      "code63_khz": 365.085}


def test_search_figures_add_the_corners_and_keep_each_time():
    tt = logicbench.parse_search(SEARCH_OUTPUT, "tt")
    slow = dict(tt, failures=0, misses=2, cases=7, stale=1, search_us=1100.0, code=40)
    figures = logicbench.search_figures({"tt": tt, "slow": slow})
    assert (figures["failures"], figures["misses"], figures["cases"]) == (1, 3, 12)
    assert figures["stale_misses"] == 1
    assert (figures["search_us_tt"], figures["search_us_slow"]) == (963.5, 1100.0)
    assert (figures["code_tt"], figures["code_slow"]) == (23, 40)


@pytest.mark.parametrize("change", [
    ("failures 1 misses 1", "failures 0 misses 1"),            # summary hides a FAIL line
    ("FAIL wrong_code", "miss wrong_code"),                    # a failure counted as a miss
    ("expect 23 got 23 cycles 9635 pass", "expect 23 got 24 cycles 9635 pass"),  # pass on a wrong code
    ("search_cycles 9635", "search_cycles 9000"),              # time not the nominal case's
    ("cycles 8800 pass -", "cycles 8800 pass"),                # truncated case line
    ("case tt offset0", "case slow offset0"),                  # another corner's case
    ("done\n", ""),                                            # run cut short
    ("corner tt cases 5", "corner tt cases 6"),
    ("table tt", "tabel tt"),
])
def test_search_output_that_is_garbled_or_short_fails(change):
    old, new = change
    assert old in SEARCH_OUTPUT
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.parse_search(SEARCH_OUTPUT.replace(old, new, 1), "tt")


def test_search_output_with_an_extra_or_missing_line_fails():
    lines = SEARCH_OUTPUT.splitlines()
    with pytest.raises(logicbench.LogicBenchError, match="unreadable"):
        logicbench.parse_search("\n".join(lines[:2] + ["VCD info: dumping"] + lines[2:]), "tt")
    without_summary = [line for line in lines if not line.startswith("corner")]
    with pytest.raises(logicbench.LogicBenchError, match="no summary"):
        logicbench.parse_search("\n".join(without_summary), "tt")
    with pytest.raises(logicbench.LogicBenchError, match="done"):
        logicbench.parse_search("", "tt")


# RESET TEST

def test_reset_output_gives_the_unknown_count():
    assert logicbench.parse_reset(RESET_OUTPUT) == {"unknown_outputs": 2, "checks": 59555,
                                                    "search_fault": 0}
    clean = RESET_OUTPUT.replace("unknown_outputs 2", "unknown_outputs 0")
    clean = "\n".join(line for line in clean.splitlines() if not line.startswith("unknown"))
    assert logicbench.parse_reset(clean)["unknown_outputs"] == 0


@pytest.mark.parametrize("change", [
    ("unknown_outputs 2", "unknown_outputs 0"),                # lines that the count leaves out
    ("unknown_outputs 2", "unknown_outputs 5"),                # fewer lines than the count
    ("checks 59555", "checks 0"),
    ("search_done 1", "search_done 0"),
    ("done\n", ""),
    ("reset checks", "reset chekcs"),
])
def test_reset_output_that_is_garbled_or_short_fails(change):
    old, new = change
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.parse_reset(RESET_OUTPUT.replace(old, new, 1))


def test_reset_output_lists_at_most_ten_unknowns():
    lines = ["unknown 1.000 edge code xxxxxx ten 0 done 0 fault 0"] * 10
    text = "\n".join(lines + ["reset checks 100 unknown_outputs 40 search_done 1 search_fault 0 "
                              "code 5", "done"])
    assert logicbench.parse_reset(text)["unknown_outputs"] == 40
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.parse_reset(text.replace("unknown_outputs 40", "unknown_outputs 9"))


# ICARUS

def test_compile_without_a_parameter_file_fails(tmp_path):
    with pytest.raises(logicbench.LogicBenchError, match="make model-params"):
        logicbench.compile_bench(tmp_path, "reset", "tempo_search_reset_tb",
                                 logicbench.RESET_BENCH, tmp_path / "absent.params")


def test_compile_of_a_broken_source_fails(tmp_path):
    source = tmp_path / "broken_tb.sv"
    source.write_text("module broken_tb; initial x = ; endmodule\n")
    parameters = tmp_path / "model.params"
    parameters.write_text("supply 0 0 0 3.3\n")
    with pytest.raises(logicbench.LogicBenchError, match="iverilog failed"):
        logicbench.compile_bench(tmp_path, "broken", "broken_tb", source, parameters)
