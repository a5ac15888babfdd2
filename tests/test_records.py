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
