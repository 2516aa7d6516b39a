# Pin access of the library cells

import argparse
import re
import sys
from pathlib import Path

from . import sources

ORIENTATIONS = ("N", "FS")
LEAST = 2
_LINE = re.compile(r"^access (N|FS) (\S+) (\S+) (\d+)$")


class AccessError(Exception):
    pass


def read(paths):
    """Access points of each (orientation, cell, pin) from the reports of flow/pin_access.tcl."""
    counts = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise AccessError(f"{path}: no such access report")
        for number, line in enumerate(path.read_text().splitlines(), 1):
            match = _LINE.match(line)
            if not match:
                raise AccessError(f"{path}:{number}: cannot read '{line}'")
            key = match.group(1, 2, 3)
            if key in counts:
                raise AccessError(f"{path}:{number}: {' '.join(key)} is given twice")
            counts[key] = int(match.group(4))
    return counts


def least_by_cell(cells, counts):
    """The least access points over the pins of each cell with pins, in each orientation; every pin of
    every such cell must be in the reports."""
    least = {}
    for cell in cells:
        pins = list(cell.inputs) + list(cell.outputs)
        if not pins:
            continue
        for orientation in ORIENTATIONS:
            missing = [pin for pin in pins if (orientation, cell.name, pin) not in counts]
            if missing:
                raise AccessError(f"{cell.name} in {orientation}: no access count for {', '.join(missing)}")
            least[cell.name, orientation] = min((counts[orientation, cell.name, pin], pin) for pin in pins)
    return least


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hullcheck.access",
                                     description=f"Hold every pin of every cell to {LEAST} access points.")
    parser.add_argument("reports", nargs="+", help="access.txt of each orientation")
    parser.add_argument("--cells", default="cells", help="folder of cell sources")
    arguments = parser.parse_args(argv)
    try:
        least = least_by_cell(sources.load_all(arguments.cells), read(arguments.reports))
    except (AccessError, sources.SourceError) as error:
        print(f"access: {error}", file=sys.stderr)
        return 2
    if not least:
        print("access: no cell with pins", file=sys.stderr)
        return 2
    short = 0
    for (name, orientation), (count, pin) in sorted(least.items()):
        verdict = "pass" if count >= LEAST else "fail"
        short += verdict == "fail"
        print(f"access: {name} {orientation}: least {count} ({pin}) {verdict}")
    if short:
        print(f"access: {short} cell orientations have a pin with fewer than {LEAST} access points")
        return 1
    print(f"access: every pin has at least {LEAST} access points in N and FS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
