# Cell sources

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import KIT
from .row import GRID, ROW, ring_tap, solid_tap

LIMITS = Path(__file__).resolve().parent.parent / "decks" / "limits.toml"

KINDS = ("logic", "tap", "fill")
WIDER = {"hc_slao22_1"}              # the latch's 12 pins and keeper links are not in the diffusion bound
DEVICE_TYPES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


class SourceError(Exception):
    pass


@dataclass
class Device:
    name: str
    type: str
    gate: str
    source: str
    drain: str
    width: float

    @property
    def fingers(self):
        """The least number of equal fingers, each on the grid and within the row's limit."""
        limit = ROW.nmos_max_finger if self.type == "nmos" else ROW.pmos_max_finger
        least = max(1, math.ceil(self.width / limit - 1e-9))
        for count in range(least, least + 4):
            width = self.width / count
            if width < 0.15 - 1e-9:
                break
            if abs(width / GRID - round(width / GRID)) < 1e-6:
                return count
        raise SourceError(f"device {self.name}: no finger count draws {self.width} um as equal fingers "
                          f"of at most {limit} um on the {GRID} um grid")


@dataclass
class Cell:
    name: str
    kind: str
    sites: int
    ports: list
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    function: dict = field(default_factory=dict)
    nearest_kit: str = ""
    nearest_kit_after: str = ""   # a kit cell behind the nearest one, as an inverter behind an AOI
    devices: list = field(default_factory=list)
    sensitive: list = field(default_factory=list)
    latch: dict = field(default_factory=dict)
    layout: dict = field(default_factory=dict)
    liberty: bool = True          # false: not characterised yet, so its Verilog model has no specify block
    wider: str = ""               # why the cell takes two sites over its least width
    path: Path = None

    @property
    def width(self):
        return ROW.width(self.sites)

    @property
    def solid(self):
        """Tap regions drawn solid: the tap cell, and fill cells too narrow for a ring hole."""
        return self.kind == "tap" or (self.kind == "fill" and self.sites < 2)

    def taps(self):
        return solid_tap(self.sites) if self.solid else ring_tap(self.sites)

    @property
    def sites_over_least(self):
        """How many sites the cell may take over its least width."""
        return 2 if self.wider else 1

    @property
    def spacing_limit(self):
        """The specification's least spacing of a sensitive pair, um."""
        return sensitive_spacing()


