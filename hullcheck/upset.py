# Critical charge study

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import KitFileError, ToolError, ngspice_folder, sources
from .characterize import bench
from .report import ReportError, commit

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
NETLISTS = ROOT / "build" / "extracted"
GENERATOR = "python -m hullcheck.upset"
SUPPLIES = ("VDD", "VSS")
OUR_CELLS = ("hc_inv_1", "hc_nand4_1", "hc_aoi21_1")
KIT_GATES = ("sg13g2_inv_1", "sg13g2_nand4_1", "sg13g2_a21oi_1")
PAIR = "sg13g2_a22oi_1_inv_1"
PAIR_GATES = ("sg13g2_a22oi_1", "sg13g2_inv_1")
HAND = "hand_check"
LOAD_CELL = "hc_inv_1"
LOADS_PER_OUTPUT = 4

TRISE_PS = 5.0
TFALL_PS = 50.0
STRIKE_PS = 20.0
END_PS = 1200.0
MAX_STEP_PS = 2.0
CEILING_FC = 1000.0
FLOOR_FC = 0.1
STEP = 4.0
CLOSE = 1.02
LEAST_CAP_F = 0.5e-15
TRIES_PER_SEARCH = 60
BUDGET = 3000

# the SEE generator's own 20 ps / 500 ps pulse; its period must outlast the run or it never fires
SEE_TRISE_PS = 20.0
SEE_TFALL_PS = 500.0
SEE_END_PS = 4000.0
SEE_PERIOD_NS = 10.0

HAND_CAP_F = 10e-15
HAND_VDD = 1.2
HAND_TIE_OHM = 1e18

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_STRIKE = re.compile(rf"^@strike (\d+) ({_NUMBER}) ({_NUMBER}) (\d+) (found|above|below)$")
_QUIET = re.compile(rf"^@quiet (\d+)((?: {_NUMBER} {_NUMBER})+)$")


class UpsetError(Exception):
    pass


# Netlists

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: str

    @property
    def kind(self):
        if "nmos" in self.model:
            return "n"
        if "pmos" in self.model:
            return "p"
        raise UpsetError(f"device {self.name}: model {self.model} is neither NMOS nor PMOS")


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)       # (name, net, net, farads)
    other: list = field(default_factory=list)            # lines kept as they are, nets unmapped


def spice_value(text):
    try:
        return sources.spice_value(text)
    except sources.SourceError as error:
        raise UpsetError(str(error)) from None


