# Row checks on a placed DEF

import re
import sys
from pathlib import Path

TAP = "hc_tap_1"
TAP_DISTANCE_UM = 20.0

_ROW = re.compile(r"^\s*ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+(\d+)\s+STEP\s+(\d+)\s+(\d+)")
_COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)\s+.*\+\s+(PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)")
_SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;")


class RowError(Exception):
    pass


def macro_widths(lef_folder):
    widths = {}
    for path in sorted(Path(lef_folder).glob("*.lef")):
        macro = None
        for line in path.read_text().splitlines():
            words = line.split()
            if words[:1] == ["MACRO"]:
                macro = words[1]
            match = _SIZE.match(line)
            if match and macro:
                widths[macro] = float(match.group(1))
    if not widths:
        raise RowError(f"{lef_folder}: no macro sizes")
    return widths


def read_def(path):
    """Return (units per um, rows, components) of a DEF."""
    path = Path(path)
    if not path.is_file():
        raise RowError(f"{path}: no such DEF")
    text = path.read_text()
    units = re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text)
    if not units:
        raise RowError(f"{path}: no UNITS DISTANCE MICRONS")
    scale = int(units.group(1))
    rows, components = [], []
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "COMPONENTS":
            section = "components"
            continue
        if words[:2] == ["END", "COMPONENTS"]:
            section = None
            continue
        if words[0] == "ROW":
            match = _ROW.match(line)
            if not match:
                raise RowError(f"{path}:{number}: cannot read row")
            name, site, x, y, orient, count, _, step, _ = match.groups()
            rows.append({"name": name, "x": int(x), "y": int(y), "sites": int(count), "step": int(step)})
        elif section == "components" and words[0] == "-":
            match = _COMPONENT.match(line)
            if not match:
                if "UNPLACED" in line or "+" not in line:
                    raise RowError(f"{path}:{number}: component not placed")
                raise RowError(f"{path}:{number}: cannot read component")
            name, master, _, x, y, orient = match.groups()
            components.append({"name": name, "master": master, "x": int(x), "y": int(y), "orient": orient})
    if not rows:
        raise RowError(f"{path}: no rows")
    return scale, rows, components


def check(def_path, lef_folder):
    """Return one message for each gap, overlap, missing end tap or site beyond the tap distance."""
    scale, rows, components = read_def(def_path)
    widths = macro_widths(lef_folder)
    errors = []
    for row in rows:
        start = row["x"]
        end = start + row["sites"] * row["step"]
        members = sorted((c for c in components if c["y"] == row["y"] and start <= c["x"] < end),
                         key=lambda c: c["x"])
        if not members:
            errors.append(f"{row['name']}: empty")
            continue
        spans = []
        for component in members:
            if component["master"] not in widths:
                raise RowError(f"{component['name']}: no LEF size for {component['master']}")
            width = int(round(widths[component["master"]] * scale))
            spans.append((component["x"], component["x"] + width, component))
        cursor = start
        for left, right, component in spans:
            if left > cursor:
                errors.append(f"{row['name']}: {(left - cursor) / scale:.2f} um unfilled at x = {cursor / scale:.2f}")
            elif left < cursor:
                errors.append(f"{row['name']}: {component['name']} overlaps at x = {left / scale:.2f}")
            cursor = max(cursor, right)
        if cursor < end:
            errors.append(f"{row['name']}: {(end - cursor) / scale:.2f} um unfilled at x = {cursor / scale:.2f}")
        if spans[0][2]["master"] != TAP or spans[0][0] != start:
            errors.append(f"{row['name']}: does not start with {TAP}")
        if spans[-1][2]["master"] != TAP or spans[-1][1] != end:
            errors.append(f"{row['name']}: does not end with {TAP}")

        # every site centre within the tap distance of a tap
        taps = [(left, right) for left, right, component in spans if component["master"] == TAP]
        limit = TAP_DISTANCE_UM * scale
        for site in range(row["sites"]):
            centre = start + site * row["step"] + row["step"] / 2
            nearest = min((max(left - centre, centre - right, 0) for left, right in taps), default=None)
            if nearest is None or nearest > limit:
                errors.append(f"{row['name']}: site at x = {centre / scale:.2f} is farther than "
                              f"{TAP_DISTANCE_UM:g} um from a tap")
                break
    return errors


def main(argv):
    if len(argv) != 2:
        print("usage: python -m hullcheck.rows DEF LEF_FOLDER", file=sys.stderr)
        return 2
    try:
        errors = check(argv[0], argv[1])
    except RowError as error:
        print(f"rows: {error}", file=sys.stderr)
        return 2
    for error in errors:
        print(f"rows: {error}")
    print("rows: every row filled and tapped" if not errors else f"rows: {len(errors)} problems")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
