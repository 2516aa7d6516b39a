# Generator self-checks

import klayout.db as db

from ..row import DBU, LAYERS, ROW, RULES

LANDING = RULES["V1.a"] + 2 * RULES["V1.c1"]


def _region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _um(value):
    return int(round(value / DBU))


def side_metal(layout, cell, width):
    """Metal1 other than the rails that reaches a cell side (design-review R8)."""
    metal = _region(layout, cell, "Metal1")
    rail = ROW.rail_width / 2
    rails = db.Region()
    for y in (0.0, ROW.height):
        rails.insert(db.Box(_um(-1), _um(y - rail), _um(width + 1), _um(y + rail)))
    inner = metal - rails
    errors = []
    for polygon in inner.each_merged():
        box = polygon.bbox()
        if box.left <= 0 or box.right >= _um(width):
            errors.append(f"Metal1 at ({box.left * DBU:.3f}, {box.bottom * DBU:.3f}) reaches a cell side")
    return errors


def ring_notches(layout, cell):
    """Activ spaces and notches under Act.b (design-review R1)."""
    activ = _region(layout, cell, "Activ")
    limit = _um(RULES["Act.b"])
    found = activ.space_check(limit) + activ.notch_check(limit)
    return [f"Activ space or notch under Act.b near ({pair.first.p1.x * DBU:.3f}, {pair.first.p1.y * DBU:.3f})"
            for pair in found.each()]


def metal2_space(layout, cell):
    """Metal2 spaces and notches under M2.b, a net's own included."""
    found = _region(layout, cell, "Metal2").space_check(_um(RULES["M2.b"]))
    return [f"Metal2 space or notch under M2.b near ({pair.first.p1.x * DBU:.3f}, {pair.first.p1.y * DBU:.3f})"
            for pair in found.each()]


def rail_metal2(layout, cell, width):
    """Metal2 within reach of the power grid's vias, which a block may put on either rail anywhere along
    the row: their Metal2 pad reaches half a Via1 with its end caps from the rail's centre, and M2.b more
    must stay clear."""
    keep = _um(LANDING / 2 + RULES["M2.b"])
    band = db.Region(db.Box(_um(-1), keep, _um(width + 1), _um(ROW.height) - keep))
    outside = _region(layout, cell, "Metal2") - band
    return [f"Metal2 at ({box.left * DBU:.3f}, {box.bottom * DBU:.3f}) lies within {keep * DBU:.3f} um of a "
            "rail's centre, where the power grid's vias land" for box in (polygon.bbox() for polygon in outside.each())]


def latch_up(layout, cell):
    """Ring Activ farther than LU.d from every contact, measured along the Activ as the kit's maximal
    deck does, by growing each contact inside the Activ in steps of Act.b."""
    activ = _region(layout, cell, "Activ")
    ring = activ - activ.interacting(_region(layout, cell, "GatPoly"))
    covered = _region(layout, cell, "Cont") & ring
    left, step = RULES["LU.d"], RULES["Act.b"]
    while left > 1e-9:
        grow = min(step, left)
        covered = covered.sized(_um(grow)) & ring
        left = round(left - grow, 6)
    return [f"ring Activ at ({box.left * DBU:.3f}, {box.bottom * DBU:.3f}) lies more than {RULES['LU.d']} um "
            "from a contact (LU.d)" for box in ((polygon.bbox()) for polygon in (ring - covered).each())]


def landing_points(pin_box, sites):
    """Metal1 track and Metal2 track crossings where a Via1 with its end caps fits in the pin."""
    left, bottom, right, top = pin_box
    half = LANDING / 2
    points = []
    for x in ROW.m2_tracks(sites):
        for j in ROW.usable_m1_tracks():
            y = ROW.m1_track(j)
            if left <= x - half + 1e-9 and x + half <= right + 1e-9 and bottom <= y - half + 1e-9 \
                    and y + half <= top + 1e-9:
                points.append((x, y))
    return points


def pin_boxes(layout, cell):
    """Each labelled signal pin's shapes on Metal1 pin, as boxes in um."""
    pins = _region(layout, cell, "Metal1.pin")
    index = layout.find_layer(*LAYERS["Metal1.text"])
    boxes = {}
    if index is None:
        return boxes
    for shape in cell.begin_shapes_rec(index).each():
        if not shape.shape().is_text():
            continue
        text = shape.shape().text.transformed(shape.trans())
        if text.string in ("VDD", "VSS"):
            continue
        probe = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        for polygon in pins.interacting(probe).each():
            box = polygon.bbox()
            boxes.setdefault(text.string, []).append(
                (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU))
    return boxes


def pin_landings(layout, cell, sites, signals):
    errors = []
    boxes = pin_boxes(layout, cell)
    for signal in signals:
        if signal not in boxes:
            errors.append(f"pin {signal} has no labelled Metal1 pin shape")
            continue
        points = sum((landing_points(box, sites) for box in boxes[signal]), [])
        if len(points) < 2:
            errors.append(f"pin {signal} has {len(points)} Via1 landing points; two are needed")
    return errors


def check(layout, cell, source):
    """All self-checks of one generated cell; an empty list when clean."""
    return (side_metal(layout, cell, source.width) + ring_notches(layout, cell) + metal2_space(layout, cell)
            + rail_metal2(layout, cell, source.width) + latch_up(layout, cell)
            + pin_landings(layout, cell, source.sites, source.inputs + source.outputs))