def read_subckt(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise UpsetError(f"no netlist {path}; run signoff extract first")
    lines = sources.spice_lines(path)
    found = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and found is None and (name is None or words[1] == name):
            found = Subckt(words[1], words[2:])
        elif found is None:
            continue
        elif head == ".ends":
            return found
        elif head[0] == "x" and len(words) >= 6 and words[5].startswith("sg13_"):
            found.devices.append(Device(words[0], *words[1:6], " ".join(words[6:])))
        elif head[0] == "c" and len(words) >= 4:
            found.capacitors.append((words[0], words[1], words[2], spice_value(words[3])))
        elif head[0] in "rc":
            found.other.append(words)
        else:
            raise UpsetError(f"{path}: cannot flatten the line '{line.strip()}'")
    raise UpsetError(f"{path}: no complete .subckt {name or ''}".rstrip())


# Circuits under study

@dataclass
class Strike:
    node: str
    direction: str          # n draws charge out of the node to VSS, p drives it in from VDD
    state: int
    states: list
    start_fc: float


@dataclass
class Circuit:
    name: str
    inputs: list
    outputs: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    other: list = field(default_factory=list)
    loaded: bool = True
    nearest: str = ""
    strikes: list = field(default_factory=list)
    groups: dict = field(default_factory=dict)       # node: list of merged state lists
    held: dict = field(default_factory=dict)         # levels of a circuit without devices
    vdd: float = 0.0                                 # its own supply, else the corner's

    def state_count(self):
        return 2 ** len(self.inputs)

    def state_values(self, number):
        count = len(self.inputs)
        return {pin: (number >> (count - 1 - index)) & 1 for index, pin in enumerate(self.inputs)}

    def state_name(self, number):
        values = self.state_values(number)
        return " ".join(f"{pin}={values[pin]}" for pin in self.inputs) or "-"

    def net_capacitance(self, net):
        return sum(value for _, first, second, value in self.capacitors if net in (first, second))


def flatten(subckt, prefix, connections):
    """Devices and capacitors of a subcircuit with its nets renamed; ports follow connections."""
    def net(name):
        if name in SUPPLIES:
            return name
        return connections.get(name, f"{prefix}{name}")
    devices = [Device(f"X{prefix}{device.name[1:]}", net(device.drain), net(device.gate), net(device.source),
                      net(device.body), device.model, device.params) for device in subckt.devices]
    capacitors = [(f"C{prefix}{name[1:]}", net(first), net(second), value)
                  for name, first, second, value in subckt.capacitors]
    if subckt.other:
        raise UpsetError(f"{subckt.name}: holds elements other than devices and capacitors")
    return devices, capacitors


def project_cell(name, netlists, override=None):
    source = CELLS / f"{name}.toml"
    try:
        data = tomllib.loads(source.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise UpsetError(f"{source}: cannot read the cell ({error})") from None
    subckt = read_subckt(override or Path(netlists) / f"{name}.spice", name)
    devices, capacitors = flatten(subckt, "", {port: port for port in subckt.ports})
    return Circuit(name, list(data["inputs"]), list(data["outputs"]), devices, capacitors,
                   nearest=data.get("nearest_kit", ""))


def kit_gate(name, netlists, override=None):
    subckt = read_subckt(override or Path(netlists) / "kit" / f"{name}.spice", name)
    inputs = [port for port in subckt.ports if port not in SUPPLIES + ("Y",)]
    if "Y" not in subckt.ports:
        raise UpsetError(f"{name}: no port Y")
    devices, capacitors = flatten(subckt, "", {port: port for port in subckt.ports})
    return Circuit(name, inputs, ["Y"], devices, capacitors)


def kit_pair(netlists):
    """The AO22 reference: sg13g2_a22oi_1 driving sg13g2_inv_1, with the load on the inverter."""
    first = read_subckt(Path(netlists) / "kit" / f"{PAIR_GATES[0]}.spice", PAIR_GATES[0])
    second = read_subckt(Path(netlists) / "kit" / f"{PAIR_GATES[1]}.spice", PAIR_GATES[1])
    inputs = [port for port in first.ports if port not in SUPPLIES + ("Y",)]
    devices, capacitors = flatten(first, "u1_", {pin: pin for pin in inputs})
    more_devices, more_capacitors = flatten(second, "u2_", {"A": "u1_Y", "Y": "Y"})
    return Circuit(PAIR, inputs, ["Y"], devices + more_devices, capacitors + more_capacitors)


def hand_circuit(direction="n"):
    """An ideal 10 fF capacitor with no restoring device and no load, holding 1 and struck out of the node
    (direction n, the study's figure), or holding 0 and struck into it (direction p)."""
    # A 1e18 ohm tie to the held rail gives ngspice its DC point and moves less than 1e-27 C in a run.
    held, rail = (1, "VDD") if direction == "n" else (0, "VSS")
    circuit = Circuit(HAND, [], ["X"], capacitors=[("Chold", "X", "VSS", HAND_CAP_F)],
                      other=[["Rtie", "X", rail, f"{HAND_TIE_OHM:g}"]], loaded=False, held={"X": held},
                      vdd=HAND_VDD)
    circuit.groups = {"X": [[0]]}
    circuit.strikes = [Strike("X", direction, 0, [0], HAND_CAP_F * 1e15 * HAND_VDD / 2)]
    return circuit


def pseudo_cell(name, path, node, vdd):
    """A test circuit of capacitors and resistors read from a netlist, whose node holds 1 and is struck with
    the charge drawn out."""
    subckt = read_subckt(path, name)
    if subckt.devices:
        raise UpsetError(f"{path}: a pseudo-cell must hold no devices")
    circuit = Circuit(name, [], [node], capacitors=subckt.capacitors, other=subckt.other, loaded=False,
                      held={node: 1})
    circuit.groups = {node: [[0]]}
    capacitance = max(circuit.net_capacitance(node), LEAST_CAP_F)
    circuit.strikes = [Strike(node, "n", 0, [0], capacitance * 1e15 * vdd / 2)]
    return circuit


def supply(circuit, corner):
    return circuit.vdd or corner.vdd


# Logic levels

def levels(circuit, number):
    """The DC level of every net in one input state, by switch-level evaluation: 1, 0 or None (floating)."""
    fixed = {"VDD": 1, "VSS": 0, **circuit.state_values(number)}
    if circuit.held:
        return {**fixed, **circuit.held}
    known = dict(fixed)
    for _ in range(len(circuit.devices) + 2):
        parent = {}

        def root(net):
            while parent.get(net, net) != net:
                net = parent[net]
            return net

        for device in circuit.devices:
            if conducts(device, known):
                parent[root(device.drain)] = root(device.source)
        groups = {}
        nets = {net for device in circuit.devices for net in (device.drain, device.gate, device.source)}
        for net in nets | set(fixed):
            groups.setdefault(root(net), []).append(net)
        found = dict(fixed)
        for members in groups.values():
            driven = {fixed[net] for net in members if net in fixed}
            if len(driven) > 1:
                raise UpsetError(f"{circuit.name}: VDD and VSS meet in state {circuit.state_name(number)}")
            if driven:
                for net in members:
                    found[net] = next(iter(driven))
        if found == known:
            return known
        known = found
    raise UpsetError(f"{circuit.name}: the levels of state {circuit.state_name(number)} do not settle")


def conducts(device, known):
    level = known.get(device.gate)
    if level is None:
        return False
    return level == (1 if device.kind == "n" else 0)


def stage(circuit, node):
    """The devices channel-connected to a node: reached through sources and drains, never through a
    supply. Their gates decide how the node is driven, so states that switch them alike are merged."""
    nets, found, frontier = {node}, [], [node]
    while frontier:
        net = frontier.pop()
        for device in circuit.devices:
            if net not in (device.drain, device.source) or device in found:
                continue
            found.append(device)
            for other in (device.drain, device.source):
                if other not in SUPPLIES and other not in nets:
                    nets.add(other)
                    frontier.append(other)
    return found


def plan(circuit, vdd):
    """Struck nodes, their directions and merged input states."""
    touching = {}
    for device in circuit.devices:
        for net in (device.drain, device.source):
            if net not in SUPPLIES:
                touching.setdefault(net, [])
                if device not in touching[net]:
                    touching[net].append(device)
    states = [levels(circuit, number) for number in range(circuit.state_count())]
    for number, known in enumerate(states):
        for output in circuit.outputs:
            if known.get(output) is None:
                raise UpsetError(f"{circuit.name}: output {output} floats in state {circuit.state_name(number)}")
    circuit.strikes, circuit.groups = [], {}
    for node in sorted(touching):
        devices = stage(circuit, node)
        merged = {}
        for number, known in enumerate(states):
            gates = [known.get(device.gate) for device in devices]
            if None in gates:
                raise UpsetError(f"{circuit.name}: a gate next to {node} floats in state "
                                 f"{circuit.state_name(number)}")
            merged.setdefault(tuple(conducts(device, known) for device in devices), []).append(number)
        groups = list(merged.values())
        circuit.groups[node] = groups
        directions = [kind for kind in ("n", "p") if any(device.kind == kind for device in touching[node])]
        capacitance = max(circuit.net_capacitance(node), LEAST_CAP_F)
        for group in groups:
            for direction in directions:
                circuit.strikes.append(Strike(node, direction, group[0], group, capacitance * 1e15 * vdd / 2))

    # number the searches in the order that the deck runs them
    circuit.strikes.sort(key=lambda strike: strike.state)
    return states


# Decks

def header(corner, signoff_header=None):
    if signoff_header:
        return [f".include {signoff_header}"]
    return [f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}"]


def pulse(control, tau_fall, tau_rise):
    late = f"max(time-{STRIKE_PS}e-12,0)"
    return (f"v({control})*1e-15/{(tau_fall - tau_rise) * 1e-12:.6g}*"
            f"(exp(-{late}/{tau_fall}e-12)-exp(-{late}/{tau_rise}e-12))")


def circuit_lines(circuit, corner, load_netlist, signoff_header=None):
    lines = [f"* {circuit.name} critical charge at {corner.name}"] + header(corner, signoff_header)
    if circuit.loaded:
        lines.append(f".include {load_netlist}")
    lines += [f"Vdd VDD 0 {supply(circuit, corner):g}", "Vss VSS 0 0"]
    lines += [f"V_{pin} {pin} 0 0" for pin in circuit.inputs]
    for device in circuit.devices:
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
                     f"{device.params}")
    lines += [f"{name} {first} {second} {value:g}" for name, first, second, value in circuit.capacitors]
    lines += [" ".join(words) for words in circuit.other]
    if circuit.loaded:
        ports = read_subckt(load_netlist, LOAD_CELL).ports
        for output in circuit.outputs:
            for index in range(LOADS_PER_OUTPUT):
                nets = {"A": output, "Y": f"ld_{output}_{index}", "VDD": "VDD", "VSS": "VSS"}
                lines.append(f"XL_{output}_{index} {' '.join(nets[port] for port in ports)} {LOAD_CELL}")
    return lines


def sources_of(circuit):
    """One control source and B-source a struck node and direction."""
    names, lines = {}, []
    for strike in circuit.strikes:
        key = (strike.node, strike.direction)
        if key in names:
            continue
        control = f"ctl_{len(names)}"
        names[key] = control
        ends = f"{strike.node} VSS" if strike.direction == "n" else f"VDD {strike.node}"
        lines += [f"V{control} {control} 0 0", f"B{control} {ends} I={pulse(control, TFALL_PS, TRISE_PS)}"]
    return names, lines


def upset_test(circuit, known, vdd):
    terms = []
    for output in circuit.outputs:
        if known[output]:
            terms.append(f"(vecmin(v({output})) lt {vdd / 2:g})")
        else:
            terms.append(f"(vecmax(v({output})) gt {vdd / 2:g})")
    return " or ".join(terms)


def search_lines(index, total, circuit, corner, strike, setter, test, analysis):
    """The .control search of one strike; setter gives the lines that apply charge q."""
    where = f"{circuit.name} {strike.node} {strike.direction} [{circuit.state_name(strike.state)}]"
    attempt = setter + [analysis, f"let up = {test}", "let tries = tries + 1", "let done = done + 1",
                        "destroy all"]
    lines = [f"* strike {index}: {where}", "let tries = 0", "let lo = 0", "let hi = 0", f"let q = {CEILING_FC:g}"]
    lines += attempt
    lines += ["if up eq 0",
              f"  echo @strike {index} 0 {CEILING_FC:g} $&tries above",
              "else",
              f"  let hi = {CEILING_FC:g}",
              f"  let q = {strike.start_fc:.6g}",
              f"  if q ge {CEILING_FC:g}",
              f"    let q = {CEILING_FC / STEP:g}",
              "  end",
              "  let searching = 1",
              f"  while searching and (tries lt {TRIES_PER_SEARCH})"]
    lines += ["    " + line for line in attempt]
    lines += ["    if up",
              "      let hi = q",
              "    else",
              "      let lo = q",
              "    end",
              "    if lo eq 0",
              f"      if hi le {FLOOR_FC:g}",
              "        let searching = 0",
              "      else",
              f"        let q = hi / {STEP:g}",
              f"        if q lt {FLOOR_FC:g}",
              f"          let q = {FLOOR_FC:g}",
              "        end",
              "      end",
              f"    else",
              f"      if hi / lo le {CLOSE:g}",
              "        let searching = 0",
              f"      else",
              f"        if lo * {STEP:g} lt hi",
              f"          let q = lo * {STEP:g}",
              "        else",
              "          let q = sqrt(lo * hi)",
              "        end",
              "      end",
              "    end",
              "  end",
              "  if lo eq 0",
              f"    echo @strike {index} $&lo $&hi $&tries below",
              "  else",
              f"    echo @strike {index} $&lo $&hi $&tries found",
              "  end",
              "end",
              f"echo upset: {corner.name} {where}: search {index + 1} of {total} ended after $&tries transients"]
    return lines


def deck(circuit, corner, load_netlist, signoff_header=None):
    """The one deck of a circuit and corner: a run without charge in each state, then every search."""
    states = [levels(circuit, number) for number in range(circuit.state_count())]
    names, source_lines = sources_of(circuit)
    lines = circuit_lines(circuit, corner, load_netlist, signoff_header) + source_lines
    analysis = f"tran 1p {END_PS:g}p 0 {MAX_STEP_PS:g}p"
    lines += [".control", "set noaskquit", "let done = 0", "let tries = 0", "let lo = 0", "let hi = 0",
              "let q = 0", "let up = 0", "let searching = 0"]
    by_state = {}
    for index, strike in enumerate(circuit.strikes):
        by_state.setdefault(strike.state, []).append(index)
    for state in sorted(by_state):
        values = circuit.state_values(state)
        high = supply(circuit, corner)
        lines += [f"alter V_{pin} dc = {high if values[pin] else 0:g}" for pin in circuit.inputs]
        lines += [analysis]
        lines += [f"let low_{output} = vecmin(v({output}))" for output in circuit.outputs]
        lines += [f"let high_{output} = vecmax(v({output}))" for output in circuit.outputs]
        extremes = " ".join(f"$&low_{output} $&high_{output}" for output in circuit.outputs)
        lines += [f"echo @quiet {state} {extremes}", "let done = done + 1", "destroy all"]
        test = upset_test(circuit, states[state], supply(circuit, corner))
        for index in by_state[state]:
            strike = circuit.strikes[index]
            control = names[(strike.node, strike.direction)]
            setter = [f"alter V{control} dc = q"]
            lines += search_lines(index, len(circuit.strikes), circuit, corner, strike, setter, test, analysis)
            lines.append(f"alter V{control} dc = 0")
    lines += ["echo @transients $&done", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def see_deck(circuit, corner, load_netlist, strike, signoff_header=None):
    """One search on one node with ngspice's SEE generator in place of the B-sources."""
    states = [levels(circuit, number) for number in range(circuit.state_count())]
    lines = circuit_lines(circuit, corner, load_netlist, signoff_header)
    ends = f"{strike.node} VSS" if strike.direction == "n" else f"VDD {strike.node}"
    charge_s = (SEE_TFALL_PS - SEE_TRISE_PS) * 1e-12
    lines += [".param qsee=0",
              f"aseegen NULL see_monitor [%id({ends})] seemodel",
              f".model seemodel seegen(tdelay={STRIKE_PS:g}p trise={SEE_TRISE_PS:g}p tfall={SEE_TFALL_PS:g}p "
              f"tperiod={SEE_PERIOD_NS:g}n inull={{qsee*1e-15/{charge_s:.6g}}})",
              ".control", "set noaskquit", "let done = 0", "let tries = 0", "let lo = 0", "let hi = 0", "let q = 0",
              "let up = 0", "let searching = 0"]
    values = circuit.state_values(strike.state)
    pins = [f"alter V_{pin} dc = {supply(circuit, corner) if values[pin] else 0:g}" for pin in circuit.inputs]
    # alterparam and reset rebuild the circuit and its sources, so the input levels follow each reset
    setter = ["alterparam qsee = $&q", "reset"] + pins
    # seegen takes inull = 0 as unset and fires its default 200 uA pulse, so the quiet run carries 1e-9 fC
    lines += ["alterparam qsee = 1e-9", "reset"] + pins
    analysis = f"tran 1p {SEE_END_PS:g}p 0 {MAX_STEP_PS:g}p"
    lines += [analysis]
    lines += [f"let low_{output} = vecmin(v({output}))" for output in circuit.outputs]
    lines += [f"let high_{output} = vecmax(v({output}))" for output in circuit.outputs]
    extremes = " ".join(f"$&low_{output} $&high_{output}" for output in circuit.outputs)
    lines += [f"echo @quiet {strike.state} {extremes}", "let done = done + 1", "destroy all"]
    test = upset_test(circuit, states[strike.state], supply(circuit, corner))
    lines += search_lines(0, 1, circuit, corner, strike, setter, test, analysis)
    lines += ["echo @transients $&done", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# Runs

@dataclass
class Result:
    circuit: str
    corner: str
    searches: list            # dicts, one a strike
    transients: int
    seconds: float


def parse(text, circuit, vdd, states, strikes, name):
    """The searches and transient count of one ngspice output; a line missing or unread is an error."""
    found, quiet, transients = {}, set(), None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("@"):
            if re.match(r"(?i)^(error|.*\berror:)", line) or "Timestep too small" in line:
                raise UpsetError(f"{name}: ngspice error on output line {number}: '{line}'")
            continue
        if line.startswith("@strike"):
            match = _STRIKE.match(line)
            if not match:
                raise UpsetError(f"{name}: cannot read output line {number}: '{line}'")
            index = int(match.group(1))
            if index >= len(strikes) or index in found:
                raise UpsetError(f"{name}: unexpected search {index} on output line {number}")
            found[index] = (float(match.group(2)), float(match.group(3)), int(match.group(4)), match.group(5))
        elif line.startswith("@quiet"):
            match = _QUIET.match(line)
            if not match:
                raise UpsetError(f"{name}: cannot read output line {number}: '{line}'")
            state = int(match.group(1))
            values = [float(value) for value in match.group(2).split()]
            if len(values) != 2 * len(circuit.outputs):
                raise UpsetError(f"{name}: output line {number} has {len(values)} values")
            for position, output in enumerate(circuit.outputs):
                low, high = values[2 * position: 2 * position + 2]
                expected = states[state][output]
                if (expected and low <= vdd / 2) or (not expected and high >= vdd / 2):
                    raise UpsetError(f"{name}: without charge, {output} does not keep level {expected} in state "
                                     f"{circuit.state_name(state)} ({low:.3f} to {high:.3f} V)")
            quiet.add(state)
        elif line.startswith("@transients"):
            match = re.fullmatch(r"@transients (\d+)", line)
            if not match:
                raise UpsetError(f"{name}: cannot read output line {number}: '{line}'")
            transients = int(match.group(1))
        else:
            raise UpsetError(f"{name}: cannot read output line {number}: '{line}'")
    missing = [index for index in range(len(strikes)) if index not in found]
    if missing:
        raise UpsetError(f"{name}: {len(missing)} of {len(strikes)} searches printed no result "
                         f"(the first is search {missing[0]})")
    unchecked = {strike.state for strike in strikes} - quiet
    if unchecked:
        raise UpsetError(f"{name}: no run without charge in state {circuit.state_name(min(unchecked))}")
    if transients is None:
        raise UpsetError(f"{name}: no transient count; ngspice stopped early")
    searches = []
    for index, strike in enumerate(strikes):
        low, high, tries, status = found[index]
        if status == "below":
            raise UpsetError(f"{name}: {strike.node} upsets at {FLOOR_FC:g} fC ({strike.direction}, state "
                             f"{circuit.state_name(strike.state)}), below {FLOOR_FC:g} fC")
        if status == "found" and not (low > 0 and high / low <= CLOSE * 1.0001):
            raise UpsetError(f"{name}: search {index} ended without a bracket ({low:g} to {high:g} fC)")
        searches.append({"cell": circuit.name, "node": strike.node, "direction": strike.direction,
                         "state": circuit.state_name(strike.state),
                         "states": [circuit.state_name(number) for number in strike.states],
                         "charge_fc": high if status == "found" else f">{CEILING_FC:g}",
                         "transients": tries})
    return searches, transients


def simulate(text, folder, name):
    """Run one deck with one ngspice thread; return its stdout and core-seconds. Progress lines are passed on."""
    folder = Path(folder)
    try:
        environment = ngspice_folder(folder)
    except (KitFileError, ToolError) as error:
        raise UpsetError(str(error)) from None
    (folder / "deck.sp").write_text(text)
    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, env=environment)
    captured = []
    for line in process.stdout:
        captured.append(line)
        if line.startswith("upset: "):
            print(line.rstrip(), file=sys.stderr, flush=True)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = "".join(captured)
    (folder / "deck.out").write_text(text)
    if process.returncode != 0:
        raise UpsetError(f"{name}: ngspice exited {process.returncode} (see {folder / 'deck.out'})")
    return text, usage.ru_utime + usage.ru_stime


def run_circuit(circuit, corner, folder, load_netlist, signoff_header=None):
    states = [levels(circuit, number) for number in range(circuit.state_count())]
    name = f"{circuit.name} at {corner.name}"
    text, seconds = simulate(deck(circuit, corner, load_netlist, signoff_header), folder, name)
    searches, transients = parse(text, circuit, supply(circuit, corner), states, circuit.strikes, name)
    return Result(circuit.name, corner.name, searches, transients, seconds)


def run_see(circuit, corner, folder, load_netlist, strike, signoff_header=None):
    states = [levels(circuit, number) for number in range(circuit.state_count())]
    name = f"{circuit.name} at {corner.name} (SEE generator)"
    text, seconds = simulate(see_deck(circuit, corner, load_netlist, strike, signoff_header), folder, name)
    searches, transients = parse(text, circuit, supply(circuit, corner), states, [strike], name)
    return searches[0], transients, seconds


def charge_key(search):
    charge = search["charge_fc"]
    return charge if isinstance(charge, float) else math.inf


def least(searches):
    """The search of least critical charge; any above the ceiling counts as infinite."""
    if not searches:
        raise UpsetError("no search to take the least of")
    return min(searches, key=charge_key)


def print_groups(circuit):
    for node, groups in circuit.groups.items():
        listed = "; ".join(",".join(circuit.state_name(number).replace(" ", "") for number in group)
                           for group in groups)
        print(f"upset: {circuit.name} {node}: {len(groups)} merged states: {listed}", file=sys.stderr, flush=True)


# Study

def build_circuits(names, corner, netlists, override=None):
    circuits = []
    for name in names:
        own = override if override and subckt_in(override, name) else None
        if name == HAND:
            circuit = hand_circuit()
        elif name == PAIR:
            circuit = kit_pair(netlists)
        elif name.startswith("sg13g2_"):
            circuit = kit_gate(name, netlists, own)
        else:
            circuit = project_cell(name, netlists, own)
        if name != HAND:
            plan(circuit, corner.vdd)
        circuits.append(circuit)
    return circuits


def subckt_in(path, name):
    try:
        return re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s", Path(path).read_text()) is not None
    except OSError:
        return False


def study(circuits, corner, work, netlists, signoff_header=None, jobs=None, see=True):
    """Every circuit in its own ngspice process, then the SEE generator on the least node of each."""
    load_netlist = (Path(netlists) / f"{LOAD_CELL}.spice").resolve()
    if any(circuit.loaded for circuit in circuits) and not load_netlist.is_file():
        raise UpsetError(f"no netlist {load_netlist} for the load; run signoff extract first")
    for circuit in circuits:
        print_groups(circuit)
    jobs = jobs or len(os.sched_getaffinity(0))
    order = sorted(circuits, key=lambda circuit: -len(circuit.strikes))
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(order)))) as pool:
        results = list(pool.map(lambda circuit: run_circuit(circuit, corner, Path(work) / circuit.name,
                                                            load_netlist, signoff_header), order))
    by_name = {result.circuit: result for result in results}
    found = {"corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
             "results": [], "see": {}, "transients": 0, "core_seconds": 0.0}
    for circuit in circuits:
        result = by_name[circuit.name]
        found["results"] += result.searches
        found["transients"] += result.transients
        found["core_seconds"] += result.seconds

    # SEE generator on each least node
    if see:
        def one(circuit):
            result = by_name[circuit.name]
            chosen = least(result.searches)
            if not isinstance(chosen["charge_fc"], float):
                return circuit.name, None, 0, 0.0
            index = result.searches.index(chosen)
            strike = circuit.strikes[index]
            search, transients, seconds = run_see(circuit, corner, Path(work) / circuit.name / "see", load_netlist,
                                                  strike, signoff_header)
            return circuit.name, search, transients, seconds

        chosen = [circuit for circuit in circuits if circuit.name != HAND]
        with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(chosen) or 1))) as pool:
            for name, search, transients, seconds in pool.map(one, chosen):
                if search is not None:
                    found["see"][name] = search
                found["transients"] += transients
                found["core_seconds"] += seconds
    return found


