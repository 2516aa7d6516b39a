# Characterisation runs

import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import bench, logic
from .. import KitFileError, ToolError, ngspice_folder

MEASURES = ("d1", "d2", "s1", "s2", "e1", "e2", "q1", "q2", "v1", "v2")
_VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?=\s|$)")


class CharacterizeError(Exception):
    pass


@dataclass
class Result:
    cell: str
    corner: str
    arcs: list
    points: list
    measures: dict = field(default_factory=dict)      # point number: {name: value}
    leakage: dict = field(default_factory=dict)       # state number: watts
    seconds: float = 0.0


def parse(text, cell, points, state_count):
    """Measures of each point and the supply current of each leakage state; anything missing is an error."""
    measures, leakage = {}, {}
    current, kind = None, None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("@point "):
            kind, current = "point", int(line.split()[1])
            measures[current] = {}
            continue
        if line.startswith("@leak "):
            kind, current = "leak", int(line.split()[1])
            continue
        if kind == "point" and re.match(r"^\s*\w+\s*=", line):
            match = _VALUE.match(line)
            name = line.split("=")[0].strip()
            if name in MEASURES:
                if not match:
                    raise CharacterizeError(f"{cell}: cannot read measure line {number}: '{line.strip()}'")
                measures[current][name] = float(match.group(2))
        elif kind == "leak" and line.lower().startswith("i(vdd)"):
            match = re.match(r"^i\(vdd\)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", line.strip(), re.I)
            if not match:
                raise CharacterizeError(f"{cell}: cannot read leakage line {number}: '{line.strip()}'")
            leakage[current] = float(match.group(1))
            kind = None
    for point in points:
        found = measures.get(point.number, {})
        missing = [name for name in MEASURES if name not in found]
        if missing:
            raise CharacterizeError(f"{cell}: point {point.number} lacks {', '.join(missing)} "
                                    "(a measurement failed or was not printed)")
    if sorted(leakage) != list(range(state_count)):
        raise CharacterizeError(f"{cell}: leakage read for {len(leakage)} of {state_count} input states")
    return measures, leakage


def check_resolution(cell, points, measures):
    """Each output transition of a point must span the least count of its largest time steps."""
    for point in points:
        found = measures[point.number]
        edge = min(found["s1"], found["s2"]) * 1e9
        if edge < bench.LEAST_STEPS_PER_EDGE * point.step:
            raise CharacterizeError(f"{cell}: at point {point.number} an output edge of {edge * 1000:.2f} ps spans "
                                    f"fewer than {bench.LEAST_STEPS_PER_EDGE} largest steps of "
                                    f"{point.step * 1000:g} ps")


def run_one(cell, corner, netlist, folder, slews, loads, arcs=None, leakage=True):
    """Write and run the deck of one cell and corner, every arc or those given; return its parsed result."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacterizeError(f"{cell.name}: no extracted netlist {netlist}; run signoff extract first")
    arcs = logic.arcs(cell) if arcs is None else arcs
    text, points = bench.deck(cell, corner, netlist.resolve(), arcs, slews, loads, leakage)
    folder = Path(folder)
    try:
        environment = ngspice_folder(folder)
    except (KitFileError, ToolError) as error:
        raise CharacterizeError(str(error)) from None
    (folder / "deck.sp").write_text(text)
    start = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    seconds = time.perf_counter() - start
    (folder / "deck.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CharacterizeError(f"{cell.name} at {corner.name}: ngspice exited {result.returncode} "
                                f"(see {folder / 'deck.out'})")
    state_count = 2 ** len(cell.inputs) if leakage else 0
    measures, leakage = parse(result.stdout, cell.name, points, state_count)
    check_resolution(cell.name, points, measures)

    # every output settles before the next edge and by the end
    for point in points:
        found = measures[point.number]
        arc = arcs[point.arc]
        first_high = arc.sense == "positive_unate"
        for name, high in (("v1", first_high), ("v2", not first_high)):
            level = found[name] / corner.vdd
            if (high and level < 0.9) or (not high and level > 0.1):
                raise CharacterizeError(f"{cell.name} at {corner.name}: {arc.output} has not settled at point "
                                        f"{point.number} ({name} = {found[name]:.3f} V)")
    return Result(cell.name, corner.name, arcs, points, measures, leakage, seconds)


def run_all(cells, netlists, out, jobs=None):
    """Every cell at every corner, one deck an arc so that the decks fill the cores, one thread each;
    a line as each ends. The first deck of a cell also takes its leakage."""
    corners = bench.corners()
    grids = {corner.name: bench.grid(corner.kit_liberty()) for corner in corners}
    work = []
    for corner in corners:
        for cell in cells:
            for index, arc in enumerate(logic.arcs(cell)):
                work.append((cell, corner, index, arc))

    def one(item):
        cell, corner, index, arc = item
        slews, loads = grids[corner.name]
        result = run_one(cell, corner, Path(netlists) / f"{cell.name}.spice",
                         Path(out) / corner.name / cell.name / f"arc{index}", slews, loads, [arc], index == 0)
        print(f"characterise: {cell.name} at {corner.name}, {arc.pin} to {arc.output}"
              f"{' when ' + arc.when() if arc.side else ''}: {len(result.points)} transients "
              f"in {result.seconds:.1f} s", flush=True)
        return (cell.name, corner.name), result

    # the longest decks first, so that the last ones to end are short
    work.sort(key=lambda item: -len(item[0].inputs))
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        parts = list(pool.map(one, work))
    merged = {}
    for key, part in parts:
        whole = merged.setdefault(key, Result(part.cell, part.corner, [], []))
        offset = len(whole.points)
        for point in part.points:
            whole.points.append(bench.Point(point.number + offset, point.arc + len(whole.arcs), point.slew,
                                            point.load, point.t0, point.t1, point.end, point.step))
            whole.measures[point.number + offset] = part.measures[point.number]
        whole.arcs += part.arcs
        whole.leakage.update(part.leakage)
        whole.seconds += part.seconds
    return corners, grids, list(merged.values())
