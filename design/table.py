"""Records of design attempts, one line an attempt, and the configurations that run an attempt's cells."""
import argparse
import tomllib
from pathlib import Path

from tempo import records
from tempo.corners import ROOT


def library_cells(config):
    """The cells of a configuration's library, in its order."""
    return tomllib.loads(Path(config).read_text())["library"]["cells"]


def folder_config(base, folder, name, layout=None):
    """base with its cells read from folder, written there as name.

    The drawn core's layout line goes, or points at layout when one is given, and the faults are
    left out, because only signoff sim reads these files.
    """
    folder = Path(folder)
    lines = []
    for line in Path(base).read_text().splitlines():
        if line.startswith("[[fault]]") or line.startswith("# FAULTS"):
            break
        if line.startswith("layout = "):
            if layout is None:
                continue
            line = f'layout = "{Path(layout).resolve().relative_to(ROOT)}"'
        if line.startswith("schematic = "):
            line = f'schematic = "{folder.resolve().relative_to(ROOT)}/{{cell}}.spice"'
        lines.append(line)
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def write_cells(folder, base, text):
    """The library's netlists in folder, tempo_ref replaced by text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in library_cells(base):
        source = ROOT / "spice" / f"{cell}.spice"
        (folder / source.name).write_text(text if cell == "tempo_ref" else source.read_text())


class Attempts:
    """A record of attempts under a fixed head. A run of some attempts keeps the others' lines."""

    def __init__(self, out, head, names):
        self.out = Path(out)
        self.head = list(head)
        self.lines = []
        if self.out.is_file():
            kept = [line for line in self.out.read_text().splitlines() if line and not line.startswith("#")]
            self.lines = [line for line in kept if line.split()[0] not in names]

    def add(self, line):
        self.lines.append(line)
        print(line, flush=True)

    def write(self):
        records.write(self.out, self.head + sorted(self.lines), echo=False)


def arguments(argv, description, attempts, runs, out):
    """Command line of an attempt table: the attempts to run, the run folder, the record and the jobs."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("attempts", nargs="*", default=list(attempts))
    parser.add_argument("--runs", default=runs)
    parser.add_argument("--out", default=out)
    parser.add_argument("--jobs", type=int, default=3)
    return parser.parse_args(argv)