def sensitive_spacing():
    try:
        return float(tomllib.loads(LIMITS.read_text())["sensitive"]["spacing_um"])
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SourceError(f"{LIMITS}: no sensitive spacing ({error})") from None


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"{path}: no such cell source")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SourceError(f"{path}: not a readable TOML file ({error})") from None

    def need(key, kind):
        if key not in data:
            raise SourceError(f"{path}: missing key '{key}'")
        if not isinstance(data[key], kind):
            raise SourceError(f"{path}: '{key}' must be {kind.__name__}")
        return data[key]

    known = {"name", "kit", "kind", "sites", "ports", "inputs", "outputs", "function",
             "nearest_kit", "nearest_kit_after", "device", "sensitive", "latch", "layout", "liberty", "wider"}
    unknown = sorted(set(data) - known)
    if unknown:
        raise SourceError(f"{path}: unknown key {unknown[0]}")
    kit = need("kit", str)
    if kit != KIT:
        raise SourceError(f"{path}: kit '{kit}' is not {KIT}, the only kit hullcheck draws for")
    name = need("name", str)
    if name != path.stem:
        raise SourceError(f"{path}: name '{name}' differs from the file name")
    if not name.startswith("hc_"):
        raise SourceError(f"{path}: cell names start with hc_")
    kind = need("kind", str)
    if kind not in KINDS:
        raise SourceError(f"{path}: kind '{kind}' is not one of {', '.join(KINDS)}")
    sites = need("sites", int)
    if sites < 1:
        raise SourceError(f"{path}: sites must be at least 1")
    cell = Cell(name=name, kind=kind, sites=sites, ports=need("ports", list), path=path,
                inputs=data.get("inputs", []), outputs=data.get("outputs", []),
                function=data.get("function", {}), nearest_kit=data.get("nearest_kit", ""),
                nearest_kit_after=data.get("nearest_kit_after", ""),
                sensitive=data.get("sensitive", []), latch=data.get("latch", {}), layout=data.get("layout", {}))
    if not isinstance(cell.layout, dict):
        raise SourceError(f"{path}: 'layout' must be a table")
    cell.liberty = data.get("liberty", True)
    if not isinstance(cell.liberty, bool):
        raise SourceError(f"{path}: 'liberty' must be true or false")

    # the one cell that may take a second site over its least width, with its reason
    cell.wider = data.get("wider", "")
    if not isinstance(cell.wider, str):
        raise SourceError(f"{path}: 'wider' must be the reason, as a string")
    if cell.wider and name not in WIDER:
        raise SourceError(f"{path}: only {', '.join(sorted(WIDER))} may take two sites over the least width")

    for port in ("VDD", "VSS"):
        if port not in cell.ports:
            raise SourceError(f"{path}: port {port} missing")
    for pin in cell.inputs + cell.outputs:
        if pin not in cell.ports:
            raise SourceError(f"{path}: pin {pin} is not in ports")
    for output in cell.outputs:
        if output not in cell.function:
            raise SourceError(f"{path}: output {output} has no function")

    # a latch transparent while its enable is high holds the listed outputs' functions as data
    if cell.latch:
        if set(cell.latch) != {"enable", "outputs"} or cell.latch["enable"] not in cell.inputs \
                or not set(cell.latch["outputs"]) <= set(cell.outputs):
            raise SourceError(f"{path}: a latch needs an input as enable and some outputs")

    # devices
    for number, entry in enumerate(data.get("device", [])):
        try:
            device = Device(**entry)
        except TypeError as error:
            raise SourceError(f"{path}: device {number + 1}: {error}") from None
        if device.type not in DEVICE_TYPES:
            raise SourceError(f"{path}: device {device.name}: type '{device.type}' is not nmos or pmos")
        if not isinstance(device.width, (int, float)) or device.width < 0.15:
            raise SourceError(f"{path}: device {device.name}: width {device.width} um under 0.15 um")
        try:
            device.fingers
        except SourceError as error:
            raise SourceError(f"{path}: {error}") from None
        cell.devices.append(device)
    if kind == "logic" and not cell.devices:
        raise SourceError(f"{path}: a logic cell needs devices")
    if kind != "logic" and cell.devices:
        raise SourceError(f"{path}: a {kind} cell holds no devices")

    # every device net is a port or a net of the schematic, written apart from this source
    _, elements = read_schematic(path.with_suffix(".spice"))
    schematic_nets = {node for _, positional, _ in elements for node in positional[:-1]}
    for device in cell.devices:
        for role in ("gate", "source", "drain"):
            net = getattr(device, role)
            if net not in cell.ports and net not in schematic_nets:
                raise SourceError(f"{path}: device {device.name}: {role} net {net} is neither a port "
                                  "nor a net of the schematic")

    # sensitive groups: pairs of nets whose diffusions keep the specification's spacing
    device_nets = {net for device in cell.devices for net in (device.source, device.drain)}
    for group in cell.sensitive:
        if not isinstance(group, dict) or set(group) != {"name", "nets"} or len(group["nets"]) < 2:
            raise SourceError(f"{path}: a sensitive group needs a name and two or more nets")
        for net in group["nets"]:
            if net not in device_nets:
                raise SourceError(f"{path}: sensitive net {net} has no source or drain")
    return cell


def load_all(folder="cells"):
    return [load(path) for path in sorted(Path(folder).glob("hc_*.toml"))]


# Schematic reading, for the checks on the written schematic
_VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}


def spice_value(text):
    match = _VALUE.match(text)
    if not match or match.group(2).lower() not in _SCALE:
        raise SourceError(f"cannot read value '{text}'")
    return float(match.group(1)) * _SCALE[match.group(2).lower()]


def spice_lines(path):
    """The lines of a SPICE file with continuation lines joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_schematic(path):
    """Return (ports, elements) of the one subcircuit in a schematic file."""
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"{path}: no such schematic")
    lines = spice_lines(path)
    ports, elements, open_subckt = None, [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = words[2:]
            open_subckt = True
        elif head == ".ends":
            open_subckt = False
        elif open_subckt and head[0] in "mr":
            params = {}
            positional = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = spice_value(value)
                else:
                    positional.append(word)
            elements.append((words[0], positional, params))
        elif open_subckt:
            raise SourceError(f"{path}: cannot read line '{line}'")
    if ports is None or open_subckt:
        raise SourceError(f"{path}: no complete .SUBCKT")
    return ports, elements
