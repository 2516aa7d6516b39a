# Cell drawing

import klayout.db as db

from ..row import DBU, LAYERS, ROW, RULES
from . import rules
from .place import place

CONTACT = RULES["Cnt.a"]
CONTACT_SPACE = RULES["Cnt.b"]
CONTACT_ARRAY_SPACE = RULES["Cnt.b1"]
ENCLOSURE = RULES["Cnt.c"]
M1_END = RULES["M1.c1"]
M1_SPACE = RULES["M1.b"]
STRAP = 0.20                   # Metal1 over a contact column
PIN_STRIP = 0.29               # a Via1 with its Metal1 end cap fits across
SIDE_KEEPOUT = 0.12            # non-rail Metal1 to the cell side, so that two cells keep M1.e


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


# Logic cell: columns of devices, then the Metal1 strips
def draw_columns(canvas, cell, columns):
    strips = {}
    for column in columns:
        for device in (column.nmos, column.pmos):
            if device is not None:
                draw_device(canvas, column, device, strips)
    return strips


def draw_device(canvas, column, device, strips):
    nmos = device.type == "nmos"
    gate = column.gate_x()
    half_gate = ROW.gate_length / 2
    left, right = column.activ()
    if nmos:
        top = ROW.nmos_band[1]
        bottom = round(top - device.width, 3)
        pad_low, pad_high = ROW.nmos_gate_pad
        contact_y = sum(ROW.nmos_gate_contact) / 2
        poly_low, poly_high = bottom - RULES["Gat.c"], pad_high
    else:
        bottom = ROW.pmos_band[0]
        top = round(bottom + device.width, 3)
        pad_low, pad_high = ROW.pmos_gate_pad
        contact_y = sum(ROW.pmos_gate_contact) / 2
        poly_low, poly_high = pad_low, top + RULES["Gat.c"]
    canvas.box("Activ", left, bottom, right, top)
    if not nmos:
        keep = ROW.ring_width / 2 + RULES["pSD.d1"]
        canvas.box("pSD", keep, ROW.n_ring_inner[1] + RULES["pSD.d1"], canvas.width - keep, ROW.psd_high_edge)

    # gate and its contact pad on the strip side
    canvas.box("GatPoly", gate - half_gate, poly_low, gate + half_gate, poly_high)
    strip_x = ROW.m2_track(column.strip_track())
    pad_half = CONTACT / 2 + RULES["Cnt.d"]
    pad_left = min(strip_x - pad_half, gate - half_gate)
    pad_right = max(strip_x + pad_half, gate + half_gate)
    canvas.box("GatPoly", pad_left, pad_low, pad_right, pad_high)
    canvas.contact(strip_x, contact_y)
    strips.setdefault(device.gate, []).append(("gate", strip_x, contact_y - CONTACT / 2 - M1_END,
                                               contact_y + CONTACT / 2 + M1_END))

    # source and drain contacts; the source column keeps M1.b from the gate strip
    gate_clear = CONTACT / 2 + M1_END + M1_SPACE + M1_END
    for role, x, net in (("source", column.source_x(), device.source),
                         ("drain", column.drain_x(), device.drain)):
        rows = contact_rows(bottom, top)
        if role == "source":
            rows = [y for y in rows if abs(y - contact_y) >= gate_clear + CONTACT / 2 - 1e-9]
        if not rows:
            raise DrawError(f"{device.name}: no room for a {role} contact")
        for y in rows:
            canvas.contact(x, y)
        strips.setdefault(net, []).append((role, x, min(rows) - CONTACT / 2 - M1_END,
                                           max(rows) + CONTACT / 2 + M1_END))


def draw_routes(canvas, cell, strips):
    pins = {}
    for net, pieces in strips.items():
        if net == "VSS" or net == "VDD":
            for role, x, low, high in pieces:
                if (net == "VSS") != (high < ROW.nwell_bottom):
                    raise DrawError(f"{cell.name}: {net} on a {role} across the wells is not routed")
                if net == "VSS":
                    canvas.box("Metal1", x - STRAP / 2, 0, x + STRAP / 2, high)
                else:
                    canvas.box("Metal1", x - STRAP / 2, low, x + STRAP / 2, ROW.height)
            continue
        xs = {round(x, 3) for _, x, _, _ in pieces}
        if len(xs) != 1:
            raise DrawError(f"{cell.name}: net {net} spans several tracks; only one-track nets are routed")
        x = xs.pop()
        low = min(piece[2] for piece in pieces)
        high = max(piece[3] for piece in pieces)
        for role, _, piece_low, piece_high in pieces:
            if role == "source":
                raise DrawError(f"{cell.name}: source on net {net} is not routed yet")
        box = (x - PIN_STRIP / 2, low, x + PIN_STRIP / 2, high)
        canvas.box("Metal1", *box)
        pins[net] = box
    for net in cell.inputs + cell.outputs:
        if net not in pins:
            raise DrawError(f"{cell.name}: pin {net} is not connected to any device")
    return pins


def draw_pins(canvas, cell, pins):
    rail = ROW.rail_width / 2
    for net in cell.inputs + cell.outputs:
        left, bottom, right, top = pins[net]
        canvas.box("Metal1.pin", left, bottom, right, top)
        canvas.text("Metal1.text", net, (left + right) / 2, (bottom + top) / 2)
    for net, y in (("VSS", 0.0), ("VDD", ROW.height)):
        canvas.box("Metal1.pin", 0, y - rail, cell.width, y + rail)
        canvas.text("Metal1.text", net, cell.width / 2, y)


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
        columns, report = place(cell)
        strips = draw_columns(canvas, cell, columns)
        pins = draw_routes(canvas, cell, strips)
        draw_pins(canvas, cell, pins)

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
