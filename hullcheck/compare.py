# Kit comparison

from pathlib import Path

from . import libread, report, sources
from .characterize import bench, liberty, logic, run
from .verilog import SPECIFY_LOAD, SPECIFY_SLEW

GENERATOR = "python -m hullcheck compare"


class CompareError(Exception):
    pass


def figures(library, cell, inputs, output):
    """Slowest-input delays and transitions at the stated point, largest input capacitance, leakage and
    the mean over inputs of one output rise and fall of internal energy, from one Liberty cell."""
    try:
        group = libread.cell(library, cell)
        found = {"cell_rise": 0.0, "cell_fall": 0.0, "rise_transition": 0.0, "fall_transition": 0.0}
        energies = []
        for pin in inputs:
            timing = libread.timing(group, output, pin)
            for name in found:
                found[name] = max(found[name], libread.lookup(timing, name, SPECIFY_SLEW, SPECIFY_LOAD))
            power = _power(group, output, pin)
            energies.append(libread.lookup(power, "rise_power", SPECIFY_SLEW, SPECIFY_LOAD)
                            + libread.lookup(power, "fall_power", SPECIFY_SLEW, SPECIFY_LOAD))
        capacitance = max(float(pin.attributes["capacitance"]) for pin in group.all("pin")
                          if pin.args[0] in inputs)
        leakage = float(group.attributes["cell_leakage_power"])
    except (libread.LibertyReadError, KeyError, ValueError) as error:
        raise CompareError(f"{cell}: {error}") from None
    found.update(capacitance=capacitance, leakage=leakage, energy=sum(energies) / len(energies))

    # a zero or missing figure is a fault, never a result
    unset = [name for name, value in found.items() if name != "energy" and not value > 0]
    if unset:
        raise CompareError(f"{cell}: {', '.join(unset)} not positive")
    return found


def _power(group, output, pin):
    for child in group.all("pin"):
        if child.args[0] != output:
            continue
        for power in child.all("internal_power"):
            if power.attributes.get("related_pin") == pin and "when" not in power.attributes:
                return power
    raise libread.LibertyReadError(f"no internal power of {pin} to {output}")


def bench_grid(corner):
    """The kit's slews and loads up to the stated point, where the project's Liberty also takes pin
    capacitance; the characteriser finds that point by its place in the grid."""
    slews, loads = bench.grid(corner.kit_liberty())
    try:
        point = (slews.index(SPECIFY_SLEW), loads.index(SPECIFY_LOAD))
    except ValueError:
        raise CompareError(f"the stated point ({SPECIFY_SLEW} ns, {SPECIFY_LOAD} pF) is not on the kit's grid "
                           f"of corner {corner.name}") from None
    if point != liberty.CAPACITANCE_POINT:
        raise CompareError(f"pin capacitance is taken at grid point {liberty.CAPACITANCE_POINT}, not at the stated "
                           f"point {point} of corner {corner.name}")
    return slews[:point[0] + 1], loads[:point[1] + 1]


def bench_figures(cell, kit, corner, netlist, folder):
    """The kit gate's figures from the project's own bench on its layout as signoff extracts it."""
    probe = sources.Cell(name=kit, kind="logic", sites=1, ports=_ports(netlist, kit), inputs=cell.inputs,
                         outputs=cell.outputs, function=cell.function)
    slews, loads = bench_grid(corner)
    try:
        result = run.run_one(probe, corner, netlist, folder, slews, loads)
    except (run.CharacterizeError, logic.LogicError) as error:
        raise CompareError(f"{kit}: {error}") from None
    return result_figures(probe, corner, result, slews, loads, Path(folder) / f"{kit}.lib")


def result_figures(cell, corner, result, slews, loads, path):
    """The figures of one bench result, taken from the Liberty cell that the characteriser writes from it
    and read back as the other rows are; the Liberty is kept at path."""
    missing = [number for number, _ in enumerate(logic.states(cell)) if number not in result.leakage]
    if missing:
        raise CompareError(f"{cell.name} at {corner.name}: the bench result lacks the leakage of input "
                           f"state {', '.join(str(number) for number in missing)}")

    # the bench has no area, so the cell's is written as zero
    try:
        group = liberty.cell_group(cell, 0.0, result, corner, slews, loads)
    except (liberty.LibertyError, logic.LogicError) as error:
        raise CompareError(f"{cell.name}: {error}") from None
    except KeyError as error:
        raise CompareError(f"{cell.name} at {corner.name}: the bench result lacks {error}") from None
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.library(f"bench_{corner.name}", corner, slews, loads, [group], GENERATOR))
    return figures(libread.read(path), cell.name, cell.inputs, cell.outputs[0])


