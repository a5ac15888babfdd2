from pathlib import Path

import numpy as np
import pytest

from tempo import bench, spice

CASES = Path(__file__).resolve().parent / "cases"
HOT_HEADER = CASES / "hot_header.spice"
DIVIDER = CASES / "divider.spice"


def divider_deck(temp, override=True):
    deck = bench.preamble("divider after a hot header", HOT_HEADER, DIVIDER, 3.3, top=False)
    deck += "vsource top 0 dc {vdd}\nxdivider top middle divider\n"
    if override:
        return deck + bench.control(temp, "tran 1u 4u", "divider.txt", ["v(top)", "v(middle)"])
    return deck + f".options temp={temp:g}\n" + bench.control(
        temp, "tran 1u 4u", "divider.txt", ["v(top)", "v(middle)"]).replace(
        f"option temp={temp:g}\n", "")


# NGSPICE RUNS

@pytest.mark.parametrize("temp", [27.0, -40.0])
def test_run_overrides_the_header_temperature_and_supply(tmp_path, temp):
    result = spice.run(divider_deck(temp), tmp_path, "divider", temperature=temp)
    assert result.cpu_seconds >= 0
    assert (tmp_path / "divider.log").is_file()
    table = spice.read_table(tmp_path / "divider.txt")
    upper = 1e3 * (1 + 0.01 * (temp - 27))
    assert table["v(top)"] == pytest.approx(np.full(table["time"].size, 3.3), rel=1e-9)
    middle = 3.3 * 1e3 / (1e3 + upper)
    assert table["v(middle)"] == pytest.approx(np.full(table["time"].size, middle), rel=1e-9)


def test_options_temp_after_the_header_does_not_override(tmp_path):
    with pytest.raises(spice.SimulationError, match="125"):
        spice.run(divider_deck(27.0, override=False), tmp_path, "options", temperature=27.0)


def test_run_fails_on_an_ngspice_error(tmp_path):
    deck = "* unknown cell\nxcell top 0 nocell\nvsource top 0 dc 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "unknown")


# WRDATA TABLES

def test_read_table_by_vector_name():
    table = spice.read_table(CASES / "table_good.txt")
    assert list(table) == ["time", "v(clk)", "i(vsupply)"]
    assert table["v(clk)"] == pytest.approx([0.0, 3.3, 0.0])
    assert table["i(vsupply)"] == pytest.approx([-10e-6, -12e-6, -10e-6])


@pytest.mark.parametrize("name", ["table_ragged.txt", "table_text.txt", "table_nan.txt",
                                  "table_header_only.txt", "table_missing.txt"])
def test_read_table_rejects_garbled_output(name):
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / name)


# PRINTED VALUES

def test_read_values_takes_named_numbers():
    log = "v(b) = 1.650000e+00\nfreq                =  2.465460e+05\nfreq = 2.5e5\n"
    assert spice.read_values(log, ["v(b)", "freq"]) == {"v(b)": 1.65, "freq": 2.5e5}


def test_read_values_rejects_a_missing_or_broken_value():
    with pytest.raises(spice.SimulationError):
        spice.read_values("v(b) = 1.0\n", ["v(c)"])
    with pytest.raises(spice.SimulationError):
        spice.read_values("v(b) = nan\n", ["v(b)"])
