# Drawn layouts: a cell whose source gives its placement and its wires
#
# A cell source with a [layout] table is not placed by the solver nor routed by the router. The table
# gives each finger's gate centre and orientation, the inner ring contact of each row, every wire and
# Via1 and each pin's place; the generator draws them with the same primitives and checks them here:
# pitches and the width, the windows' reach (LU.d), the sensitive spacing, each net's connection,
# spacing between nets on Metal1 and Metal2, least areas and the Metal2 that a pin's access needs.

import klayout.db as db

from ..row import ROW, RULES
from . import route
from .place import (Placement, Slot, WINDOW_APART, _drawn_spacing, _sensitive_pairs, contact_needed,
                    diffusions_of, fingers_of, least_sites, width_error, window_range)

NM = 1000
M1_WIRE = round(RULES["M1.a"] * NM)
M1_SPACE = round(RULES["M1.b"] * NM)
M1_WIDE_SPACE = round(RULES["M1.e"] * NM)
M1_AREA = round(RULES["M1.d"] * NM * NM)
WIDE = 300                                        # Metal1 wider than this keeps M1.e
M2_WIRE = round(RULES["M2.a"] * NM)
M2_SPACE = round(RULES["M2.b"] * NM)
M2_AREA = round(RULES["M2.d"] * NM * NM)
VIA = round(RULES["V1.a"] * NM)
LONG = VIA + 2 * round(RULES["V1.c1"] * NM)       # a Via1 pad along its end caps
SHORT = VIA + 2 * round(RULES["V1.c"] * NM)       # and across them
M2_SHORT = VIA + 2 * 5                            # Metal2 across a Via1 (M2.c, 0.005 um)
PIN_REACH = -(-M2_AREA // M2_WIRE) // 2           # a block's Metal2 on a landing point, to M2.d along its track
ROWS = ("nmos", "pmos")


class DrawnError(Exception):
    pass


def _um(value):
    return round(float(value) * NM)


def placement(cell, table):
    """The placement that the source gives, checked against the row's pitches, width and windows."""
    fingers = {finger.name: finger for finger in fingers_of(cell)}
    contacted = contact_needed(cell, list(fingers.values()))
    least = least_sites(cell)
    if width_error(cell, least):
        raise DrawnError(width_error(cell, least))
    result = Placement(cell.name, cell.sites, least)
    seen = set()
    last = round(cell.width - ROW.first_gate, 3)
    for kind in ROWS:
        entries = table.get(kind, [])
        slots = []
        for entry in entries:
            if not (isinstance(entry, list) and len(entry) == 3 and entry[0] in fingers
                    and isinstance(entry[1], (int, float)) and isinstance(entry[2], bool)):
                raise DrawnError(f"{cell.name}: layout {kind} entry {entry} is not [finger, gate x, flipped]")
            finger = fingers[entry[0]]
            if finger.type != kind or finger.name in seen:
                raise DrawnError(f"{cell.name}: finger {finger.name} is not a {kind} finger placed once")
            seen.add(finger.name)
            slots.append(Slot(finger, round(float(entry[1]), 3), entry[2]))
        if not slots:
            continue
        if slots[0].x < ROW.first_gate - 1e-9 or slots[-1].x > last + 1e-9:
            raise DrawnError(f"{cell.name}: {kind} gates run from {slots[0].x} to {slots[-1].x} um; "
                             f"they must lie within {ROW.first_gate} and {last}")
        shared = []
        for a, b in zip(slots, slots[1:]):
            gap = round(b.x - a.x, 3)
            share = gap < ROW.break_pitch - 1e-9 and a.right == b.left and a.finger.width == b.finger.width
            if share:
                need = ROW.contacted_pitch if a.right in contacted else ROW.uncontacted_pitch
            else:
                need = ROW.break_pitch
            if gap < need - 1e-9:
                raise DrawnError(f"{cell.name}: {a.finger.name} and {b.finger.name} are {gap} um apart, "
                                 f"under the pitch of {need} um")
            shared.append(share)
        result.rows[kind] = slots
        result.diffusions += diffusions_of(kind, slots, contacted, shared)
    missing = sorted(set(fingers) - seen)
    if missing:
        raise DrawnError(f"{cell.name}: the layout places no {', '.join(missing)}")

    # inner ring contacts: each within its row's reach of the whole stripe, the two apart
    windows = table.get("windows", {})
    if cell.width > 6.0:
        for kind in ROWS:
            if kind not in windows:
                raise DrawnError(f"{cell.name}: a cell wider than 6 um needs an inner ring contact in the {kind} row")
            low, high = window_range(kind, cell.width)
            x = round(float(windows[kind]), 3)
            if not low - 1e-9 <= x <= high + 1e-9:
                raise DrawnError(f"{cell.name}: the {kind} inner contact at {x} um lies outside {low} to {high} um")
            result.windows[kind] = x
        if abs(result.windows["nmos"] - result.windows["pmos"]) < WINDOW_APART - 1e-9:
            raise DrawnError(f"{cell.name}: the inner contacts lie under {WINDOW_APART} um apart")

    # sensitive spacing, the specification's limit being hard
    pairs = _sensitive_pairs(cell)
    spacing = _drawn_spacing(result, pairs)
    if spacing is not None and spacing < cell.spacing_limit - 1e-9:
        raise DrawnError(f"{cell.name}: a sensitive pair is {spacing} um apart, under {cell.spacing_limit} um")
    result.report = {
        "cell": cell.name, "sites": cell.sites, "least_sites": least,
        "rows": {kind: [(slot.finger.name, slot.x, slot.flipped) for slot in slots]
                 for kind, slots in result.rows.items()},
        "windows": result.windows, "sensitive_spacing_um": spacing, "stages": {}, "drawn": True,
    }
    return result


def _wire_boxes(points, width):
    boxes = []
    half = width // 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise DrawnError(f"wire from ({x1 / NM}, {y1 / NM}) to ({x2 / NM}, {y2 / NM}) is not straight")
        boxes.append((min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))
    if len(points) == 1:
        x, y = points[0]
        boxes.append((x - half, y - half, x + half, y + half))
    return boxes


def _inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def routes(cell, table, terminals):
    """The source's wires, Via1 and pins as the router's Routes, with a contact at every diffusion
    place that its net's Metal1 covers."""
    result = route.Routes()
    metal1, metal2 = {}, {}
    known = {terminal.net for terminal in terminals} | set(cell.inputs) | set(cell.outputs)
    for number, wire in enumerate(table.get("wire", [])):
        net, layer, points = wire.get("net"), wire.get("layer"), wire.get("points")
        if net not in known or layer not in ("Metal1", "Metal2") or not points:
            raise DrawnError(f"{cell.name}: wire {number + 1} needs a known net, Metal1 or Metal2, and points")
        width = M1_WIRE if layer == "Metal1" else M2_WIRE
        boxes = _wire_boxes([(_um(x), _um(y)) for x, y in points], width)
        (metal1 if layer == "Metal1" else metal2).setdefault(net, []).extend(boxes)
    for number, via in enumerate(table.get("via", [])):
        net, (x, y), pad = via.get("net"), via.get("at", (None, None)), via.get("pad", "v")
        if net not in known or pad not in ("h", "v"):
            raise DrawnError(f"{cell.name}: via {number + 1} needs a known net and a pad of h or v")
        x, y = _um(x), _um(y)
        wide, tall = (LONG, SHORT) if pad == "h" else (SHORT, LONG)
        metal1.setdefault(net, []).append((x - wide // 2, y - tall // 2, x + wide // 2, y + tall // 2))
        wide, tall = (LONG, M2_SHORT) if via.get("metal2", "v") == "h" else (M2_SHORT, LONG)
        metal2.setdefault(net, []).append((x - wide // 2, y - tall // 2, x + wide // 2, y + tall // 2))
        result.vias.append((net, x, y))
    landing = LONG
    for pin, (x, low) in table.get("pins", {}).items():
        if pin not in cell.inputs + cell.outputs:
            raise DrawnError(f"{cell.name}: pin {pin} is not an input or output")
        x, bottom, top = _um(x), _um(ROW.m1_track(low)), _um(ROW.m1_track(low + 1))
        box = (x - landing // 2, bottom - landing // 2, x + landing // 2, top + landing // 2)
        result.pins[pin] = box
        metal1.setdefault(pin, []).append(box)
    for pin in cell.inputs + cell.outputs:
        if pin not in result.pins:
            raise DrawnError(f"{cell.name}: pin {pin} has no place in the layout")

    # fixed Metal1 (gates, rails, straps) joins its net; contacts go where the net's Metal1 covers a place
    half = M1_WIRE // 2
    cap = half + round(RULES["M1.c1"] * NM)
    for terminal in terminals:
        if terminal.box is not None:
            metal1.setdefault(terminal.net, []).append(terminal.box)
    for terminal in terminals:
        if terminal.box is not None:
            continue
        own = metal1.get(terminal.net, [])
        chosen = [place for place in terminal.places if any(_inside(place, box) for box in own)]
        if not chosen:
            raise DrawnError(f"{cell.name}: no Metal1 of net {terminal.net} covers a contact place of its "
                             f"diffusion at x = {terminal.places[0][0] / NM} um")
        for x, y in chosen:
            result.contacts.append((terminal.net, x, y))
            metal1[terminal.net].append((x - half, y - cap, x + half, y + cap))
    result.nets = metal1
    result.metal2 = metal2
    result.report = {"router": "drawn in the cell source", "vias": len(result.vias),
                     "metal2_nets": sorted(metal2)}
    return result


def _region(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*box))
    return region.merged()


def check(cell, terminals, result):
    """Connection of each net, spacing between nets, least areas and pin access; a list of errors."""
    errors = []
    metal1 = {net: _region(boxes) for net, boxes in result.nets.items()}
    metal2 = {net: _region(boxes) for net, boxes in result.metal2.items()}

    # each net one piece through Via1; routes() has put every terminal's Metal1 into its net
    for net in sorted(metal1):
        pieces = [("Metal1", polygon) for polygon in metal1[net].each()]
        pieces += [("Metal2", polygon) for polygon in metal2.get(net, db.Region()).each()]
        parent = list(range(len(pieces)))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i
        for owner, x, y in result.vias:
            if owner != net:
                continue
            probe = db.Box(x - 1, y - 1, x + 1, y + 1)
            # each Via1 draws its own pads on both layers, so it always joins the two pieces under it
            ends = [i for i, (_, polygon) in enumerate(pieces) if polygon.bbox().overlaps(probe)
                    and polygon.inside(db.Point(x, y))]
            for i in ends[1:]:
                parent[find(i)] = find(ends[0])
        roots = {find(i) for i in range(len(pieces))}
        if len(roots) > 1:
            errors.append(f"net {net} is in {len(roots)} pieces")

    # spacing between nets: M1.b, M1.e to the rails, M2.b
    names = sorted(metal1)
    wide = {net: region.sized(-WIDE // 2).sized(WIDE // 2) for net, region in metal1.items()}
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            for space, a, b in ((M1_SPACE, metal1[first], metal1[second]),
                                (M1_WIDE_SPACE, wide[first], metal1[second]),
                                (M1_WIDE_SPACE, metal1[first], wide[second])):
                found = a.separation_check(b, space)
                touching = a & b
                if not found.is_empty() or not touching.is_empty():
                    where = (touching.bbox() if not touching.is_empty() else found.bbox())
                    errors.append(f"Metal1 of {first} and {second} closer than {space / NM} um near "
                                  f"({where.left / NM}, {where.bottom / NM})")
                    break
    names = sorted(metal2)
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            found = metal2[first].separation_check(metal2[second], M2_SPACE)
            touching = metal2[first] & metal2[second]
            if not found.is_empty() or not touching.is_empty():
                where = (touching.bbox() if not touching.is_empty() else found.bbox())
                errors.append(f"Metal2 of {first} and {second} closer than {M2_SPACE / NM} um near "
                              f"({where.left / NM}, {where.bottom / NM})")

    # least areas and widths
    for layer, regions, area, width in (("Metal1", metal1, M1_AREA, M1_WIRE), ("Metal2", metal2, M2_AREA, M2_WIRE)):
        for net, region in regions.items():
            for polygon in region.each():
                if polygon.area() < area:
                    box = polygon.bbox()
                    errors.append(f"{layer} of {net} at ({box.left / NM}, {box.bottom / NM}) is under its "
                                  "least area")
            if not region.width_check(width).is_empty():
                box = region.width_check(width).bbox()
                errors.append(f"{layer} of {net} narrower than {width / NM} um near ({box.left / NM}, {box.bottom / NM})")

    # a pin's access: no cell Metal2 within M2.b of a Metal2 wire on its track over both landing points
    for pin, box in result.pins.items():
        x = (box[0] + box[2]) // 2
        low, high = box[1] + LONG // 2, box[3] - LONG // 2
        access = _region([(x - M2_WIRE // 2, min(low - LONG // 2, (low + high) // 2 - PIN_REACH), x + M2_WIRE // 2,
                           max(high + LONG // 2, (low + high) // 2 + PIN_REACH))])
        for net, region in metal2.items():
            if not region.separation_check(access, M2_SPACE).is_empty() or not (region & access).is_empty():
                errors.append(f"Metal2 of {net} lies within M2.b of pin {pin}'s access on its track")
    return errors