def _ports(netlist, name):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CompareError(f"{netlist} is missing: extract the kit gates first (make kit-extract)")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise CompareError(f"{netlist} has no subcircuit {name}")


def preamble(commit, work):
    return [
        f"Generated by `{GENERATOR}` from the Liberty of the build of commit {commit}; do not edit.", "",
        f"Delays and transitions are those of the slowest input at an input slew of {SPECIFY_SLEW} ns and a "
        f"load of {SPECIFY_LOAD} pF, the point of the Verilog delays. Energy is the internal energy of one "
        "output rise and one fall at that point, the mean over inputs. Input capacitance is that of the "
        "largest input at the same point. Leakage is the mean over every input state. Areas are the LEF sizes.",
        "",
        "The row marked *bench* is the kit gate's layout, extracted by signoff and run through the project's "
        "own bench at every slew and load of the kit's grid up to that point. Each gate and corner has its own "
        f"run folder (`{work}/CORNER/GATE`), which keeps the deck, the ngspice output and the Liberty cell "
        "that the project's Liberty writer makes from them, and that cell is read as the other rows are. The "
        "capacitance of an input is the charge drawn from its source over one swing, divided by the supply "
        "voltage, and the internal energy of an edge is the charge drawn from the supply times the supply "
        "voltage, less the leakage over the same span and, on an output rise, less the energy stored in the "
        "load.", "",
        "The rows of the kit gates without the mark are read from the kit's Liberty tables, which were made "
        "another way and were not simulated here. The bench rows are the fair comparison in every column.", ""]


def comparison(cells_folder, lef_folder, liberty_folder, commit, kit_netlists, work):
    kit_areas = report.kit_areas()
    cells = [cell for cell in sources.load_all(cells_folder) if cell.kind == "logic" and cell.nearest_kit]

    # leave out a cell with no Liberty yet, and name it
    waiting = [cell.name for cell in cells if not cell.liberty]
    cells = [cell for cell in cells if cell.liberty]
    lines = ["# Kit comparison", ""] + preamble(commit, work)
    if waiting:
        lines += [f"Not compared, because they have no Liberty yet: {', '.join(waiting)}.", ""]
    for corner in bench.corners():
        ours = libread.read(Path(liberty_folder) / f"hullcheck_{corner.name}.lib")
        kit = libread.read(corner.kit_liberty())
        lines += [f"## {corner.name} ({corner.vdd} V, {corner.temp:g} C)", "",
                  "| cell | area (um2) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) | input cap. (fF) | "
                  "leakage (pW) | energy (fJ) |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for cell in cells:
            output = cell.outputs[0]
            rows = []
            for name, library, area in ((cell.name, ours, report.lef_area(Path(lef_folder) / f"{cell.name}.lef")),
                                        (cell.nearest_kit, kit, kit_areas.get(cell.nearest_kit))):
                if area is None:
                    raise CompareError(f"the kit has no cell {name}")
                rows.append((name, f"{area:.2f}", figures(library, name, cell.inputs, output)))
            measured = bench_figures(cell, cell.nearest_kit, corner, Path(kit_netlists) / f"{cell.nearest_kit}.spice",
                                     Path(work) / corner.name / cell.nearest_kit)
            rows.append((f"{cell.nearest_kit} *bench*", "", measured))
            for name, area, found in rows:
                lines.append(f"| {name} | {area} | {found['cell_rise'] * 1e3:.1f} | {found['cell_fall'] * 1e3:.1f} "
                             f"| {found['rise_transition'] * 1e3:.1f} | {found['fall_transition'] * 1e3:.1f} | "
                             f"{found['capacitance'] * 1e3:.2f} | {found['leakage']:.1f} | {found['energy'] * 1e3:.2f} |")
        lines.append("")
    return "\n".join(lines)
