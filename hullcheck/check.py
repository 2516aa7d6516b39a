# Deck driver

import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

DECKS = Path(__file__).resolve().parent.parent / "decks"
RULES = {
    "rings.drc": ["RING.closed", "RING.width", "RING.distance"],
    "taps.lvs": ["TAP.seen", "TAP.net", "TAP.well"],
    "sensitive.lvs": ["SENS.spacing"],
}
INFO = {"TAP.regions", "SENS.pairs"}
SCAN_TOP = "hullcheck_scan"
SCAN_GAP = 10.0


class CheckError(Exception):
    """A deck or an input that cannot be judged."""


@dataclass
class CellResult:
    name: str
    hits: dict = field(default_factory=dict)
    not_applicable: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)

    def pair_spacings(self):
        """The smallest spacing of each sensitive pair (group, net, net) over its placements, in um, or
        None where the deck found the pair farther apart than it looks."""
        spacings = {}
        for note in self.notes.get("SENS.pairs", []):
            words = note.split()
            if len(words) != 5:
                raise CheckError(f"{self.name}: cannot read sensitive pair '{note}'")
            key = tuple(words[:3])
            if words[3] == "far":
                spacings.setdefault(key, None)
                continue
            try:
                value = float(words[3])
            except ValueError:
                raise CheckError(f"{self.name}: cannot read sensitive pair '{note}'") from None
            spacings[key] = value if spacings.get(key) is None else min(spacings[key], value)
        return spacings

    def smallest_spacing(self):
        """The smallest spacing over every sensitive pair of the cell, in um, or None."""
        values = [value for value in self.pair_spacings().values() if value is not None]
        return min(values) if values else None

    def verdict(self, rule):
        count = len(self.hits.get(rule, []))
        if count:
            return f"fail ({count})"
        if rule in self.not_applicable:
            return f"n/a ({self.not_applicable[rule]})"
        return "pass"


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a layout ({str(error).splitlines()[0]})") from None
    if layout.cells() == 0 or not list(layout.each_top_cell()):
        raise CheckError(f"{path}: the layout holds no cell")
    undefined = sorted(cell.name for cell in layout.each_cell() if cell.is_ghost_cell())
    if undefined:
        raise CheckError(f"{path}: cells used but not defined: {', '.join(undefined)}")
    return layout


def contents(layout, cell):
    """What a cell holds, to tell a rule with nothing to judge."""
    def region(layer, datatype):
        index = layout.find_layer(layer, datatype)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    activ, gatpoly, psd, nwell = region(1, 0), region(5, 0), region(14, 0), region(31, 0)
    channels = (activ & gatpoly).count()

    # tap Activ as the decks derive it, so that a tie butted to a device's Activ still counts
    taps = ((activ & psd) - nwell).not_interacting(gatpoly).count()
    taps += ((activ - psd) & nwell).not_interacting(gatpoly).count()
    labels = 0
    index = layout.find_layer(63, 0)
    if index is not None:
        for shape in cell.begin_shapes_rec(index).each():
            if shape.shape().is_text() and shape.shape().text.string.startswith("sensitive:"):
                labels += 1
    return {"channels": channels, "taps": taps, "sensitive": labels}


def not_applicable(held):
    reasons = {}
    if held["channels"] == 0:
        for rule in ("RING.distance", "TAP.well"):
            reasons[rule] = "no device"
        if held["taps"] == 0:
            reasons["RING.closed"] = "no device or tap Activ"
    if held["taps"] == 0:
        for rule in ("RING.width", "TAP.seen", "TAP.net"):
            reasons[rule] = "no tap Activ"
    if held["sensitive"] == 0:
        reasons["SENS.spacing"] = "no sensitive label"
    return reasons


def run_deck(deck, gds, top, report, work):
    work.mkdir(parents=True, exist_ok=True)

    # remove an earlier report so that a deck that writes none cannot pass on it
    Path(report).unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(DECKS / deck), "-rd", f"input={Path(gds).resolve()}",
               "-rd", f"topcell={top}", "-rd", f"report={Path(report).resolve()}"]
    if deck == "taps.lvs":
        command += ["-rd", f"work={work.resolve()}"]
    if shutil.which("klayout") is None:
        raise CheckError("klayout is not on PATH")
    print(f"check: {deck} on {top} started", flush=True)
    start = time.perf_counter()
    result = subprocess.run(command, capture_output=True, text=True, cwd=work)
    print(f"check: {deck} on {top} ended in {time.perf_counter() - start:.1f} s (exit {result.returncode})", flush=True)
    (work / f"{deck}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not Path(report).is_file():
        message = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("ERROR: In")]
        reason = message[0].split(": ", 2)[-1] if message else f"exit {result.returncode}, no report"
        raise CheckError(f"{deck} on {top}: {reason}")
    return read_report(report, deck)


