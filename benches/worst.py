import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class FigureError(Exception):
    pass


def read_figures(text, names):
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in found:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise FigureError(f"{match.group(1)} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{match.group(1)} is not finite: {line.strip()!r}")
        found[match.group(1)].append(value)
    for name, values in found.items():
        if len(values) != 1:
            raise FigureError(f"{name} was printed {len(values)} times, not once")
    return {name: values[0] for name, values in found.items()}


def worst(figures):
    if not figures:
        raise FigureError("no figures to choose from")
    return max(figures.values(), key=abs)


def main(argv):
    if len(argv) < 3:
        raise FigureError("usage: worst.py NAME FIGURE [FIGURE ...]")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    log = Path(folder) / "run.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise FigureError(f"cannot read {log}: {error}") from None
    figures = read_figures(text, argv[2:])
    print(f"{argv[1]} = {worst(figures):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FigureError as error:
        print(f"worst.py: {error}", file=sys.stderr)
        sys.exit(1)
