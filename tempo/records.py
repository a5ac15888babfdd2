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


def commit():
    """The short hash of HEAD, with a note when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        # Records and plots written earlier in the same session are no part of what a run simulates.
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":(exclude)doc/runs", ":(exclude)doc/*.png"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"git cannot name the commit: {error}") from None
    return head + (" with uncommitted changes" if dirty else "")


def digest(path):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"missing {path}")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def provenance(layout=LAYOUT, netlist=None, codes=None):
    """Head lines that name the commit, the netlists and the trim codes that a record ran on.

    layout is the drawn core's GDS, or None where tempo_ref ran as a schematic. netlist is a
    tempo_ref netlist other than the project's own, such as an attempt's copy, and codes says which
    trim codes the runs used.
    """
    if layout is not None:
        core = f"tempo_ref extracted from {shown(layout)}, sha256 {digest(layout)}"
        if netlist is not None:
            core += f", against the schematic {shown(netlist)}, sha256 {digest(netlist)}"
    elif netlist is not None:
        core = f"tempo_ref schematic {shown(netlist)}, sha256 {digest(netlist)}"
    else:
        core = "tempo_ref schematic from spice/"
    lines = [f"# commit {commit()}; {core}; the other cells schematic from spice/"]
    if codes:
        lines.append(f"# trim codes: {codes}")
    return lines
