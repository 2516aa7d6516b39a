# Evaluate-twice bench of the dual-rail cells

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import KitFileError, ToolError, kit_file, ngspice_folder
from .characterize import bench

SLEW_NS = 0.0966
RAMP_NS = SLEW_NS / bench.SLEW_SPAN
STEP_NS = 0.005
SETTLED = 0.1
PORTS = ("REQ", "A1", "A1_N", "A2", "A2_N", "B1", "B1_N", "B2", "B2_N", "Q", "Q_N", "DONE", "VDD", "VSS")
OPERANDS = ("A1", "A2", "B1", "B2")
INPUTS = ("req", "a1", "a2", "b1", "b2")
OUTPUTS = ("q", "q_n")
COLUMNS = INPUTS + OUTPUTS + ("done", "n1", "n2")
INNER = ("n1", "n2")
STYLES = {"hc_slao22_1": "latched", "hc_dcao22_1": "spacer"}

# A1 A2 B1 B2 for each result, the second a different path to the same value
PATTERNS = {1: ((1, 1, 0, 1), (0, 1, 1, 1)), 0: ((0, 0, 0, 0), (1, 0, 0, 1))}

# ngspice lines that void a run, as signoff reads them
FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
                    r"^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit",
                    re.M)


class TwiceError(Exception):
    pass


@dataclass
class Run:
    number: int
    start: int
    heavy: str

    @property
    def results(self):
        return (self.start, 1 - self.start, 1 - self.start)

    def describe(self):
        return f"run {self.number} (result {self.start} then {1 - self.start}, heavy load on {self.heavy.upper()})"


RUNS = tuple(Run(number, start, heavy) for number, (start, heavy) in
             enumerate(((0, "q"), (0, "q_n"), (1, "q"), (1, "q_n")), 1))


@dataclass
class Lead:
    evaluation: int
    output: str
    rising: bool
    output_ns: float
    done_ns: float

    @property
    def ps(self):
        return (self.done_ns - self.output_ns) * 1000


@dataclass
class Figures:
    leads: list = field(default_factory=list)
    unchanged_v: float = None
    rails_v: float = None
    overshoot_v: float = None


def phase_ns(load):
    """Time from one edge to the next, as the characteriser allows for the same load."""
    return round(bench.SETTLE_NS + bench.SETTLE_NS_PER_PF * load + 2 * RAMP_NS, 3)


def timing(phase):
    """REQ rises at 1, 3 and 5 phases and falls a phase later; operands change halfway through a precharge."""
    rises = [phase * k for k in (1, 3, 5)]
    falls = [phase * k for k in (2, 4, 6)]
    changes = [phase * 2.5, phase * 4.5]
    return rises, falls, changes, phase * 7


# Deck

def ramps(name, node, levels, times, end, vdd):
    """A source that starts at levels[0] and ramps to levels[k] at times[k - 1].

    It is a B source, which sets no breakpoints. With the breakpoints of a PWL source, ngspice 45 stops
    with 'Timestep too small' on the PSP devices at some maximum steps (2, 4 and 10 ps). The pwl
    function of a B source carries its last slope on, so the last point lies past the end of the run."""
    points = [(0.0, levels[0])]
    for when, level in zip(times, levels[1:]):
        points += [(when, points[-1][1]), (when + RAMP_NS, level)]
    points.append((end + 1, levels[-1]))
    pairs = ", ".join(f"{when:.4f}e-9, {level * vdd:g}" for when, level in points)
    return f"B{name} {node} 0 V=pwl(time, {pairs})"


