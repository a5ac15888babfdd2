import hashlib

import pytest

from tempo import records


def test_provenance_names_the_commit_and_the_layout_hash(tmp_path, monkeypatch):
    layout = records.ROOT / "build" / "test_records.gds"
    layout.parent.mkdir(exist_ok=True)
    layout.write_bytes(b"GDS bytes")
    try:
        (line,) = records.provenance(layout)
    finally:
        layout.unlink()
    assert line.startswith("# commit ")
    assert hashlib.sha256(b"GDS bytes").hexdigest() in line
    assert "build/test_records.gds" in line


def test_provenance_without_a_layout_fails(tmp_path):
    with pytest.raises(RuntimeError):
        records.provenance(records.ROOT / "build" / "absent.gds")


def test_provenance_of_a_schematic_copy_names_its_hash(tmp_path):
    netlist = tmp_path / "tempo_ref.spice"
    netlist.write_text(".subckt tempo_ref vdd vss vbp vbc\n.ends\n")
    lines = records.provenance(layout=None, netlist=netlist, codes="24 (80 units) at every corner")
    assert hashlib.sha256(netlist.read_bytes()).hexdigest() in lines[0]
    assert "schematic" in lines[0]
    assert lines[1] == "# trim codes: 24 (80 units) at every corner"


def test_provenance_of_the_schematic_core():
    (line,) = records.provenance(layout=None)
    assert "tempo_ref schematic from spice/" in line
