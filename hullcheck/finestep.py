# Liberty entry against a fine fixed step

import argparse
import re
import subprocess
import sys
from pathlib import Path

from . import KitFileError, ToolError, libread, ngspice_folder
from . import twice
from .characterize import bench

STEP_PS = 1.0
START_NS = 0.1
SETTLE_NS = 2.0
SETTLE_NS_PER_PF = 40.0
SHARE = 0.05                   # a table must lie within 5 % or 2 ps of ngspice
FLOOR_PS = 2.0
TABLES = {"rise_transition": "RISE", "fall_transition": "FALL"}
_VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?=\s|$)", re.M)


class FineStepError(Exception):
    pass


def share_of_bound(table_ps, simulated_ps):
    """The table's error over the larger of 5 % of the simulated value and 2 ps."""
    if not simulated_ps > 0 or not table_ps > 0:
        raise FineStepError(f"a table entry of {table_ps} ps against {simulated_ps} ps simulated cannot be judged")
    return abs(table_ps - simulated_ps) / max(SHARE * simulated_ps, FLOOR_PS)


# Liberty

def thresholds(library):
    """The slew thresholds of a library, as shares of VDD."""
    found = {}
    for key in ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
                "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        try:
            found[key] = float(library.attributes[key])
        except KeyError:
            raise FineStepError(f"Liberty {library.args[0] if library.args else ''} has no {key}") from None
        except ValueError:
            raise FineStepError(f"{key} is not a number ({library.attributes[key]})") from None
    if found.pop("slew_derate_from_library") != 1:
        raise FineStepError("slew_derate_from_library is not 1, so a slew index is not a threshold-to-threshold time")
    return {key: value / 100 for key, value in found.items()}


def entry(path, cell, pin, output, table, slew, load):
    """The table entry (ps), the input edge that makes it and the library's thresholds."""
    if table not in TABLES:
        raise FineStepError(f"no table {table}; the bench reads {', '.join(TABLES)}")
    try:
        library = libread.read(path)
        timing = libread.timing(libread.cell(library, cell), output, pin)
        value = libread.lookup(timing, table, slew, load)
    except libread.LibertyReadError as error:
        raise FineStepError(f"{path}: {error}") from None
    sense = timing.attributes.get("timing_sense")
    if sense not in ("positive_unate", "negative_unate"):
        raise FineStepError(f"{cell} {pin} to {output} is {sense or 'without a sense'}, so no one input edge makes "
                            f"{table}")
    output_edge = TABLES[table]
    if sense == "positive_unate":
        input_edge = output_edge
    else:
        input_edge = "FALL" if output_edge == "RISE" else "RISE"
    return value * 1000, input_edge, thresholds(library)


# Simulation