def subckt_ports(path, cell, expected=PORTS):
    """The ports of .subckt CELL in a netlist, with continuation lines joined, which must be those expected."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TwiceError(f"cannot read the netlist {path} ({error.strerror})") from None
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not match:
        raise TwiceError(f"{path} holds no .subckt {cell}")
    ports = [word for word in match.group(1).split() if "=" not in word]
    missing = sorted(set(expected) - {port.upper() for port in ports})
    if missing:
        raise TwiceError(f"{cell} in {path} lacks the ports {', '.join(missing)}")
    extra = sorted({port.upper() for port in ports} - set(expected))
    if extra:
        raise TwiceError(f"{cell} in {path} has ports that the bench does not drive: {', '.join(extra)}")
    return ports


def deck(cell, ports, header, netlist, vdd, run, loads, phase, latched, wave):
    light, heavy = min(loads), max(loads)
    rises, falls, changes, end = timing(phase)
    edges = sorted(rises + falls)
    lines = [f"* {cell} evaluate-twice {run.describe()}",
             ".global sub! nw",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f"Vdd vdd 0 {vdd:g}",
             "Vss vss 0 0",
             "Vsub sub! vss 0",
             "Vnw nw vdd 0",
             ramps("req", "req", [0, 1, 0, 1, 0, 1, 0], edges, end, vdd)]

    # drive both rails of each operand, phase by phase
    patterns = [PATTERNS[result][index] for result, index in zip(run.results, (0, 0, 1))]
    for position, operand in enumerate(OPERANDS):
        levels = [pattern[position] for pattern in patterns]
        lines.append(ramps(operand, operand.lower(), levels, changes, end, vdd))
        lines.append(ramps(f"{operand}_N", f"{operand.lower()}_n", [1 - level for level in levels], changes, end,
                            vdd))

    for output in ("q", "q_n", "done"):
        lines.append(f"C{output} {output} 0 {heavy if output == run.heavy else light:g}p")
    lines.append(f"Xdut {' '.join(port.lower() for port in ports)} {cell}")

    # Start the latch on the opposite of the first result, so that evaluation 0 also writes a change
    # and the operating point cannot settle on the latch's balance point.
    if latched:
        held = 1 - run.start
        lines.append(f".ic v(xdut.x)={held * vdd:g} v(xdut.y)={(1 - held) * vdd:g}")

    saved = " ".join(f"v(xdut.{name})" if name in INNER else f"v({name})" for name in COLUMNS)
    lines += [".control", "set noaskquit", "set num_threads=1", "set norefvalue", "set wr_singlescale",
              "set wr_vecnames", f"tran {STEP_NS}n {end:.4f}n 0 {STEP_NS}n", f"wrdata {wave} {saved}", "quit",
              ".endc", ".end", ""]
    return "\n".join(lines)


def header_lines(corner, seed=1):
    """Models, seed, temperature and vdd, as signoff writes them into $SIGNOFF_HEADER."""
    try:
        models = kit_file("the kit's ngspice models", "libs.tech", "ngspice", "models")
    except KitFileError as error:
        raise TwiceError(str(error)) from None
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = (("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"), ("RES", "res_typ"),
                ("CAP", "cap_typ"), ("HBT", "hbt_typ"), ("DIO", f"dio_{diode}"))
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".option seed={seed}", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def for_ngspice(text):
    """A schematic as ngspice runs it: kit MOSFETs are subcircuits, and the ring taps go, since the deck ties
    sub! and nw itself."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Mm" and words[5].lower().startswith("sg13_"):
            line = "X" + line
        elif len(words) > 3 and words[0][0] in "Rr" and words[3].lower() in ("ptap1", "ntap1"):
            line = "* " + line
        lines.append(line)
    return "\n".join(lines) + "\n"


# Simulation

