# Extracted netlist checks

from pathlib import Path

from .sources import spice_lines

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def mos_devices(path):
    """Return (name, drain, gate, source, body, model) for every MOS of a flat netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = spice_lines(path)
    devices, in_subckt, seen_subckt = [], False, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            in_subckt, seen_subckt = True, True
        elif head == ".ends":
            in_subckt = False
        elif head[0] in "xm" and in_subckt:
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 5:
                raise NetlistError(f"{path}:{number}: cannot read device line")
            model = nodes[4]
            if model not in MOS_MODELS:
                raise NetlistError(f"{path}:{number}: device {words[0]} of unknown model {model}")
            devices.append((words[0], *nodes[:4], model))
        elif head[0] in "cr" and in_subckt:
            continue
        else:
            raise NetlistError(f"{path}:{number}: cannot read line '{line.strip()}'")
    if not seen_subckt or in_subckt:
        raise NetlistError(f"{path}: no complete .subckt")
    return devices


def body_errors(path):
    """One message for each MOS whose body is not on VDD or VSS (design-review R9)."""
    errors = []
    for name, drain, gate, source, body, model in mos_devices(path):
        expected = "VSS" if model.endswith("nmos") else "VDD"
        if body != expected:
            errors.append(f"{Path(path).name}: {name} ({model}) has its body on {body}, not {expected}")
    return errors
