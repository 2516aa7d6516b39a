# Cell drawing

import klayout.db as db

from ..row import DBU, LAYERS, ROW, RULES, SIDE_KEEPOUT
from . import drawn, route, rules
from .place import place

CONTACT = RULES["Cnt.a"]
CONTACT_SPACE = RULES["Cnt.b"]
CONTACT_ARRAY_SPACE = RULES["Cnt.b1"]
ENCLOSURE = RULES["Cnt.c"]
M1_END = RULES["M1.c1"]
M1_SPACE = RULES["M1.b"]


class DrawError(Exception):
    pass


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        if right - left <= 0 or top - bottom <= 0:
            raise DrawError(f"empty box on {layer}: {left} {bottom} {right} {top}")
        self.cell.shapes(self.index[layer]).insert(db.DBox(left, bottom, right, top))

    def region(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region)

    def text(self, layer, string, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(string, db.DTrans(x, y)))

    def contact(self, x, y):
        half = CONTACT / 2
        self.box("Cont", x - half, y - half, x + half, y + half)


def to_region(left, bottom, right, top):
    return db.Region(db.DBox(left, bottom, right, top).to_itype(DBU))


def ring_region(width, low, high, solid):
    """Ring Activ from low to high, edge segments centred on both sides."""
    half = ROW.ring_width / 2
    outer = to_region(-half, low, width + half, high)
    if solid:
        return outer
    return outer - to_region(half, low + ROW.ring_width, width - half, high - ROW.ring_width)


# Template: rails, rings, wells, implants, markers
def draw_template(canvas, cell):
    width = cell.width
    height = ROW.height
    solid = cell.solid
    rail = ROW.rail_width / 2

    canvas.box("prBoundary", 0, 0, width, height)
    for y in (0.0, height):
        canvas.box("Metal1", 0, y - rail, width, y + rail)

    # p+ ring as a ptap1 under its Substrate marker
    p_ring = ring_region(width, ROW.p_ring_bottom[0], ROW.p_ring_inner[1], solid)
    canvas.region("Activ", p_ring)
    grow = int(round(RULES["pSD.c1"] / DBU))
    canvas.region("pSD", p_ring.sized(grow))
    canvas.region("Substrate", p_ring.sized(grow))
    canvas.text("TEXT", "sub!", width / 2, ROW.p_ring_bottom[0] + ROW.ring_width / 2)

    # n+ ring inside the NWell, an ntap1 through the well label
    n_ring = ring_region(width, ROW.n_ring_inner[0], ROW.n_ring_top[1], solid)
    canvas.region("Activ", n_ring)
    margin = ROW.nwell_margin
    canvas.box("NWell", -margin, ROW.nwell_bottom, width + margin, height + margin)
    canvas.text("TEXT", "well", width / 2, ROW.n_ring_top[0] + ROW.ring_width / 2)

    # ring contacts under the rails, one on each Metal2 track
    for x in ROW.m2_tracks(cell.sites):
        canvas.contact(x, 0.0)
        canvas.contact(x, height)


def contact_rows(low, high):
    """Centres of contacts in a column of Activ from low to high."""
    first = low + ENCLOSURE + CONTACT / 2
    last = high - ENCLOSURE - CONTACT / 2
    if last < first - 1e-9:
        return []
    pitch = CONTACT + CONTACT_SPACE
    count = int((last - first) / pitch + 1e-9) + 1
    return [round(first + i * pitch, 3) for i in range(count)]


# Tap cell: solid regions, fully contacted
def draw_tap_contacts(canvas, cell):
    width = cell.width
    pitch = CONTACT + CONTACT_ARRAY_SPACE
    xs = ROW.m2_tracks(cell.sites)
    keep = SIDE_KEEPOUT
    low_rows = [round(i * pitch, 3) for i in range(20)
                if i * pitch + CONTACT / 2 + ENCLOSURE <= ROW.p_ring_inner[1] + 1e-9]
    high_rows = [round(ROW.height - i * pitch, 3) for i in range(20)
                 if ROW.height - i * pitch - CONTACT / 2 - ENCLOSURE >= ROW.n_ring_inner[0] - 1e-9]
    for x in xs:
        for y in low_rows[1:] + high_rows[1:]:
            canvas.contact(x, y)
    canvas.box("Metal1", keep, 0, width - keep, max(low_rows) + CONTACT / 2 + M1_END)
    canvas.box("Metal1", keep, min(high_rows) - CONTACT / 2 - M1_END, width - keep, ROW.height)


# Logic cell: devices as placed, then the routed Metal1
GATE_METAL = (CONTACT / 2, CONTACT / 2 + M1_END)     # half width and half height over a gate contact
MAX_PLACEMENTS = 12


def gate_contact_y(kind):
    return sum(ROW.nmos_gate_contact if kind == "nmos" else ROW.pmos_gate_contact) / 2


def activ_band(kind, width):
    if kind == "nmos":
        return round(ROW.nmos_band[1] - width, 3), ROW.nmos_band[1]
    return ROW.pmos_band[0], round(ROW.pmos_band[0] + width, 3)


