import re
import subprocess
from pathlib import Path


def call(command, folder, name, error, failures=r"fatal|error"):
    """Run an Icarus command in folder, keep its command and output in NAME.log, and raise error
    on a non-zero exit or a line that matches failures. Returns stdout and the whole output."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except OSError as fault:
        raise error(f"{name} did not start: {fault}") from None
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(" ".join(command) + "\n" + output)
    if result.returncode != 0 or re.search(failures, output, re.IGNORECASE):
        raise error(f"{name} failed ({result.returncode}): {output.strip()[-400:]}")
    return result.stdout, output
