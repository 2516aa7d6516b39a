# Characterisation of the library

import os
import time
from pathlib import Path

from .. import report, sources
from . import bench, liberty, logic, run

GENERATOR = "python -m hullcheck characterize"
ERRORS = (bench.BenchError, run.CharacterizeError, liberty.LibertyError, logic.LogicError)


def library_name(corner):
    return f"hullcheck_{corner.name}"


def characterize(cells_folder, netlists, lef_folder, out, jobs=None):
    """Characterise every logic cell at every corner and write one Liberty file a corner."""
    cells = sources.load_all(cells_folder)

    # leave out a cell whose source says it has no Liberty yet
    for cell in cells:
        if not cell.liberty:
            print(f"characterise: {cell.name} left out, its source says liberty = false", flush=True)
    cells = [cell for cell in cells if cell.liberty]
    logic_cells = [cell for cell in cells if cell.kind == "logic"]
    start = time.perf_counter()
    corners, grids, results = run.run_all(logic_cells, netlists, Path(out) / "runs", jobs)
    wall = time.perf_counter() - start
    by_key = {(result.cell, result.corner): result for result in results}
    paths = []
    for corner in corners:
        slews, loads = grids[corner.name]
        groups = []
        for cell in cells:
            area = report.lef_area(Path(lef_folder) / f"{cell.name}.lef")
            groups.append(liberty.cell_group(cell, area, by_key.get((cell.name, corner.name)), corner, slews, loads))
        path = Path(out) / f"{library_name(corner)}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.library(library_name(corner), corner, slews, loads, groups, GENERATOR))
        paths.append(path)
    transients = sum(len(result.points) for result in results)
    spent = sum(result.seconds for result in results)
    if not transients:
        print("characterise: no logic cell to simulate", flush=True)
        return paths
    cores = jobs or len(os.sched_getaffinity(0))
    print(f"characterise: {transients} transients, {spent:.1f} s of ngspice, {spent / transients:.3f} core-s "
          f"a transient; {wall:.1f} s of wall time on {cores} cores, {wall / (spent / cores):.2f} times "
          "the ngspice time shared out", flush=True)
    return paths
