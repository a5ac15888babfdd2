import numpy as np
import pytest

from design import localloops
from tempo.measure import MeasureError

FREQUENCY = np.logspace(-3, 9, 241)


def poles(gain, count, pole=1e4):
    return gain / (1 + 1j * FREQUENCY / pole) ** count


def test_elements_ignore_comments_and_spacing():
    text = localloops.SCHEMATIC.read_text()
    stripped = "\n".join("  ".join(line.split("$")[0].split()) for line in text.splitlines()
                         if not line.startswith("*"))
    assert localloops.elements(stripped) == localloops.elements(text)
    assert localloops.elements(text.replace("w=20 l=20", "w=20 l=21", 1)) \
        != localloops.elements(text)


def test_figures_of_a_weak_loop_give_the_attenuation():
    found = localloops.figures(FREQUENCY, -poles(0.05, 2))
    assert found["t0"] == pytest.approx(-0.05, rel=1e-6)
    assert found["attenuation_db"] == pytest.approx(26.02, abs=0.01)
    assert "phase_margin_deg" not in found


def test_figures_of_a_strong_loop_give_the_margins():
    found = localloops.figures(FREQUENCY, poles(100, 1))
    assert "attenuation_db" not in found
    assert found["unity_khz"] == pytest.approx(1000, rel=0.01)
    assert found["phase_margin_deg"] == pytest.approx(90.6, abs=0.1)


def test_figures_fail_on_positive_feedback_that_reaches_unity():
    with pytest.raises(MeasureError, match="positively"):
        localloops.figures(FREQUENCY, -poles(4, 1))


def test_rows_print_both_kinds():
    weak = localloops.row("vnc", "schematic", "tt", localloops.figures(FREQUENCY, -poles(0.05, 2)))
    strong = localloops.row("vg", "extracted", "slow", localloops.figures(FREQUENCY, poles(100, 1)))
    assert weak.split()[9:] == ["none", "-", "-", "26.0"]
    assert strong.split()[:5] == ["vg", "extracted", "slow", "3.0", "-40"]
    assert strong.split()[-1] == "-"