def diffusion_contact_rows(kind, width):
    """Contact centres of a diffusion column, clear of the gate contact Metal1 beside it by M1.b."""
    bottom, top = activ_band(kind, width)
    clear = GATE_METAL[1] + M1_SPACE + CONTACT / 2 + M1_END
    if kind == "nmos":
        top = min(top, round(gate_contact_y(kind) - clear + CONTACT / 2 + ENCLOSURE, 3))
    else:
        bottom = max(bottom, round(gate_contact_y(kind) + clear - CONTACT / 2 - ENCLOSURE, 3))
    return contact_rows(bottom, top)


def draw_devices(canvas, cell, placement):
    """Draw Activ and gates; return what each net must reach as router terminals."""
    terminals = []
    half_gate = ROW.gate_length / 2
    pad_half = CONTACT / 2 + RULES["Cnt.d"]
    for kind, slots in placement.rows.items():
        y = gate_contact_y(kind)
        pad_low, pad_high = ROW.nmos_gate_pad if kind == "nmos" else ROW.pmos_gate_pad
        for slot in slots:
            bottom, top = activ_band(kind, slot.finger.width)
            poly_low, poly_high = (bottom - RULES["Gat.c"], pad_high) if kind == "nmos" else \
                (pad_low, top + RULES["Gat.c"])
            canvas.box("GatPoly", slot.x - half_gate, poly_low, slot.x + half_gate, poly_high)
            canvas.box("GatPoly", slot.x - pad_half, pad_low, slot.x + pad_half, pad_high)
            canvas.box("Activ", slot.x - half_gate, bottom, slot.x + half_gate, top)
            canvas.contact(slot.x, y)
            terminals.append(route.Terminal(slot.finger.gate, box=nm_box(
                slot.x - GATE_METAL[0], y - GATE_METAL[1], slot.x + GATE_METAL[0], y + GATE_METAL[1])))
    for region in placement.diffusions:
        bottom, top = activ_band(region.type, region.width)
        canvas.box("Activ", region.low, bottom, region.high, top)
        if region.contact is None:
            continue
        rows = diffusion_contact_rows(region.type, region.width)
        if not rows:
            raise DrawError(f"{cell.name}: no room for a contact on net {region.net} at x = {region.contact}")
        terminals.append(route.Terminal(region.net, places=[(round(region.contact * 1000), round(y * 1000))
                                                            for y in rows]))
    if "pmos" in placement.rows:
        keep = ROW.ring_width / 2 + RULES["pSD.d1"]
        canvas.box("pSD", keep, ROW.n_ring_inner[1] + RULES["pSD.d1"], canvas.width - keep, ROW.psd_high_edge)

    # inner ring contacts of a wide cell, strapped to their rail through the row's window
    for kind, x in placement.windows.items():
        terminals.append(draw_inner_contact(canvas, kind, x))

    # rails
    rail = ROW.rail_width / 2
    terminals.append(route.Terminal("VSS", box=nm_box(0, -rail, canvas.width, rail), space=route.WIDE_SPACE))
    terminals.append(route.Terminal("VDD", box=nm_box(0, ROW.height - rail, canvas.width, ROW.height + rail),
                                    space=route.WIDE_SPACE))
    return terminals


def draw_inner_contact(canvas, kind, x):
    """A contact on the inner p+ or n+ stripe and its Metal1 strap to VSS or VDD."""
    half = CONTACT / 2
    if kind == "nmos":
        y = round(sum(ROW.p_ring_inner) / 2, 3)
        net, bottom, top = "VSS", 0.0, round(y + half + M1_END, 3)
    else:
        y = round(sum(ROW.n_ring_inner) / 2, 3)
        net, bottom, top = "VDD", round(y - half - M1_END, 3), ROW.height
    canvas.contact(x, y)
    canvas.box("Metal1", x - half, bottom, x + half, top)
    return route.Terminal(net, box=nm_box(x - half, bottom, x + half, top))


def nm_box(left, bottom, right, top):
    return tuple(int(round(value * 1000)) for value in (left, bottom, right, top))


def grid_lines(cell, placement):
    """Columns and rows of the routing grid, in nm."""
    columns = {round(slot.x * 1000) for slots in placement.rows.values() for slot in slots}
    columns |= {round(region.contact * 1000) for region in placement.diffusions if region.contact is not None}
    columns |= {round(x * 1000) for x in ROW.m2_tracks(cell.sites)}
    columns |= {round(x * 1000) for x in placement.windows.values()}
    rows = {0, round(ROW.height * 1000)}
    rows |= {round(ROW.m1_track(j) * 1000) for j in ROW.usable_m1_tracks()}
    rows |= {round(gate_contact_y(kind) * 1000) for kind in placement.rows}
    for region in placement.diffusions:
        if region.contact is not None:
            rows |= {round(y * 1000) for y in diffusion_contact_rows(region.type, region.width)}
    return sorted(columns), sorted(rows)


