import pytest

from tempo import icarus


class Failure(RuntimeError):
    pass


def test_output_is_kept_and_returned(tmp_path):
    stdout, output = icarus.call(["sh", "-c", "echo period 4000; echo note >&2"], tmp_path, "run", Failure)
    assert stdout == "period 4000\n"
    assert "note" in output
    assert (tmp_path / "run.log").read_text().startswith("sh -c")


def test_an_error_line_fails_even_with_exit_zero(tmp_path):
    with pytest.raises(Failure, match="run failed"):
        icarus.call(["sh", "-c", "echo 'sorry: not supported'"], tmp_path, "run", Failure,
                    r"fatal|error|sorry")


def test_a_missing_tool_or_a_non_zero_exit_fails(tmp_path):
    with pytest.raises(Failure, match="did not start"):
        icarus.call(["no-such-icarus"], tmp_path, "run", Failure)
    with pytest.raises(Failure, match=r"failed \(3\)"):
        icarus.call(["sh", "-c", "exit 3"], tmp_path, "run", Failure)
