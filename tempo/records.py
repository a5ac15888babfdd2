import hashlib
import subprocess
import sys
from pathlib import Path

from tempo.corners import ROOT

LAYOUT = ROOT / "build" / "gds" / "tempo_ref.gds"


def write(path, lines, echo=True):
    """Write a recorded run's lines to path, and print them unless echo is off."""
    text = "\n".join(lines) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    if echo:
        sys.stdout.write(text)


def bench_figures(line):
    """Where and figures of a line that signoff sim prints for one point of a bench,
    'BENCH WHERE: name=value, ...', or where and None for a line that reports a failure."""
    head, _, body = line.partition(": ")
    where = head.split(" ", 1)[1].strip()
    values = {}
    for item in body.split(", "):
        name, equals, text = item.partition("=")
        try:
            values[name.strip()] = float(text)
        except ValueError:
            return where, None
        if not equals:
            return where, None
    return where, values


def provenance(layout=LAYOUT):
    """Head lines that name the commit and the drawn core's GDS that a record ran on."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"git cannot name the commit: {error}") from None
    layout = Path(layout)
    if not layout.is_file():
        raise RuntimeError(f"missing {layout}")
    digest = hashlib.sha256(layout.read_bytes()).hexdigest()
    state = " with uncommitted changes" if dirty else ""
    return [f"# commit {commit}{state}; tempo_ref from {layout.relative_to(ROOT)}, sha256 {digest}"]
