import math
from pathlib import Path

import numpy as np
import pytest

from tempo import loop, spice
from tempo.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "tempo_ref.spice"
POLE = 1 / (2 * math.pi * 1e6 * 1e-12)
FREQUENCY = np.logspace(2, 8, 601)


def poles(gain, count, frequency=FREQUENCY):
    return gain / (1 + 1j * frequency / POLE) ** count


def two_port(ratio, coupling=0.0, frequency=FREQUENCY):
    """Both injections into a loop of return ratio ratio, cut between x and y.

    The network draws (Yx + Yc) vx + (gm - Yc) vy at x and (Yy + Yc) vy - Yc vx at y, with
    gm / (Yx + Yy) = ratio, so a coupling Yc across the cut must not change the result.
    """
    load = 1e-6 * (1 + 1j * frequency / POLE)
    x_load, y_load, gm = 0.7 * load, 0.3 * load, ratio * load
    y11, y12, y21, y22 = x_load + coupling, gm - coupling, -coupling, y_load + coupling
    x_voltage = -(y12 + y22) / (y11 + y21 + y12 + y22)
    probe_current = (y21 + y22) / (y11 + y12 + y21 + y22)
    return x_voltage, x_voltage + 1, probe_current


def shaped(frequency, gain_points, phase_points):
    """A response with |T| in dB and its phase in degrees interpolated against log frequency."""
    axis = np.log10(frequency)
    gain = np.interp(axis, *zip(*gain_points))
    phase = np.interp(axis, *zip(*phase_points))
    return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


# RETURN RATIO

@pytest.mark.parametrize("coupling", [0.0, 3e-7, 2j * math.pi * FREQUENCY * 1e-12])
def test_return_ratio_recovers_a_known_loop(coupling):
    expected = poles(4, 3)
    ratio = loop.return_ratio(FREQUENCY, *two_port(expected, coupling))
    assert ratio == pytest.approx(expected, rel=1e-6)
    assert ratio[0].real == pytest.approx(4, rel=1e-3)


def test_return_ratio_keeps_the_sign_of_positive_feedback():
    ratio = loop.return_ratio(FREQUENCY, *two_port(-poles(0.5, 2)))
    assert ratio[0].real == pytest.approx(-0.5, rel=1e-3)


def test_return_ratio_needs_a_unit_voltage_across_the_cut():
    x_voltage, y_voltage, current = two_port(poles(4, 3))
    with pytest.raises(MeasureError, match="unit source"):
        loop.return_ratio(FREQUENCY, x_voltage, 2 * y_voltage, current)


@pytest.mark.parametrize("garble", ["nan", "short", "falling", "text"])
def test_return_ratio_rejects_garbled_input(garble):
    x_voltage, y_voltage, current = two_port(poles(4, 3))
    frequency = FREQUENCY.copy()
    if garble == "nan":
        current[10] = np.nan
    elif garble == "short":
        current = current[:-1]
    elif garble == "falling":
        frequency = frequency[::-1]
    else:
        frequency = ["a"] * FREQUENCY.size
    with pytest.raises(MeasureError):
        loop.return_ratio(frequency, x_voltage, y_voltage, current)


# MARGINS

def test_margins_of_three_equal_poles():
    found = loop.margins(FREQUENCY, poles(4, 3))
    unity = POLE * math.sqrt(4 ** (2 / 3) - 1)
    assert found.dc_gain_db == pytest.approx(20 * math.log10(4), abs=1e-3)
    assert found.unity_hz == pytest.approx(unity, rel=2e-3)
    assert found.phase_margin_deg == pytest.approx(
        180 - 3 * math.degrees(math.atan(unity / POLE)), abs=0.05)
    assert found.phase_crossover_hz == pytest.approx(POLE * math.sqrt(3), rel=2e-3)
    assert found.gain_margin_db == pytest.approx(20 * math.log10(2), abs=0.02)
    assert found.crossover_found