def draw_metal(canvas, routes):
    """Draw the chosen contacts, Via1 and each routed net in Metal1 and Metal2, filling its own Metal1
    notches under M1.b."""
    for _, x, y in routes.contacts:
        canvas.contact(x / 1000, y / 1000)
    half = RULES["V1.a"] / 2
    for _, x, y in routes.vias:
        canvas.box("Via1", x / 1000 - half, y / 1000 - half, x / 1000 + half, y / 1000 + half)
    for net, boxes in sorted(routes.metal2.items()):
        region = db.Region()
        for box in boxes:
            region.insert(db.Box(*box))
        canvas.region("Metal2", region.merged())
    close = int(round(M1_SPACE / 2 / DBU))
    for net, boxes in sorted(routes.nets.items()):
        region = db.Region()
        for box in boxes:
            region.insert(db.Box(*box))
        region.merge()
        region = region.sized(close).sized(-close) | region
        canvas.region("Metal1", region)
    return {pin: tuple(value / 1000 for value in box) for pin, box in routes.pins.items()}


def draw_pins(canvas, cell, pins):
    rail = ROW.rail_width / 2
    for net in cell.inputs + cell.outputs:
        left, bottom, right, top = pins[net]
        canvas.box("Metal1.pin", left, bottom, right, top)
        canvas.text("Metal1.text", net, (left + right) / 2, (bottom + top) / 2)
    for net, y in (("VSS", 0.0), ("VDD", ROW.height)):
        canvas.box("Metal1.pin", 0, y - rail, cell.width, y + rail)
        canvas.text("Metal1.text", net, cell.width / 2, y)


def draw_sensitive_labels(canvas, cell, routes):
    """Label each net of a sensitive group on TEXT, over the Metal1 of its first diffusion contact."""
    for group in cell.sensitive:
        for net in group["nets"]:
            places = sorted((x, y) for owner, x, y in routes.contacts if owner == net)
            if not places:
                raise DrawError(f"{cell.name}: sensitive net {net} has no diffusion contact to label")
            x, y = places[0]
            canvas.text("TEXT", f"sensitive:{group['name']}:{net}", x / 1000, y / 1000)


def place_and_route(canvas, cell):
    """Route the best placement; when the router cannot, exclude it and take the next, a counted number of times."""
    excluded, tried = [], []
    for attempt in range(MAX_PLACEMENTS):
        placement = place(cell, excluded)
        trial = Canvas(canvas.layout, canvas.layout.create_cell(f"{cell.name}_trial{attempt}"))
        trial.width = canvas.width
        terminals = draw_devices(trial, cell, placement)
        columns, rows = grid_lines(cell, placement)
        try:
            routes = route.route(cell.name, cell.width, terminals, cell.inputs + cell.outputs, columns, rows)
        except route.RoutingError as error:
            print(f"cell {cell.name}: placement {attempt + 1} does not route ({error})", flush=True)
            tried.append(str(error))
            excluded.append(placement.report["rows"])
            canvas.layout.delete_cell(trial.cell.cell_index())
            continue
        canvas.layout.delete_cell(trial.cell.cell_index())
        draw_devices(canvas, cell, placement)
        placement.report["placements_tried"] = attempt + 1
        return placement, routes
    raise DrawError(f"{cell.name}: none of {MAX_PLACEMENTS} placements routes; the best one: {tried[0]}")


def drawn_layout(canvas, cell):
    """The placement and routes that the cell source draws, checked (layout/drawn.py)."""
    try:
        placement = drawn.placement(cell, cell.layout)
        terminals = draw_devices(canvas, cell, placement)
        routes = drawn.routes(cell, cell.layout, terminals)
    except drawn.DrawnError as error:
        raise DrawError(str(error)) from None
    errors = drawn.check(cell, terminals, routes)
    if errors:
        raise DrawError(f"{cell.name}: " + "; ".join(errors))
    return placement, routes


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def generate(cell):
    """Return (layout, placement report) for one cell source."""
    layout = new_layout()
    top = layout.create_cell(cell.name)
    canvas = Canvas(layout, top)
    canvas.width = cell.width
    draw_template(canvas, cell)
    report = {"cell": cell.name, "sites": cell.sites}
    if cell.kind == "tap":
        draw_tap_contacts(canvas, cell)
        draw_pins(canvas, cell, {})
    elif cell.kind == "fill":
        draw_pins(canvas, cell, {})
    else:
        placement, routes = drawn_layout(canvas, cell) if cell.layout else place_and_route(canvas, cell)
        pins = draw_metal(canvas, routes)
        draw_pins(canvas, cell, pins)
        draw_sensitive_labels(canvas, cell, routes)
        report = dict(placement.report, routing=routes.report)

    # merge each layer so that the GDS holds one polygon per shape
    for name in ("Activ", "pSD", "Substrate", "Metal1", "GatPoly", "NWell"):
        shapes = top.shapes(canvas.index[name])
        region = db.Region(shapes)
        region.merge()
        shapes.clear()
        shapes.insert(region)

    # refuse a cell that breaks a row rule
    errors = rules.check(layout, top, cell)
    if errors:
        raise DrawError(f"{cell.name}: " + "; ".join(errors))
    return layout, report


def write_gds(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
