import pytest

from design import headroom
from tempo.corners import load_corners


def test_deck_sets_the_trim_pins_of_the_code():
    text, _ = headroom.deck(load_corners()["tt"], 27, 3.3, 39)
    assert "xtrim vdd 0 vbp vbc vdd vdd vdd 0 0 vdd iout tempo_trim" in text
    assert text.startswith("* whole circuit operating point, code 39")


@pytest.mark.parametrize("code", [-1, 64, 3.0])
def test_deck_refuses_a_code_out_of_range(code):
    with pytest.raises(ValueError):
        headroom.deck(load_corners()["tt"], 27, 3.3, code)


@pytest.mark.parametrize("cell, instance, kind", [
    ("tempo_ref", "xmp1", "core mirror"),
    ("tempo_ref", "xmpuc12", "vbp diode cascode"),
    ("tempo_ref", "xmpu12", "vbp diode"),
    ("tempo_ref", "xmpn", "cascode bias"),
    ("tempo_ref", "xnew", "other"),
    ("tempo_trim", "xthird_leg5_c", "mirror"),
    ("tempo_ring", "xcopy", "rail feed"),
])
def test_device_classes(cell, instance, kind):
    assert headroom.device_class(cell, instance) == kind


def test_worst_by_class_skips_marked_and_idle_devices():
    devices = [
        ("tempo_ring", "rail feed", "xcopy", 0.051, 3945.0, ""),
        ("tempo_ring", "rail feed", "xfeed", 0.020, 0.5, ""),
        ("tempo_ring", "rail feed", "xcopydiode", 0.010, 400.0, "stack"),
        ("tempo_ref", "core mirror", "xmp1", 0.177, 981.8, ""),
        ("tempo_ref", "core mirror", "xmp0", 0.179, 981.9, ""),
    ]
    worst = headroom.worst_by_class(devices)
    assert worst == [(("tempo_ref", "core mirror"), ("xmp1", 0.177, 981.8)),
                     (("tempo_ring", "rail feed"), ("xcopy", 0.051, 3945.0))]