def figures(found, names):
    values = {}
    by_cell = {}
    for search in found["results"]:
        by_cell.setdefault(search["cell"], []).append(search)
    if HAND in by_cell:
        values["hand_check_fc"] = by_cell[HAND][0]["charge_fc"]
    ours = [search for name in OUR_CELLS if name in by_cell for search in by_cell[name]]
    if ours:
        values["least_fc"] = least(ours)["charge_fc"]
    for name in names:
        if name != HAND and name in by_cell:
            values[f"least_{name}_fc"] = least(by_cell[name])["charge_fc"]
    for name, nearest in nearest_gates().items():
        mine, theirs = values.get(f"least_{name}_fc"), values.get(f"least_{nearest}_fc")
        if isinstance(mine, float) and isinstance(theirs, float):
            values[f"ratio_{name}"] = mine / theirs
    for name, search in found["see"].items():
        values[f"see_{name}_fc"] = search["charge_fc"]
    values["transients"] = found["transients"]
    if found["transients"]:
        values["core_s_per_transient"] = found["core_seconds"] / found["transients"]
    return values


def nearest_gates():
    gates = {}
    for name in OUR_CELLS:
        try:
            gates[name] = tomllib.loads((CELLS / f"{name}.toml").read_text())["nearest_kit"]
        except (OSError, KeyError, tomllib.TOMLDecodeError):
            continue
    return gates


