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
