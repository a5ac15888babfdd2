import sys
from pathlib import Path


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
