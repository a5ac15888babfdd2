import math
from pathlib import Path

import numpy as np
import pytest

from design import stepcaps
from tempo.measure import MeasureError

CELLS = (Path(__file__).resolve().parent / "cases" / "stepcaps_cells.spice").read_text()
STEPS = (20e-6, 80e-6)
STOP = 140e-6


def capacitor_lines(text):
    return [line for line in text.splitlines() if line.lower().startswith("c")]


# NETLIST VARIANTS

def test_removal_takes_one_pair_in_either_order():
    text = stepcaps.variant_netlist(CELLS, stepcaps.pair("vbpc", "sense"), [], "extracted")
    assert "Cw3" not in text
    assert len(capacitor_lines(text)) == len(capacitor_lines(CELLS)) - 1
    assert "cwire iout vss 1f" in text


def test_moved_capacitors_are_summed():
    remove = lambda first, second: any(stepcaps.pair("vbpc", net)(first, second)
                                       for net in ("vss", "vg"))
    text = stepcaps.variant_netlist(CELLS, remove, [("vbpc", "vdd", ("vss", "vg"))], "extracted")
    assert "Cw1" not in text and "Cw2" not in text and "Cw0" in text
    added = next(line for line in text.splitlines() if line.startswith("cadded0"))
    assert added.split()[1:3] == ["vbpc", "vdd"]
    assert float(added.split()[3]) == pytest.approx(2.078e-14 + 1.486e-14, rel=1e-5)


def test_schematic_core_carries_only_the_added_capacitors():
    text = stepcaps.variant_netlist(CELLS, None, [("vbpc", "vss", ("vss",))], "schematic")
    core = text.split(".subckt tempo_ref ")[1].split(".ends")[0]
    assert "xm0a m0d vg m0s1 vss" in core
    assert [line.split()[:3] for line in capacitor_lines(core)] == [["cadded0", "vbpc", "vss"]]
    assert "Cw" not in core


@pytest.mark.parametrize("cells, remove, add, core, message", [
    (CELLS.replace("Cw", "Rw"), None, [], "extracted", "no capacitors"),
    (CELLS, stepcaps.pair("vbpc", "kick"), [], "extracted", "no capacitor matches"),
    (CELLS, None, [("vbpc", "vdd", ("kick",))], "extracted", "no extracted capacitance"),
    (CELLS, stepcaps.pair("vbpc", "vss"), [], "schematic", "only be removed"),
    (CELLS.replace(".ends tempo_ref", ""), None, [], "extracted", "nested"),
    (CELLS.split(".ends tempo_ref")[0], None, [], "extracted", "no .ends"),
    (CELLS.replace("4.984e-14", "4.9fF"), None, [], "extracted", "not a number"),
])
def test_variant_fails_on_a_wrong_request(cells, remove, add, core, message):
    with pytest.raises(stepcaps.StepCapsError, match=message):
        stepcaps.variant_netlist(cells, remove, add, core)


# VG FIGURES

def recovery(up, down, tau=5e-6, settled=2.36):
    time = np.unique(np.concatenate([np.linspace(0, STOP, 14001), np.array(STEPS) + 1e-9]))
    vg = np.full(time.size, settled)
    for step, jump in zip(STEPS, (up, down)):
        after = time >= step
        vg[after] += jump * np.exp(-(time[after] - step) / tau) * (time[after] < step + 60e-6)
    return time, vg


@pytest.mark.parametrize("up, down", [(0.07, -0.065), (-0.02, 0.03)])
def test_vg_figures_read_the_jump_and_what_is_left(up, down):
    time, vg = recovery(up, down)
    (jump_up, left_up), (jump_down, left_down) = stepcaps.vg_figures(time, vg, STEPS, STOP)
    assert jump_up == pytest.approx(up, rel=1e-3)
    assert jump_down == pytest.approx(down, rel=1e-3)
    assert left_up == pytest.approx(up * math.exp(-2), rel=1e-3)
    assert left_down == pytest.approx(down * math.exp(-2), rel=1e-3)


def test_vg_figures_reject_a_step_outside_the_run():
    time, vg = recovery(0.07, -0.065)
    with pytest.raises(MeasureError):
        stepcaps.vg_figures(time, vg, (20e-6, 135e-6), STOP)
    with pytest.raises(MeasureError):
        stepcaps.vg_figures(time[:5], vg[:5], STEPS, STOP)