def read_report(path, deck):
    """Return {category: [(text, box in um)]} from a report database."""
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable report ({error})") from None
    known = set(RULES[deck]) | INFO
    found = {}
    for category in database.each_category():
        rule = category.name().split(":")[0]
        if rule not in known:
            raise CheckError(f"{path}: unknown category {category.name()}")
        found.setdefault(rule, [])
    for rule in RULES[deck]:
        if rule not in found:
            raise CheckError(f"{path}: the report has no {rule} section")
    for item in database.each_item():
        category = database.category_by_id(item.category_id())
        name = category.name().split(":")[0]
        texts, box = [], db.DBox()
        for value in item.each_value():
            if value.is_string():
                texts.append(value.string())
            elif value.is_polygon():
                box += value.polygon().bbox()
            elif value.is_box():
                box += value.box()
            elif value.is_edge_pair():
                box += value.edge_pair().bbox()
            elif value.is_edge():
                box += value.edge().bbox()
        found[name].append((" ".join(texts) or category.description, box))
    return found


def scan_layout(layout, names):
    """One top cell that holds every named cell apart, with where each one lies."""
    scan = db.Layout()
    scan.dbu = layout.dbu
    top = scan.create_cell(SCAN_TOP)
    places, x = {}, 0.0
    for name in names:
        source = layout.cell(name)
        target = scan.create_cell(name)
        target.copy_tree(source)
        box = source.dbbox()
        shift = db.DVector(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(shift)))
        places[name] = box.moved(shift)
        x += box.width() + SCAN_GAP
    return scan, places


def owner(places, box):
    if box.empty():
        return None
    centre = box.center()
    for name, place in places.items():
        if place.contains(centre):
            return name
    return None


def check(gds, cells=None, work=None, report=None, jobs=None):
    """Run the three decks; return {cell: CellResult}. Raises CheckError when a deck cannot run."""
    if report:
        Path(report).unlink(missing_ok=True)
    layout = read_layout(gds)
    names = [layout.cell(index).name for index in layout.each_top_cell()]
    if cells:
        missing = [name for name in cells if layout.cell(name) is None]
        if missing:
            raise CheckError(f"{gds}: no cell {', '.join(missing)}")
        names = list(cells)
    if SCAN_TOP in names:
        raise CheckError(f"{gds}: a cell named {SCAN_TOP} clashes with the scan")
    # a run folder of its own unless one is named, so that runs side by side never share files
    if work:
        work = Path(work)
        work.mkdir(parents=True, exist_ok=True)
    else:
        base = Path("build") / "check"
        base.mkdir(parents=True, exist_ok=True)
        work = Path(tempfile.mkdtemp(prefix=f"{Path(gds).stem}-", dir=base))
    print(f"check: {gds} in {work}", flush=True)
    results = {name: CellResult(name) for name in names}
    for name in names:
        results[name].not_applicable = not_applicable(contents(layout, layout.cell(name)))

    # one top cell that holds every cell apart, for the ring and tap decks
    scan, places = scan_layout(layout, names)
    scan_gds = work / "scan.gds"
    scan.write(str(scan_gds))

    # sensitive pairs are grouped within one cell, so that deck runs on each cell that has labels
    jobs_list = [("rings.drc", SCAN_TOP, scan_gds), ("taps.lvs", SCAN_TOP, scan_gds)]
    jobs_list += [("sensitive.lvs", name, gds) for name in names
                  if "SENS.spacing" not in results[name].not_applicable]

    def one(job):
        deck, name, path = job
        folder = work / name / deck.split(".")[0]
        return deck, name, run_deck(deck, path, name, folder / f"{deck}.lyrdb", folder)

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        for deck, name, found in pool.map(one, jobs_list):
            for rule, items in found.items():
                for text, box in items:
                    cell = name if name != SCAN_TOP else owner(places, box)
                    if cell is None:
                        raise CheckError(f"{deck}: finding '{text}' has no place in a cell of the scan")
                    if rule in INFO:
                        results[cell].notes.setdefault(rule, []).append(text)
                    else:
                        results[cell].hits.setdefault(rule, []).append((text, box))

    write_report(results, report or work / "hullcheck.lyrdb", gds)
    return results


def write_report(results, path, gds):
    database = rdb.ReportDatabase("hullcheck")
    database.original_file = str(gds)
    categories = {rule: database.create_category(rule) for deck in RULES.values() for rule in deck}
    for name, result in results.items():
        cell = database.create_cell(name)
        for rule, items in result.hits.items():
            for text, box in items:
                item = database.create_item(cell.rdb_id(), categories[rule].rdb_id())
                item.add_value(box)
                item.add_value(text)
    database.save(str(path))


# exit 0 when clean, 1 on a violation, 2 when a deck cannot run
def main(argv):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m hullcheck check")
    parser.add_argument("layout")
    parser.add_argument("--cell", action="append", help="only this top cell (repeatable)")
    parser.add_argument("--report", help="merged report database (.lyrdb)")
    parser.add_argument("--work", help="run folder")
    arguments = parser.parse_args(argv)
    try:
        results = check(arguments.layout, arguments.cell, arguments.work, arguments.report)
        return print_results(results)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except Exception as error:  # a crash is never a pass
        print(f"error: the check crashed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2


def print_results(results):
    failed = False
    for name, result in results.items():
        for deck in RULES.values():
            for rule in deck:
                verdict = result.verdict(rule)
                failed |= verdict.startswith("fail")
                print(f"{name} {rule} {verdict}", flush=True)
                for text, _ in result.hits.get(rule, []):
                    print(f"  {text}")
        smallest = result.smallest_spacing()
        if smallest is not None:
            print(f"{name} smallest sensitive spacing {smallest:.3f} um")
    print("hullcheck: violations found" if failed else "hullcheck: clean")
    return 1 if failed else 0