def print_figures(values):
    for name, value in values.items():
        if isinstance(value, float):
            print(f"{name} = {value:.4g}")
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value}")
    sys.stdout.flush()


# Report

def fc_text(value):
    return f"{value:.3g}" if isinstance(value, float) else f"above {CEILING_FC:g}"


def write_report(path, json_paths, run_name):
    studies = []
    for json_path in json_paths:
        try:
            studies.append(json.loads(Path(json_path).read_text()))
        except (OSError, json.JSONDecodeError) as error:
            raise UpsetError(f"{json_path}: cannot read the study ({error})") from None
    corners = [item["corner"] for item in studies]
    runs = sorted({item.get("commit") for item in studies if item.get("commit")}) or [run_name]
    command = f"{GENERATOR} --report {path} --json {' '.join(str(name) for name in json_paths)}"
    lines = [f"Generated by `{command}` from the study of commit {', '.join(runs)}; do not edit.", "",
             "# Critical charge", "",
             "A particle strike is modelled as a double-exponential current, "
             f"I(t) = I0 (exp(-t/{TFALL_PS:g} ps) - exp(-t/{TRISE_PS:g} ps)), which carries Q = I0 "
             f"({TFALL_PS:g} ps - {TRISE_PS:g} ps). It is injected after the cell has settled, at every net of the "
             "extracted netlist that touches a source or drain, except VDD and VSS. A net on NMOS diffusion loses "
             "the charge to VSS and a net on PMOS diffusion gains it from VDD. A net on both is struck each way "
             "in turn. Every output drives the inputs of four hc_inv_1.", "",
             "An upset is any output crossing VDD/2 from its settled side. The search starts at C VDD/2, where C "
             "is the extracted wiring capacitance of the net but at least "
             f"{LEAST_CAP_F * 1e15:g} fF, and steps by a factor of {STEP:g} to a bracket. The bracket is then "
             f"bisected on a log scale to within {(CLOSE - 1) * 100:g} %, and its upper end is reported. "
             f"A node that does not upset at {CEILING_FC:g} fC is reported as above it. "
             f"An upset at {FLOOR_FC:g} fC fails the study.", ""]
    conditions = ", ".join(f"{item['corner']} ({item['vdd']:g} V, {item['temp']:g} C)" for item in studies)
    lines += [f"The corners are {conditions}.", ""]

    # least values and ratios
    cells = []
    for item in studies:
        for search in item["results"]:
            if search["cell"] not in cells and search["cell"] != HAND:
                cells.append(search["cell"])
    lines += ["## Least critical charge", "", "| Cell | " + " | ".join(f"{name} (fC)" for name in corners) +
              " | Nearest kit gate | " + " | ".join(f"Ratio {name}" for name in corners) + " |",
              "|---" * (2 + 2 * len(corners)) + "|"]
    nearest = nearest_gates()
    for cell in cells:
        row = [cell]
        leasts = []
        for item in studies:
            searches = [search for search in item["results"] if search["cell"] == cell]
            leasts.append(least(searches)["charge_fc"] if searches else None)
            row.append(fc_text(leasts[-1]) if searches else "-")
        row.append(nearest.get(cell, "-"))
        for item in studies:
            ratio = None
            if cell in nearest:
                mine = [search for search in item["results"] if search["cell"] == cell]
                theirs = [search for search in item["results"] if search["cell"] == nearest[cell]]
                if mine and theirs:
                    low, reference = least(mine)["charge_fc"], least(theirs)["charge_fc"]
                    if isinstance(low, float) and isinstance(reference, float):
                        ratio = low / reference
            row.append(f"{ratio:.2f}" if ratio is not None else "-")
        lines.append("| " + " | ".join(row) + " |")
    lines += ["", f"Each value is known to within {(CLOSE - 1) * 100:g} %, so a ratio between "
              f"{1 / CLOSE:.2f} and {CLOSE:.2f} does not tell the cell from its kit gate.", "",
              f"{PAIR} is sg13g2_a22oi_1 driving sg13g2_inv_1, the AO22 reference for later cells. "
              "The inner nets of the AOI carry the prefix u1_, and u1_Y drives the inverter.", ""]

    # hand check
    hands = [(item["corner"], search["charge_fc"]) for item in studies for search in item["results"]
             if search["cell"] == HAND]
    if hands:
        lines += ["## Hand check", "",
                  f"An ideal {HAND_CAP_F * 1e15:g} fF capacitor holding 1 at {HAND_VDD:g} V at every corner, "
                  f"with no restoring device, must upset at C VDD / 2 = {HAND_CAP_F * 1e15 * HAND_VDD / 2:.1f} fC. "
                  "A 1e18 ohm tie to VDD gives ngspice its DC point.", "",
                  "| Corner | Found (fC) |", "|---|---|"]
        lines += [f"| {corner} | {value:.2f} |" for corner, value in hands]
        lines.append("")

    # SEE generator
    if any(item.get("see") for item in studies):
        lines += ["## ngspice SEE generator", "",
                  f"The least node of each cell is searched again with ngspice's own seegen source "
                  f"({SEE_TRISE_PS:g} ps rise, {SEE_TFALL_PS:g} ps fall), in the same state and direction. "
                  "Its slower pulse gives the restoring devices time to remove much of the charge while it flows, "
                  "so its values are several times higher.", "",
                  "| Cell | Node | Direction | State | " + " | ".join(f"{name} (fC)" for name in corners) + " |",
                  "|---" * (4 + len(corners)) + "|"]
        seen = []
        for item in studies:
            for cell, search in item.get("see", {}).items():
                if cell not in seen:
                    seen.append(cell)
        for cell in seen:
            first = next(item["see"][cell] for item in studies if cell in item.get("see", {}))
            row = [cell, first["node"], first["direction"], first["state"]]
            for item in studies:
                search = item.get("see", {}).get(cell)
                row.append(f"{fc_text(search['charge_fc'])} ({search['node']})" if search and
                           search["node"] != first["node"] else fc_text(search["charge_fc"]) if search else "-")
            lines.append("| " + " | ".join(row) + " |")
        lines.append("")

    # every search
    lines += ["## Every node", "",
              "States that switch the devices channel-connected to the node alike are merged, and the first "
              "state of each group is simulated, because the node is driven alike in every state of a group.", "",
              "| Cell | Node | Direction | State | Merged | " + " | ".join(f"{name} (fC)" for name in corners) + " |",
              "|---" * (5 + len(corners)) + "|"]
    keys = []
    values = {}
    for item in studies:
        for search in item["results"]:
            if search["cell"] == HAND:
                continue
            key = (search["cell"], search["node"], search["direction"], search["state"])
            if key not in values:
                keys.append(key)
                values[key] = {"merged": len(search["states"])}
            values[key][item["corner"]] = search["charge_fc"]
    for key in keys:
        row = list(key) + [str(values[key]["merged"])]
        row += [fc_text(values[key][name]) if name in values[key] else "-" for name in corners]
        lines.append("| " + " | ".join(row) + " |")
    lines.append("")

    # cost
    lines += ["## Cost", "", "| Corner | Transients | Core-seconds a transient |", "|---|---|---|"]
    for item in studies:
        each = item["core_seconds"] / item["transients"] if item["transients"] else 0.0
        lines.append(f"| {item['corner']} | {item['transients']} | {each:.3f} |")
    lines.append("")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