def deck(cell, ports, header, netlist, vdd, pin, output, table, slew, load, input_edge, levels):
    output_edge = TABLES[table]
    ramp = slew / (levels[f"slew_upper_threshold_pct_{input_edge.lower()}"]
                   - levels[f"slew_lower_threshold_pct_{input_edge.lower()}"])
    start, stop = (0, vdd) if input_edge == "RISE" else (vdd, 0)
    end = START_NS + ramp + SETTLE_NS + SETTLE_NS_PER_PF * load
    step = STEP_PS / 1000
    lines = [f"* {cell} {pin} to {output} {table} at a fixed step of {STEP_PS:g} ps",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f"Vdd VDD 0 {vdd:g}",
             "Vss VSS 0 0",
             f"V_{pin} {pin} 0 PWL(0 {start:g} {START_NS:g}n {start:g} {START_NS + ramp:.6f}n {stop:g})",
             f"C_{output} {output} 0 {load:g}p",
             f"X1 {' '.join(ports)} {cell}",
             ".control", "set noaskquit", "set num_threads=1",
             f"tran {step:g}n {end:.6f}n 0 {step:g}n"]
    out = f"v({output})"
    lower = levels[f"slew_lower_threshold_pct_{output_edge.lower()}"] * vdd
    upper = levels[f"slew_upper_threshold_pct_{output_edge.lower()}"] * vdd
    first, second = (lower, upper) if output_edge == "RISE" else (upper, lower)
    lines.append(f"meas tran figure TRIG {out} VAL={first:g} {output_edge}=1 TARG {out} VAL={second:g} "
                 f"{output_edge}=1")
    lines += [f"meas tran settled FIND {out} AT={end - 0.001:.6f}n", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(text, folder):
    """Run the deck; return the measured time (ps) and the output's level at the end (V)."""
    try:
        environment = ngspice_folder(folder)
    except (KitFileError, ToolError) as error:
        raise FineStepError(str(error)) from None
    (folder / "fine.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "fine.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    (folder / "fine.log").write_text(log)
    if result.returncode != 0:
        raise FineStepError(f"ngspice exited {result.returncode} on {folder / 'fine.sp'} (see fine.log)")
    failed = twice.FAILED.search(log)
    if failed:
        line = log[failed.start():].strip().splitlines()[0]
        raise FineStepError(f"ngspice failed on {folder / 'fine.sp'}: {line}")
    values = {name: float(value) for name, value in _VALUE.findall(result.stdout)}
    for name in ("figure", "settled"):
        if name not in values:
            raise FineStepError(f"ngspice printed no {name} (see {folder / 'fine.log'})")
    return values["figure"] * 1e12, values["settled"]


def measure(cell, corner, header, netlist, liberty, folder, pin, output, table, slew, load):
    """The table entry and the simulated value in ps, and the share of the bound."""
    table_ps, input_edge, levels = entry(liberty, cell, pin, output, table, slew, load)
    ports = twice.subckt_ports(netlist, cell, (pin.upper(), output.upper(), "VDD", "VSS"))
    text = deck(cell, ports, header, netlist, corner.vdd, pin, output, table, slew, load, input_edge, levels)
    simulated_ps, settled = simulate(text, folder)
    high = TABLES[table] == "RISE"
    if (high and settled < 0.9 * corner.vdd) or (not high and settled > 0.1 * corner.vdd):
        raise FineStepError(f"{output} has not settled by the end of the run ({settled:.3f} V)")
    return table_ps, simulated_ps, share_of_bound(table_ps, simulated_ps)


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hullcheck.finestep",
                                     description="Simulate one Liberty entry again at a fine fixed step.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pin", required=True, help="the related input")
    parser.add_argument("--output", required=True)
    parser.add_argument("--table", required=True, help=", ".join(TABLES))
    parser.add_argument("--slew", type=float, required=True, help="the input slew index (ns)")
    parser.add_argument("--load", type=float, required=True, help="the load index (pF)")
    parser.add_argument("--liberty", help="the Liberty file (build/lib/hullcheck_CORNER.lib)")
    parser.add_argument("--netlist", help="run by hand on this netlist")
    parser.add_argument("--corner", help="by hand, a corner of the limits file (tt, ss)")
    parser.add_argument("--work", help="by hand, the work folder (build/finestep/CELL/CORNER)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.netlist:
            if not arguments.corner:
                raise FineStepError("--netlist needs --corner")
            corner = twice.named_corner(arguments.corner)
            folder = Path(arguments.work or Path("build") / "finestep" / arguments.cell / corner.name).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(twice.header_lines(corner))
            netlist = Path(arguments.netlist).resolve()
        else:
            _, corner, header, netlist, folder = twice.under_signoff(arguments)
        liberty = Path(arguments.liberty or Path("build") / "lib" / f"hullcheck_{corner.name}.lib")
        print(f"finestep: {arguments.cell} {arguments.pin} to {arguments.output} {arguments.table} at "
              f"{arguments.slew:g} ns and {arguments.load:g} pF, {corner.name}, against {liberty}",
              file=sys.stderr, flush=True)
        table_ps, simulated_ps, share = measure(arguments.cell, corner, header, netlist, liberty, folder,
                                                arguments.pin, arguments.output, arguments.table, arguments.slew,
                                                arguments.load)
    except (FineStepError, twice.TwiceError, bench.BenchError) as error:
        print(f"finestep: failed: {error}", file=sys.stderr, flush=True)
        return 2
    print(f"finestep: Liberty {table_ps:.2f} ps, ngspice at {STEP_PS:g} ps {simulated_ps:.2f} ps, "
          f"{share:.3f} of the bound", file=sys.stderr, flush=True)
    print(f"share_of_bound = {share:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
