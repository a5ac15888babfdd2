import re

import pytest

from design import refarea, refdesign, refmismatch

CELL = """.subckt tempo_ref vdd vss vbp vbc
xmp0 p0 vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm0a m0d vg m0s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8.3 l=20 ad=2.407 as=2.407 pd=17.18 ps=17.18
xm0b m0s1 vg m0s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8.3 l=20 ad=2.407 as=2.407 pd=17.18 ps=17.18
xm0c m0s2 vg s0 vss sky130_fd_pr__nfet_g5v0d10v5 w=8.3 l=20 ad=2.407 as=2.407 pd=17.18 ps=17.18
xr0a s0 e0 vss sky130_fd_pr__res_high_po w=1.41 l=19.04
.ends tempo_ref
"""


def units(text, name):
    return [line.split() for line in text.splitlines() if re.match(rf"{name}[a-z]* ", line)]


# ARRAYS

@pytest.mark.parametrize("parallel, series", [(1, 1), (2, 6), (3, 3)])
def test_array_keeps_the_ends_and_the_unit(parallel, series):
    text = refarea.array(CELL, "xm0", parallel, series)
    found = units(text, "xm0")
    assert len(found) == parallel * series
    assert {line[6] for line in found} == {"w=8.3"} and {line[7] for line in found} == {"l=20"}
    drains = [line[1] for line in found]
    sources = [line[3] for line in found]
    assert drains.count("m0d") == parallel and sources.count("s0") == parallel
    inner = set(drains) - {"m0d"}
    assert inner == set(sources) - {"s0"} and len(inner) == series - 1


def test_array_leaves_other_devices_alone():
    text = refarea.array(CELL, "xmp0", 2, 2)
    assert "xr0a s0 e0 vss" in text and len(units(text, "xm0")) == 3
    assert refarea.area_of(text, "xmp0") == pytest.approx(1600)


def test_array_of_a_missing_device_fails():
    with pytest.raises(ValueError):
        refarea.array(CELL.replace("xmp0 ", "xmq0 "), "xmp0", 2, 2)


def test_array_sigma_follows_the_area():
    small = refdesign.pair_sigmas(refarea.array(CELL, "xmp0", 1, 1).replace(
        ".ends", "xmp1 p1 vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20\n"
                 "xm1a m1d vg s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=20\n"
                 "xq0a vss vss e0 pnp\nxq1 vss vss e1 pnp\n.ends"))["pmos"]
    large_cell = refarea.array(refarea.array(CELL, "xmp0", 2, 2).replace(
        ".ends", "xmp1 p1 vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20\n"
                 "xm1a m1d vg s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=20\n"
                 "xq0a vss vss e0 pnp\nxq1 vss vss e1 pnp\n.ends"), "xmp1", 2, 2)
    assert refdesign.pair_sigmas(large_cell)["pmos"] == pytest.approx(small / 2)


# SPREAD

def test_summary_names_the_worst_in_either_order():
    for samples in ([("s1", 120.0), ("s2", 340.0)], [("s2", 340.0), ("s1", 120.0)]):
        figures = refmismatch.summary(samples)
        assert figures["worst"] == "s2" and figures["max"] == 340.0 and figures["above"] == 1