def test_margins_of_two_poles_have_no_crossover():
    second = 10 * POLE
    ratio = 100 / ((1 + 1j * FREQUENCY / POLE) * (1 + 1j * FREQUENCY / second))
    found = loop.margins(FREQUENCY, ratio)
    squared = (-(POLE ** 2 + second ** 2) + math.sqrt((POLE ** 2 + second ** 2) ** 2
               + 4 * (100 ** 2 - 1) * POLE ** 2 * second ** 2)) / 2
    unity = math.sqrt(squared)
    assert found.unity_hz == pytest.approx(unity, rel=2e-3)
    assert found.phase_margin_deg == pytest.approx(
        180 - math.degrees(math.atan(unity / POLE) + math.atan(unity / second)), abs=0.05)
    assert not found.crossover_found
    assert found.gain_margin_db == pytest.approx(-20 * math.log10(abs(ratio[-1])), abs=1e-6)


def test_margins_of_a_weak_loop_take_the_half_turn():
    found = loop.margins(FREQUENCY, poles(0.5, 3))
    assert found.unity_hz == 0
    assert found.phase_margin_deg == loop.NO_UNITY_PHASE_MARGIN
    assert found.gain_margin_db == pytest.approx(20 * math.log10(16), abs=0.02)


def test_margins_reject_positive_feedback():
    with pytest.raises(MeasureError, match="positively"):
        loop.margins(FREQUENCY, -poles(4, 3))


def test_margins_reject_a_sweep_that_ends_above_unity():
    with pytest.raises(MeasureError, match="top of the sweep"):
        loop.margins(FREQUENCY, poles(1e9, 1))


