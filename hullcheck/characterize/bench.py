# Characterisation decks

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import logic
from .. import KitFileError, kit_file

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "hullcheck.limits.toml"
TEMPLATE = "TIMING_DELAY_7x7ds1"
SLEW_SPAN = 0.6                # a Liberty slew is 20 to 80 % of a straight ramp
SETTLE_NS = 1.5                # least quiet time after an input edge
SETTLE_NS_PER_PF = 40.0        # more for a larger load, enough for a four-high stack at ss
EDGE_NS_PER_PF = 15.0          # a rough output edge, which with the input ramp sets the largest time step
STEPS_PER_EDGE = 40
STEP_NS = (0.002, 0.05)        # least and most of the largest time step
LEAST_STEPS_PER_EDGE = 4       # a measured output edge must span at least these largest steps


class BenchError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def kit_liberty(self):
        """The kit's sg13g2_stdcell Liberty of the same process, voltage and temperature."""
        kind = {"tt": "typ", "ss": "slow", "ff": "fast"}.get(self.process)
        if kind is None:
            raise BenchError(f"corner {self.name}: no kit Liberty for process {self.process}")
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"m{-round(self.temp)}" if self.temp < 0 else f"{round(self.temp)}"
        try:
            return kit_file(f"the kit's Liberty of corner {self.name}", "libs.ref", "sg13g2_stdcell", "lib",
                            f"sg13g2_stdcell_{kind}_{volts}V_{temp}C.lib")
        except KitFileError as error:
            raise BenchError(str(error)) from None


