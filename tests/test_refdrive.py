import pytest

from design import refdesign, refdrive

CELL = """.subckt tempo_ref vdd vss vbp vbc
xmp0 p0 vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ mirror
xmpc0 vbpc vbc p0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm0a m0d vg m0s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8.3 l=20 ad=2.407 as=2.407 pd=17.18 ps=17.18
xm0b m0s1 vg m0s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8.3 l=20 ad=2.407 as=2.407 pd=17.18 ps=17.18
xm0c m0s2 vg s0 vss sky130_fd_pr__nfet_g5v0d10v5 w=8.3 l=20 ad=2.407 as=2.407 pd=17.18 ps=17.18
xmp1 p1 vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1a m1d vg m1s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=12.63 l=20 ad=3.663 as=3.663 pd=25.84 ps=25.84
xm1b m1s1 vg m1s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=12.63 l=20 ad=3.663 as=3.663 pd=25.84 ps=25.84
xm1c m1s2 vg s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=12.63 l=20 ad=3.663 as=3.663 pd=25.84 ps=25.84
xmp2 p2 vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpn vnc vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmps sense vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tempo_ref
"""


def chain(text, name):
    return [line.split() for line in text.splitlines() if line.startswith(name) and line.split()[0][len(name):] in
            ("",) + tuple("abcdefgh")]


# STACKS

def test_stack_keeps_the_ends_and_joins_the_units():
    found = chain(refdrive.stack(CELL, "xmp0", 10, 2), "xmp0")
    assert [line[0] for line in found] == ["xmp0a", "xmp0b"]
    assert found[0][1] == "p0" and found[-1][3] == "vdd" and found[0][3] == found[1][1]
    assert {line[2] for line in found} == {"vbpc"} and {line[6] for line in found} == {"w=10"}


def test_stack_leaves_the_cascode_and_the_rest_alone():
    text = refdrive.stack(CELL, "xmp0", 10, 2)
    assert "xmpc0 vbpc vbc p0 vdd" in text and "xmps sense vbpc vdd vdd" in text


def test_stack_redraws_a_chain():
    found = chain(refdrive.stack(CELL, "xm0", 8.3, 2), "xm0")
    assert [line[1] for line in found] == ["m0d", "m0s1"] and [line[3] for line in found] == ["m0s1", "s0"]


def test_stack_of_a_missing_device_fails():
    with pytest.raises(ValueError):
        refdrive.stack(CELL, "xmq9", 10, 2)


def test_mirror_keeps_each_share_of_the_core_current():
    text = refdrive.mirror(CELL, 10, 2)
    ratio = {}
    for name in ("xmp0", "xmp1", "xmp2", "xmpn", "xmps"):
        units = refdesign.devices(text, rf"{name}[a-z]? ")
        ratio[name] = units[0][0] / sum(length for _, length in units)
    assert ratio["xmp0"] == pytest.approx(0.25) and ratio["xmp1"] == ratio["xmp0"]
    assert ratio["xmp2"] == pytest.approx(ratio["xmp0"] * 0.5)
    assert ratio["xmpn"] == pytest.approx(ratio["xmp0"] * 0.25)
    assert ratio["xmps"] == pytest.approx(ratio["xmp0"] * 0.1)


def test_pair_keeps_the_widths():
    text = refdrive.pair(CELL, 2)
    assert refdesign.devices(text, r"xm1[a-z]+ ") == [(12.63, 20), (12.63, 20)]
    assert refdesign.devices(text, r"xm0[a-z]+ ") == [(8.3, 20), (8.3, 20)]


# HEADROOM

def test_parallel_sets_m_and_mult_once():
    text = refdrive.parallel(CELL, "xmpc0", 4)
    line = [line for line in text.splitlines() if line.startswith("xmpc0 ")][0]
    assert line.endswith("m=4 mult=4") and "w=20 l=8" in line
    assert text.count("mult=") == 1


def test_widen_redraws_the_junctions():
    text = refdrive.widen(CELL, "xmpn", 2)
    line = [line for line in text.splitlines() if line.startswith("xmpn ")][0]
    assert "w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58" in line


def test_missing_devices_fail():
    with pytest.raises(ValueError):
        refdrive.parallel(CELL, "xmpc9", 2)
    with pytest.raises(ValueError):
        refdrive.widen(CELL, "xmnb1", 2)