def simulate(text, folder, name):
    """Run one deck in its own folder; return the ngspice core-seconds."""
    try:
        environment = ngspice_folder(folder)
    except (KitFileError, ToolError) as error:
        raise TwiceError(str(error)) from None
    (folder / f"{name}.sp").write_text(text)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise TwiceError(f"ngspice exited {result.returncode} on {folder / name}.sp (see {name}.log)")
    failed = FAILED.search(log)
    if failed:
        line = log[failed.start():].splitlines()[0].strip()
        raise TwiceError(f"ngspice failed on {folder / name}.sp: {line}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


# Waveforms

def read_wave(path):
    """The columns of a wrdata file, by net name (v(xdut.n1) is n1)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TwiceError(f"cannot read the waveform {path} ({error.strerror})") from None
    if not lines:
        raise TwiceError(f"the waveform {path} is empty")
    names = [re.sub(r"^v\((?:xdut\.)?(.*)\)$", r"\1", word.lower()) for word in lines[0].split()]
    if names[:1] != ["time"] or sorted(set(names[1:])) != sorted(COLUMNS) or len(names) != len(COLUMNS) + 1:
        raise TwiceError(f"{path}: the header names {' '.join(names)}, not time and {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != len(names) or not np.all(np.isfinite(values)):
            raise TwiceError(f"{path}: cannot read line {number}: '{line.strip()[:60]}'")
        rows.append(values)
    data = np.array(rows)
    if len(data) < 10:
        raise TwiceError(f"{path}: only {len(data)} time points")
    if np.any(np.diff(data[:, 0]) < 0):
        raise TwiceError(f"{path}: time runs backwards")
    wave = {name: data[:, index] for index, name in enumerate(names)}
    wave["time"] = wave["time"] * 1e9
    return wave


def crossings(time_ns, values, level, rising):
    """Times at which values pass level upwards (rising) or downwards, by linear interpolation."""
    above = values >= level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    low, high = values[index], values[index + 1]
    return time_ns[index] + (time_ns[index + 1] - time_ns[index]) * (level - low) / (high - low)


def at(wave, name, when):
    return float(np.interp(when, wave["time"], wave[name]))


def check_settled(wave, vdd, when, what):
    for name in OUTPUTS + ("done",):
        value = at(wave, name, when)
        if SETTLED * vdd < value < (1 - SETTLED) * vdd:
            raise TwiceError(f"{name.upper()} is at {value:.3f} V ({value / vdd:.0%} of VDD) at {when:.3f} ns, "
                             f"{what}; the phase is too short for it to settle")


def analyse(wave, vdd, style):
    """Leads, held-output margin and rail figures of one run."""
    half = vdd / 2
    time_ns = wave["time"]
    figures = Figures()

    # reject inputs outside the supply range
    for name in INPUTS:
        if np.min(wave[name]) < -SETTLED * vdd or np.max(wave[name]) > (1 + SETTLED) * vdd:
            raise TwiceError(f"the input {name.upper()} leaves the supply range")

    # check that every output has settled before each input edge and at the end
    edges = sorted((when, name, rising) for name in INPUTS for rising in (True, False)
                   for when in crossings(time_ns, wave[name], half, rising))
    for when, name, rising in edges:
        edge = "rising" if rising else "falling"
        check_settled(wave, vdd, when - RAMP_NS / 2, f"before {name.upper()} is {edge} at {when:.3f} ns")
    check_settled(wave, vdd, time_ns[-1], "at the end of the run")

    # find the three evaluations, from REQ rising to REQ falling
    rises = crossings(time_ns, wave["req"], half, True)
    falls = crossings(time_ns, wave["req"], half, False)
    if len(rises) != 3 or len(falls) != 3 or not all(r < f for r, f in zip(rises, falls)):
        raise TwiceError(f"REQ rises {len(rises)} and falls {len(falls)} times, not three evaluations")
    results = []
    for number, (rise, fall) in enumerate(zip(rises, falls)):
        start, stop = rise - RAMP_NS / 2, fall - RAMP_NS / 2
        before = {name: at(wave, name, start) > half for name in OUTPUTS + ("done",)}
        after = {name: at(wave, name, stop) > half for name in OUTPUTS + ("done",)}
        if before["done"]:
            raise TwiceError(f"DONE is high before evaluation {number}")
        if style == "spacer" and (before["q"] or before["q_n"]):
            raise TwiceError(f"Q and Q_N are not both low before evaluation {number}")
        if style == "latched" and before["q"] == before["q_n"]:
            raise TwiceError(f"Q and Q_N do not hold complementary values before evaluation {number}")
        if after["q"] == after["q_n"]:
            raise TwiceError(f"Q and Q_N are not complementary at the end of evaluation {number}")
        results.append(int(after["q"]))

        # require DONE to rise in every evaluation
        done = [when for when in crossings(time_ns, wave["done"], half, True) if start <= when <= stop]
        if not done:
            raise TwiceError(f"DONE never rises through {half:.3f} V in evaluation {number} "
                             f"({start:.3f} to {stop:.3f} ns)")

        # time the last crossing of each output that changes
        for name in OUTPUTS:
            if before[name] == after[name]:
                continue
            rising = after[name]
            found = [when for when in crossings(time_ns, wave[name], half, rising) if start <= when <= stop]
            if not found:
                raise TwiceError(f"{name.upper()} changes in evaluation {number} but never crosses {half:.3f} V")
            figures.leads.append(Lead(number, name, rising, found[-1], done[0]))

    if results[1] == results[0] or results[2] != results[1]:
        raise TwiceError(f"the results {results} are not a change and then a repeat")

    # measure the held outputs from the end of evaluation 1 on
    if style == "latched":
        start = falls[1] - RAMP_NS / 2
        window = time_ns >= start
        margins = []
        for name in OUTPUTS:
            values = wave[name][window]
            margins.append(np.min(values - half) if at(wave, name, start) > half else np.min(half - values))
        figures.unchanged_v = float(min(margins))

    # take the higher rail at every time point
    rail = np.maximum(wave["n1"], wave["n2"])
    figures.rails_v = float(np.min(rail) - half)
    figures.overshoot_v = float(np.max(rail) - vdd)
    return figures


def summary(all_figures, style):
    """The printed figures over every run."""
    leads = [lead for figures in all_figures for lead in figures.leads]
    if not leads:
        raise TwiceError("no output changed in any evaluation, so there is no lead")
    found = {"lead_ps": min(lead.ps for lead in leads)}
    if style == "latched":
        for name, rising in (("lead_rising_ps", True), ("lead_falling_ps", False)):
            chosen = [lead.ps for lead in leads if lead.rising == rising]
            if not chosen:
                raise TwiceError(f"no output {'rose' if rising else 'fell'} in any evaluation")
            found[name] = min(chosen)
        found["unchanged_margin_v"] = min(figures.unchanged_v for figures in all_figures)
    found["rails_margin_v"] = min(figures.rails_v for figures in all_figures)
    found["rail_overshoot_mv"] = max(figures.overshoot_v for figures in all_figures) * 1000
    return found


# Command

def corner_from_environment():
    try:
        return bench.Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as error:
        raise TwiceError(f"{error.args[0]} is not set; give --netlist and --corner to run by hand") from None
    except ValueError as error:
        raise TwiceError(f"a corner setting is not a number ({error})") from None


def named_corner(name):
    corners = {corner.name: corner for corner in bench.corners()}
    if name not in corners:
        raise TwiceError(f"no corner {name} in {bench.LIMITS.name}")
    return corners[name]


def style_of(cell):
    if cell not in STYLES:
        raise TwiceError(f"no output style known for {cell}; the bench knows {', '.join(STYLES)}")
    return STYLES[cell]


def by_hand(arguments):
    """The cell, corner, header, netlist and work folder of a run on a schematic or netlist."""
    corner = named_corner(arguments.corner)
    source = Path(arguments.netlist)
    try:
        text = source.read_text()
    except OSError as error:
        raise TwiceError(f"cannot read the netlist {source} ({error.strerror})") from None
    cell = arguments.cell
    if not cell:
        match = re.search(r"(?im)^\.subckt\s+(\S+)", text)
        if not match:
            raise TwiceError(f"{source} holds no .subckt")
        cell = match.group(1)
    folder = Path(arguments.work or Path("build") / "twice" / source.stem / corner.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_lines(corner))
    netlist = folder / "netlist.spice"
    netlist.write_text(for_ngspice(text))
    return cell, corner, header, netlist, folder


def under_signoff(arguments):
    """The same from signoff's environment."""
    corner = corner_from_environment()
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise TwiceError(f"{name} is not set; give --netlist and --corner to run by hand")
        paths[name] = Path(os.environ[name]).resolve()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[name].is_file():
            raise TwiceError(f"{name} names {paths[name]}, which is missing")
    paths["SIGNOFF_DIR"].mkdir(parents=True, exist_ok=True)
    return arguments.cell, corner, paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"]


def report(cell, corner, run, figures):
    for lead in figures.leads:
        edge = "rises" if lead.rising else "falls"
        print(f"twice: {cell} at {corner.name}, {run}, evaluation {lead.evaluation}: {lead.output.upper()} {edge} "
              f"at {lead.output_ns:.4f} ns, DONE rises at {lead.done_ns:.4f} ns, lead {lead.ps:.1f} ps",
              file=sys.stderr, flush=True)


def measure(cell, corner, header, netlist, folder, runs=RUNS):
    """Simulate and analyse every run; return the figures of each and the core-seconds of each."""
    style = style_of(cell)
    ports = subckt_ports(netlist, cell)
    try:
        _, loads = bench.grid(corner.kit_liberty())
    except bench.BenchError as error:
        raise TwiceError(str(error)) from None
    loads = (min(loads), max(loads))
    phase = phase_ns(loads[1])
    all_figures, seconds = [], []
    for run in runs:
        name = f"run{run.number}"
        text = deck(cell, ports, header, netlist, corner.vdd, run, loads, phase, style == "latched", f"{name}.txt")
        seconds.append(simulate(text, folder, name))
        figures = analyse(read_wave(folder / f"{name}.txt"), corner.vdd, style)
        all_figures.append(figures)
        report(cell, corner, run.describe(), figures)
        print(f"twice: {cell} at {corner.name}, {run.describe()}: {seconds[-1]:.2f} core-s of ngspice",
              file=sys.stderr, flush=True)
    return all_figures, seconds


def chosen_runs(numbers):
    if not numbers:
        return RUNS
    unknown = sorted(set(numbers) - {run.number for run in RUNS})
    if unknown:
        raise TwiceError(f"no run {', '.join(map(str, unknown))}; the runs are 1 to {len(RUNS)}")
    return tuple(run for run in RUNS if run.number in numbers)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hullcheck.twice",
                                     description="Evaluate a dual-rail cell twice and time DONE against its outputs.")
    parser.add_argument("--cell", help="the cell (by hand, the first subcircuit of the netlist)")
    parser.add_argument("--netlist", help="run by hand on this schematic or netlist")
    parser.add_argument("--corner", help="by hand, a corner of the limits file (tt, ss)")
    parser.add_argument("--work", help="by hand, the work folder (build/twice/NETLIST/CORNER)")
    parser.add_argument("--wave", nargs="+", help="analyse these stored waveforms of --cell at --corner instead")
    parser.add_argument("--run", type=int, action="append",
                        help=f"only this run, 1 to {len(RUNS)} (repeatable); the figures are then those of the runs given")
    arguments = parser.parse_args(argv)
    try:
        if arguments.wave:
            if not (arguments.cell and arguments.corner):
                raise TwiceError("--wave needs --cell and --corner")
            cell, corner = arguments.cell, named_corner(arguments.corner)
            all_figures = []
            for path in arguments.wave:
                all_figures.append(analyse(read_wave(path), corner.vdd, style_of(cell)))
                report(cell, corner, Path(path).name, all_figures[-1])
        else:
            if arguments.netlist:
                if not arguments.corner:
                    raise TwiceError("--netlist needs --corner")
                cell, corner, header, netlist, folder = by_hand(arguments)
            else:
                if not arguments.cell:
                    raise TwiceError("--cell is needed under signoff")
                cell, corner, header, netlist, folder = under_signoff(arguments)
            all_figures, seconds = measure(cell, corner, header, netlist, folder, chosen_runs(arguments.run))
            print(f"twice: {cell} at {corner.name}: {len(seconds)} transients, {sum(seconds):.2f} core-s of ngspice",
                  file=sys.stderr, flush=True)
        found = summary(all_figures, style_of(cell))
    except (TwiceError, bench.BenchError) as error:
        print(f"twice: failed: {error}", file=sys.stderr, flush=True)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if name.endswith("_v") else f"{name} = {value:.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