# Command

def corner_from_environment():
    name = os.environ["SIGNOFF_CORNER"]
    known = {corner.name: corner for corner in bench.corners()}
    process = os.environ.get("SIGNOFF_PROCESS") or (known[name].process if name in known else None)
    if not process:
        raise UpsetError(f"corner {name}: SIGNOFF_PROCESS is not set and the limits file does not name it")
    try:
        return bench.Corner(name, process, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as error:
        raise UpsetError(f"{error.args[0]} is not set") from None
    except ValueError as error:
        raise UpsetError(f"a corner setting is not a number ({error})") from None


def default_names():
    return [HAND, *OUR_CELLS, *KIT_GATES, PAIR]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--corner")
    parser.add_argument("--cells", help="comma-separated; the default is every cell, kit gate and the hand check")
    parser.add_argument("--work")
    parser.add_argument("--json", nargs="+")
    parser.add_argument("--netlists", default=str(NETLISTS))
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--no-see", action="store_true")
    parser.add_argument("--report")
    arguments = parser.parse_args(argv)
    try:
        if arguments.report:
            if not arguments.json:
                raise UpsetError("--report needs --json with the study files")
            try:
                run_name = commit()
            except ReportError as error:
                raise UpsetError(str(error)) from None
            write_report(arguments.report, arguments.json, run_name)
            print(f"upset: wrote {arguments.report}", file=sys.stderr)
            return 0

        signoff_header = None
        if os.environ.get("SIGNOFF_CORNER"):
            corner = corner_from_environment()
            work = Path(os.environ.get("SIGNOFF_DIR") or arguments.work or ".").resolve()
            if os.environ.get("SIGNOFF_HEADER"):
                signoff_header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
                if not signoff_header.is_file():
                    raise UpsetError(f"SIGNOFF_HEADER names {signoff_header}, which is missing")
        else:
            if not arguments.corner:
                raise UpsetError("give --corner, or run under signoff")
            known = {corner.name: corner for corner in bench.corners()}
            if arguments.corner not in known:
                raise UpsetError(f"no corner {arguments.corner} in {bench.LIMITS.name}")
            corner = known[arguments.corner]
            work = Path(arguments.work or ROOT / "build" / "upset" / corner.name).resolve()
        override = os.environ.get("SIGNOFF_NETLIST") or None
        if override and not Path(override).is_file():
            raise UpsetError(f"SIGNOFF_NETLIST names {override}, which is missing")
        names = arguments.cells.split(",") if arguments.cells else default_names()
        start = time.perf_counter()
        circuits = build_circuits(names, corner, arguments.netlists, override)
        found = study(circuits, corner, work, arguments.netlists, signoff_header, arguments.jobs,
                      see=not arguments.no_see)
        wall = time.perf_counter() - start
        values = figures(found, names)
        found["figures"] = values
        try:
            found["commit"] = commit()
        except ReportError:
            pass
        found["wall_seconds"] = wall
        json_path = Path(arguments.json[0]) if arguments.json else work / f"upset_{corner.name}.json"
        json_path.parent.mkdir(parents=True, exist_ok=True)
        json_path.write_text(json.dumps(found, indent=1) + "\n")
        print(f"upset: {corner.name}: {found['transients']} transients, {found['core_seconds']:.1f} core-s, "
              f"{wall:.1f} s of wall time; wrote {json_path}", file=sys.stderr, flush=True)
        print_figures(values)
        if found["transients"] > BUDGET:
            print(f"upset: {corner.name}: {found['transients']} transients is over the budget of {BUDGET}",
                  file=sys.stderr, flush=True)
        hand = values.get("hand_check_fc")
        expected = HAND_CAP_F * 1e15 * HAND_VDD / 2
        if HAND in names and not (isinstance(hand, float) and abs(hand / expected - 1) <= 0.02):
            raise UpsetError(f"the hand check found {hand} fC, not {expected:.1f} fC within 2 %")
    except (UpsetError, bench.BenchError) as error:
        print(f"upset: error: {error}", file=sys.stderr, flush=True)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