@pytest.mark.parametrize("order", [1, -1])
def test_margins_take_the_worst_unity_crossing(order):
    # |T| crosses 0 dB at 10 kHz, 100 kHz and 1 MHz, with 30 degrees of margin at one end.
    phases = [-150, -100, -120][::order]
    gain = [(2, 20), (4, 0), (4.5, -5), (5, 0), (5.5, 5), (6, 0), (8, -40)]
    phase = [(2, -10), (4, phases[0]), (5, phases[1]), (6, phases[2]), (8, -170)]
    found = loop.margins(FREQUENCY, shaped(FREQUENCY, gain, phase))
    assert found.phase_margin_deg == pytest.approx(30, abs=0.01)
    assert found.unity_hz == pytest.approx(1e4 if order == 1 else 1e6, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_margins_take_the_worst_phase_crossover(order):
    # The phase passes -180 degrees at 1 MHz, 4.2 MHz and 10 MHz.
    ends = [-12, -25][::order]
    gain = [(2, 20), (4, 0), (6, ends[0]), (6.625, -40), (7, ends[1]), (8, -60)]
    phase = [(2, -10), (5.5, -170), (6.5, -190), (6.75, -170), (7.25, -190), (8, -200)]
    found = loop.margins(FREQUENCY, shaped(FREQUENCY, gain, phase))
    assert found.gain_margin_db == pytest.approx(12, abs=0.01)
    assert found.phase_crossover_hz == pytest.approx(1e6 if order == 1 else 1e7, rel=1e-6)


# INJECTIONS IN NGSPICE

def three_pole_deck(sign):
    return (f"three poles cut between drive and gate\n.include {CASES / 'loop_three_pole.spice'}\n"
            f"xloop drive gate three_pole sign={sign}\n" + loop.probe("drive", "gate")
            + ".control\nset num_threads=1\n" + loop.injections("dec 50 100 100meg", "drive", "gate")
            + ".endc\n.end\n")


def test_injections_in_ngspice_give_the_known_margins(tmp_path):
    spice.run(three_pole_deck(1), tmp_path, "three_pole")
    frequency, ratio = loop.read_injections(tmp_path)
    assert ratio == pytest.approx(poles(4, 3, frequency), rel=1e-6)
    found = loop.margins(frequency, ratio)
    assert found.phase_margin_deg == pytest.approx(27.14, abs=0.05)
    assert found.gain_margin_db == pytest.approx(6.02, abs=0.02)


def test_injections_in_ngspice_catch_positive_feedback(tmp_path):
    spice.run(three_pole_deck(-1), tmp_path, "three_pole")
    frequency, ratio = loop.read_injections(tmp_path)
    assert ratio[0].real == pytest.approx(-4, rel=1e-4)
    with pytest.raises(MeasureError, match="positively"):
        loop.margins(frequency, ratio)


def test_read_injections_fails_without_the_current_run(tmp_path):
    spice.run(three_pole_deck(1), tmp_path, "three_pole")
    (tmp_path / "current.txt").unlink()
    with pytest.raises(spice.SimulationError, match="missing output"):
        loop.read_injections(tmp_path)


# CUTTING THE NET

def test_cut_moves_the_core_gates_of_the_schematic():
    text = SCHEMATIC.read_text()
    expected = loop.gates_on(text, "tempo_ref", "vg")
    assert len(expected) == 6
    cut, moved, driving = loop.cut_gates(text, "tempo_ref", "vg", "vgl", expected)
    assert (moved, driving) == (6, 3)
    body = cut.split(".subckt tempo_ref_cut vdd vss vbp vbc vg vgl\n")[1]
    assert sum(" vgl " in line for line in body.splitlines()) == 6
    assert text in cut


def test_cut_keeps_capacitors_on_the_driving_side():
    text = (CASES / "loop_extracted.spice").read_text()
    expected = loop.gates_on(SCHEMATIC.read_text(), "tempo_ref", "vg")
    cut, moved, _ = loop.cut_gates(text, "tempo_ref", "vg", "vgl", expected)
    body = cut.split("tempo_ref_cut")[1]
    assert "Cw1 vbpc vg 1.486e-14" in body
    assert moved == 6


@pytest.mark.parametrize("edit, message", [
    (("X5 m1s2 vg s1", "X5 m1s2 vnc s1"), "moves 5 gates"),
    (("Cw1 vbpc vg", "R1 vbpc vg"), "neither a MOSFET nor a capacitor"),
    ((".subckt tempo_ref ", ".subckt tempo_other "), "0 definitions"),
    ((".ends tempo_ref", ""), "no .ends"),
    (("X2 vg vbc p1", "+ X2 vg vbc p1"), "continuation"),
])
def test_cut_fails_on_an_unexpected_netlist(edit, message):
    text = (CASES / "loop_extracted.spice").read_text().replace(*edit)
    expected = loop.gates_on(SCHEMATIC.read_text(), "tempo_ref", "vg")
    with pytest.raises(loop.NetlistError, match=message):
        loop.cut_gates(text, "tempo_ref", "vg", "vgl", expected)


# DIODES AND PORTS

def test_diodes_on_follow_a_stack_to_its_supply_end():
    text = (CASES / "loop_diodes.spice").read_text()
    assert loop.diodes_on(text, "diodes", "vbc") == ["xlower", "xupper"]
    assert loop.diodes_on(text, "diodes", "vnc") == ["xdiode"]
    assert loop.diodes_on(text, "diodes", "vbp") == []


def test_diodes_on_stop_at_a_port():
    text = (CASES / "loop_diodes.spice").read_text().replace("vdd vss vbc iout", "vdd vss vbc iout mid")
    assert loop.diodes_on(text, "diodes", "vbc") == ["xupper"]


def test_diodes_of_the_reference():
    text = SCHEMATIC.read_text()
    assert loop.diodes_on(text, "tempo_ref", "vnc") == ["xmnb0"]
    assert loop.diodes_on(text, "tempo_ref", "vbc") == ["xmpb0", "xmpb1"]
    assert loop.diodes_on(text, "tempo_ref", "vg") == []


def test_gates_on_leave_out_the_diodes_when_asked():
    text = (CASES / "loop_diodes.spice").read_text()
    assert len(loop.gates_on(text, "diodes", "vbc")) == 5
    assert loop.gates_on(text, "diodes", "vbc", keep_diodes=True) \
        == [("sky130_fd_pr__pfet_g5v0d10v5", 1.0, 2.0)] * 3


def test_cut_keeps_a_diode_on_its_drain():
    text = (CASES / "loop_diodes.spice").read_text()
    expected = loop.gates_on(text, "diodes", "vnc", keep_diodes=True)
    cut, moved, driving = loop.cut_gates(text, "diodes", "vnc", "vncgate", expected,
                                         keep_diodes=True)
    assert (moved, driving) == (1, 2)
    body = cut.split(".subckt diodes_cut vdd vss vbc iout vnc vncgate\n")[1]
    assert "xdiode vnc vnc nb0 vss" in body
    assert "xgate nrep vncgate vss vss" in body
    assert "cw vbc vnc 1f" in body


def test_cut_refuses_a_diode_unless_asked():
    text = (CASES / "loop_diodes.spice").read_text()
    expected = loop.gates_on(text, "diodes", "vnc")
    with pytest.raises(loop.NetlistError, match="gate and a channel end"):
        loop.cut_gates(text, "diodes", "vnc", "vncgate", expected)


def test_cut_of_a_port_adds_only_the_gate_net():
    text = (CASES / "loop_diodes.spice").read_text()
    expected = loop.gates_on(text, "diodes", "vbc", keep_diodes=True)
    cut, moved, driving = loop.cut_gates(text, "diodes", "vbc", "vbcgate", expected,
                                         keep_diodes=True)
    assert (moved, driving) == (3, 3)
    body = cut.split(".subckt diodes_cut vdd vss vbc iout vbcgate\n")[1]
    assert "xcascode iout vbcgate tap vdd" in body
    assert "xlower mid vbc vdd vdd" in body


def test_cut_of_the_reference_at_vnc_and_vbc():
    text = SCHEMATIC.read_text()
    for net, moved in (("vnc", 3), ("vbc", 23)):
        expected = loop.gates_on(text, "tempo_ref", net, keep_diodes=True)
        _, count, _ = loop.cut_gates(text, "tempo_ref", net, net + "gate", expected,
                                     keep_diodes=True)
        assert count == moved


def test_cut_load_moves_every_unit():
    text = (Path(__file__).resolve().parent.parent / "benches" / "refload.sp").read_text()
    cut, moved = loop.cut_load(text, "vbc", "vbcgate")
    assert moved == 135
    assert "cvbc vbc 0 20f" in cut
    assert "xloadcascode iout vbcgate loadmid vdd" in cut
    assert " vbc " not in " ".join(line for line in cut.splitlines() if line.startswith("x"))


@pytest.mark.parametrize("line, message", [
    ("xinner a vbc b sub", "cannot be followed"),
    (".include other.sp", "cannot be followed"),
    ("xdiode vbc vbc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1", "gate and a channel end"),
    ("rleak vbc 0 1meg", "neither a MOSFET nor a capacitor"),
])
def test_cut_load_fails_on_what_it_cannot_follow(line, message):
    text = "cload vbc 0 1f\n" + line + "\n"
    with pytest.raises(loop.NetlistError, match=message):
        loop.cut_load(text, "vbc", "vbcgate")


# PEAK

def test_peak_of_a_resonant_loop():
    ratio = 0.1 / (1 - (FREQUENCY / 1e5) ** 2 + 1j * 0.1 * FREQUENCY / 1e5)
    peak_db, peak_hz = loop.peak(FREQUENCY, ratio)
    assert peak_db == pytest.approx(0.0, abs=0.05)
    assert peak_hz == pytest.approx(1e5, rel=0.03)


def test_peak_rejects_a_nan():
    ratio = poles(0.5, 2)
    ratio[3] = np.nan
    with pytest.raises(MeasureError):
        loop.peak(FREQUENCY, ratio)
