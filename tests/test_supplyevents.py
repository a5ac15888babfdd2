import numpy as np
import pytest

from design import supplyevents
from tempo import measure

CELLS = """.subckt tempo_ref vdd vss vbp vbc
X1 vbp vbc pu vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2
Cw0 vbpc vss 1e-15
Cw1 vg vdd 2e-15
.ends
.subckt tempo_ring vdd vss vbp vbc ibias osc vring nbias pbias
xnstarve1 nstarve1 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
xcopy vring copy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
xfeed vring vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20
.ends tempo_ring
"""


def test_feed_drains_meet_vring_through_the_probe():
    text = supplyevents.probed_cells(CELLS)
    assert "xcopy feed copy vdd vdd" in text and "xfeed feed vbp vdd vdd" in text
    assert text.index("vprobe_feed feed vring 0") < text.index(".ends tempo_ring")


def test_a_ring_without_feed_is_refused():
    with pytest.raises(supplyevents.EventsError):
        supplyevents.probed_cells(CELLS.replace("xcopy vring", "xcopy other").replace("xfeed vring", "xfeed other"))


def test_wiring_removal_and_gate_edits():
    text = supplyevents.edit_cell(CELLS, "tempo_ref", keep=supplyevents.wiring("vbpc"))
    assert "Cw0" not in text and "Cw1" in text
    text = supplyevents.edit_cell(CELLS, "tempo_ring", gates={("xnstarve", "nbias"): "held"},
                                  added=["vhold held vss 1.1"])
    assert "xnstarve1 nstarve1 held vss vss" in text and "vhold held vss 1.1" in text
    with pytest.raises(supplyevents.EventsError):
        supplyevents.edit_cell(CELLS, "tempo_ring", gates={("xnleg", "nbias"): "held"})


def table_of(rising, stop):
    time = np.linspace(0, stop, 20001)
    return {"time": time, supplyevents.IOUT: np.ones_like(time), supplyevents.FEED: np.ones_like(time)}


def test_window_judges_from_two_microseconds():
    # 4 us periods with one 10% long period starting 1 us after the edge and one 4% long at 3 us
    periods = [4e-6] * 5 + [4.4e-6, 4.16e-6] + [4e-6] * 10
    rising = 10e-6 + np.concatenate(([0.0], np.cumsum(periods)))
    edge = rising[5] - 1e-6
    figures = supplyevents.window_figures(table_of(rising, 90e-6), rising, edge, edge, rising[-1])
    assert figures.worst_pct == pytest.approx(4.0)
    assert figures.settle_us == pytest.approx((rising[6] - edge) * 1e6)
    assert figures.iout_pct == pytest.approx(0.0)


def test_a_stopped_clock_is_a_fault():
    rising = 10e-6 + 4e-6 * np.arange(8)
    with pytest.raises(measure.ClockFault):
        supplyevents.window_figures(table_of(rising, 90e-6), rising, 12e-6, 12e-6, 80e-6)
