# hullcheck command line
import argparse
import json
import os
import sys
import time
from pathlib import Path

from . import kitlvs, lef, libread, report, sources, verilog
from .characterize import bench as characterize_bench
from .layout import draw, place, route


def build_cells(arguments):
    out = Path(arguments.out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "place").mkdir(parents=True, exist_ok=True)
    start_all = time.perf_counter()
    for cell in select(arguments):
        start = time.perf_counter()
        layout, report = draw.generate(cell)
        draw.write_gds(layout, out / "gds" / f"{cell.name}.gds")
        (out / "place" / f"{cell.name}.json").write_text(json.dumps(report, indent=1) + "\n")
        least = report.get("least_sites")
        note = f", least {least}" if least is not None else ""
        print(f"cell {cell.name}: {cell.sites} sites ({cell.width:.2f} x 5.46 um{note}) "
              f"in {time.perf_counter() - start:.2f} s", flush=True)

    # one file with every cell as a top cell, for the decks, from each cell's own GDS
    library = draw.new_layout()
    for cell in sources.load_all(arguments.cells):
        path = out / "gds" / f"{cell.name}.gds"
        if not path.is_file():
            raise draw.DrawError(f"{path} is missing, so the library cannot be written; build every cell once")
        single = draw.new_layout()
        single.read(str(path))
        library.create_cell(cell.name).copy_tree(single.top_cell())
    draw.write_gds(library, out / "gds" / "library.gds")
    print(f"cells: built in {time.perf_counter() - start_all:.2f} s", flush=True)
    return 0


def build_lef(arguments):
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{lef.SITE}.lef").write_text(lef.site_lef())
    for cell in select(arguments):
        lef.write(Path(arguments.gds) / f"{cell.name}.gds", cell, out)
        print(f"lef {cell.name}", flush=True)
    return 0


def build_verilog(arguments):
    try:
        library = libread.read(arguments.liberty)
    except libread.LibertyReadError as error:
        raise verilog.VerilogError(str(error)) from None
    for cell in select(arguments):
        verilog.write(cell, arguments.out, library)
        print(f"verilog {cell.name}", flush=True)
    return 0


def kit_lvs(arguments):
    names = [cell.name for cell in select(arguments)]
    results = kitlvs.run_all(names, arguments.gds, arguments.cells, arguments.out, arguments.jobs)
    failed = sorted(name for name, verdict in results.items() if verdict != "pass")
    if failed:
        print(f"kit lvs: {len(failed)} of {len(results)} cells do not match: {', '.join(failed)}")
        return 1
    print(f"kit lvs: all {len(results)} cells match")
    return 0


def build_liberty(arguments):
    from . import characterize
    try:
        paths = characterize.characterize(arguments.cells, arguments.netlists, arguments.lef, arguments.out,
                                          arguments.jobs)
    except characterize.ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"liberty: wrote {path}", flush=True)
    return 0


def build_comparison(arguments):
    from . import compare
    try:
        text = compare.comparison(arguments.cells, arguments.lef, arguments.liberty, report.commit(),
                                  arguments.kit_netlists, arguments.work)
    except (compare.CompareError, characterize_bench.BenchError, libread.LibertyReadError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    Path(arguments.out).write_text(text)
    print(f"compare: wrote {arguments.out}", flush=True)
    return 0


def build_report(arguments):
    text = report.cells_report(arguments.cells, arguments.build, arguments.lef, arguments.access, arguments.library)
    Path(arguments.out).write_text(text)
    print(f"report: wrote {arguments.out}", flush=True)
    return 0


def select(arguments):
    cells = sources.load_all(arguments.cells)
    if not cells:
        raise sources.SourceError(f"{arguments.cells}: no cell sources")
    if arguments.cell:
        chosen = [cell for cell in cells if cell.name in arguments.cell]
        missing = set(arguments.cell) - {cell.name for cell in chosen}
        if missing:
            raise sources.SourceError(f"no source for {', '.join(sorted(missing))}")
        return chosen
    return cells


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["check"]:
        from . import check
        return check.main(argv[1:])
    if argv[:1] == ["kit-scan"]:
        from . import kitscan
        return kitscan.main(argv[1:])
    parser = argparse.ArgumentParser(prog="python -m hullcheck")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, default_out in (("cells", build_cells, "build"),
                                        ("lef", build_lef, "build/lef"),
                                        ("verilog", build_verilog, "build/verilog"),
                                        ("kit-lvs", kit_lvs, "build/kitlvs")):
        command = commands.add_parser(name)
        command.add_argument("--cells", default="cells", help="folder of cell sources")
        command.add_argument("--cell", action="append", help="only this cell (repeatable)")
        command.add_argument("--out", default=default_out)
        if name in ("lef", "kit-lvs"):
            command.add_argument("--gds", default="build/gds")
        if name == "verilog":
            command.add_argument("--liberty", default="build/lib/hullcheck_tt.lib")
        if name == "kit-lvs":
            command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
        command.set_defaults(function=function)
    command = commands.add_parser("characterize")
    command.add_argument("--cells", default="cells", help="folder of cell sources")
    command.add_argument("--netlists", default="build/extracted")
    command.add_argument("--lef", default="build/lef")
    command.add_argument("--out", default="build/lib")
    command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    command.set_defaults(function=build_liberty)
    command = commands.add_parser("compare")
    command.add_argument("--cells", default="cells", help="folder of cell sources")
    command.add_argument("--lef", default="lef")
    command.add_argument("--liberty", default="build/lib")
    command.add_argument("--kit-netlists", default="build/extracted/kit")
    command.add_argument("--work", default="build/compare")
    command.add_argument("--out", default="reports/kit_comparison.md")
    command.set_defaults(function=build_comparison)
    command = commands.add_parser("report")
    command.add_argument("--cells", default="cells", help="folder of cell sources")
    command.add_argument("--build", default="build")
    command.add_argument("--lef", default="lef")
    command.add_argument("--access", nargs="+", default=["build/access/N/access.txt", "build/access/FS/access.txt"])
    command.add_argument("--library", default="build/gds/library.gds")
    command.add_argument("--out", default="reports/cells.md")
    command.set_defaults(function=build_report)
    arguments = parser.parse_args(argv)
    try:
        return arguments.function(arguments)
    except (sources.SourceError, place.PlacementError, draw.DrawError, lef.LefError,
            verilog.VerilogError, kitlvs.KitLvsError, report.ReportError, route.RoutingError,
            libread.LibertyReadError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