def corners(path=LIMITS):
    """The specification's corners, from the locked limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: cannot read the corners ({error})") from None
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as error:
            raise BenchError(f"{path}: a corner lacks {error}") from None
    if not found:
        raise BenchError(f"{path}: no corner")
    return found


def grid(liberty_path):
    """The slew and load indices (ns, pF) of the kit's delay template, and its thresholds."""
    text = Path(liberty_path).read_text()
    match = re.search(r"lu_table_template\s*\(\s*" + TEMPLATE + r"\s*\)\s*\{(.*?)\}", text, re.S)
    if not match:
        raise BenchError(f"{liberty_path}: no template {TEMPLATE}")
    indices = re.findall(r'index_[12]\s*\(\s*"([^"]*)"\s*\)', match.group(1))
    if len(indices) != 2:
        raise BenchError(f"{liberty_path}: template {TEMPLATE} lacks an index")
    slews, loads = ([float(value) for value in index.split(",")] for index in indices)
    thresholds = {}
    for key in ("input_threshold_pct_rise", "output_threshold_pct_rise", "slew_lower_threshold_pct_rise",
                "slew_upper_threshold_pct_rise"):
        found = re.search(key + r"\s*:\s*([0-9.]+)", text)
        if not found:
            raise BenchError(f"{liberty_path}: no {key}")
        thresholds[key] = float(found.group(1))
    if thresholds != {"input_threshold_pct_rise": 50, "output_threshold_pct_rise": 50,
                      "slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80}:
        raise BenchError(f"{liberty_path}: thresholds {thresholds} are not the 50 % and 20 to 80 % of the benches")
    return slews, loads


@dataclass
class Point:
    """One transient: an arc driven up at t0 and down at t1, at one slew and load, with its largest step."""
    number: int
    arc: int
    slew: int
    load: int
    t0: float
    t1: float
    end: float
    step: float


def largest_step(ramp, load):
    """The largest time step (ns): a fortieth of the shorter of the input ramp and a rough output edge."""
    least, most = STEP_NS
    return round(max(least, min(most, min(ramp, EDGE_NS_PER_PF * load) / STEPS_PER_EDGE)), 4)


def plan(arcs, slews, loads):
    points = []
    for index, _ in enumerate(arcs):
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                ramp = slew / SLEW_SPAN
                settle = SETTLE_NS + SETTLE_NS_PER_PF * load + 2 * ramp
                t0 = 0.1
                t1 = round(t0 + ramp + settle, 4)
                end = round(t1 + ramp + settle, 4)
                points.append(Point(len(points), index, i, j, t0, t1, end, largest_step(ramp, load)))
    return points


def deck(cell, corner, netlist, arcs, slews, loads, leakage=True):
    """The ngspice deck of one cell at one corner: the arcs at every grid point, then every leakage state."""
    points = plan(arcs, slews, loads)
    vdd = corner.vdd
    lines = [f"* {cell.name} characterisation at {corner.name}",
             f".lib cornerMOSlv.lib mos_{corner.process}",
             f".include {netlist}",
             f".param vdd={vdd} slew=0.1 load=0.001 tr={{slew/{SLEW_SPAN}}} t0=0.1 t1=5",
             f".temp {corner.temp}",
             "Vdd VDD 0 {vdd}",
             "Vss VSS 0 0"]

    # Drive each input from a B source, which sets no breakpoints, through a 0 V source that measures
    # its charge. With the breakpoints of a PWL source at its ramp's ends, ngspice 45 stops with
    # 'Timestep too small' at some of the small largest steps below.
    for pin in cell.inputs:
        lines.append(f".param lo_{pin}=0 hi_{pin}=0")
        lines.append(f"B_{pin} {pin}_drive 0 V=pwl(time, 0, {{lo_{pin}}}, {{t0*1e-9}}, {{lo_{pin}}}, {{(t0+tr)*1e-9}}, "
                     f"{{hi_{pin}}}, {{t1*1e-9}}, {{hi_{pin}}}, {{(t1+tr)*1e-9}}, {{lo_{pin}}}, 1, {{lo_{pin}}})")
        lines.append(f"V_{pin} {pin} {pin}_drive 0")
    for output in cell.outputs:
        lines.append(f"C_{output} {output} 0 {{load*1e-12}}")
    lines.append(f"X1 {' '.join(cell.ports)} {cell.name}")
    lines += [".control", "set noaskquit", "set num_threads=1"]

    # transients
    for point in points:
        arc = arcs[point.arc]
        slew, load = slews[point.slew], loads[point.load]
        for pin in cell.inputs:
            if pin == arc.pin:
                low, high = 0, vdd
            else:
                low = high = vdd if arc.side[pin] else 0
            lines.append(f"alterparam lo_{pin}={low}")
            lines.append(f"alterparam hi_{pin}={high}")
        lines += [f"alterparam slew={slew}", f"alterparam load={load}", f"alterparam t1={point.t1}", "reset"]
        lines.append(f"tran {point.step}n {point.end}n 0 {point.step}n")
        lines.append(f"echo @point {point.number}")
        first = "FALL" if arc.sense == "negative_unate" else "RISE"
        second = "RISE" if first == "FALL" else "FALL"
        half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
        out = f"v({arc.output})"
        lines.append(f"meas tran d1 TRIG v({arc.pin}) VAL={half} RISE=1 TARG {out} VAL={half} {first}=1")
        lines.append(f"meas tran d2 TRIG v({arc.pin}) VAL={half} FALL=1 TARG {out} VAL={half} {second}=1")
        for name, edge in (("s1", first), ("s2", second)):
            start, stop = (high, low) if edge == "FALL" else (low, high)
            lines.append(f"meas tran {name} TRIG {out} VAL={start} {edge}=1 TARG {out} VAL={stop} {edge}=1")
        t0, t1, end = point.t0, point.t1, point.end
        lines.append(f"meas tran e1 INTEG i(Vdd) FROM={t0}n TO={t1}n")
        lines.append(f"meas tran e2 INTEG i(Vdd) FROM={t1}n TO={end}n")
        lines.append(f"meas tran q1 INTEG i(V_{arc.pin}) FROM={t0}n TO={t1}n")
        lines.append(f"meas tran q2 INTEG i(V_{arc.pin}) FROM={t1}n TO={end}n")
        lines.append(f"meas tran v1 FIND {out} AT={t1 - 0.001}n")
        lines.append(f"meas tran v2 FIND {out} AT={end - 0.001}n")

    # leakage in every input state
    for number, (values, _) in enumerate(logic.states(cell) if leakage else []):
        for pin in cell.inputs:
            level = vdd if values[pin] else 0
            lines.append(f"alterparam lo_{pin}={level}")
            lines.append(f"alterparam hi_{pin}={level}")
        lines += ["reset", "op", f"echo @leak {number}", "print i(Vdd)"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), points
