# Deck test cases

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hullcheck import sources  # noqa: E402
from hullcheck.layout import draw  # noqa: E402
from hullcheck.row import DBU, LAYERS, ROW  # noqa: E402

HIDERS = {"EXTBlock": (111, 0), "RES": (24, 0), "PolyRes": (128, 0), "Recog": (99, 31),
          "TRANS": (26, 0), "SalBlock": (28, 0)}


# A case is a top cell; its expected hits are the rules it was drawn to break,
# and no other rule may be hit
@dataclass
class Case:
    name: str
    expected: set
    about: str
    draw: object = field(repr=False, default=None)


def library_cell(name):
    return sources.load(ROOT / "cells" / f"{name}.toml")


def um(value):
    return int(round(value / DBU))


def box(left, bottom, right, top):
    return db.Box(um(left), um(bottom), um(right), um(top))


class Editor:
    """A copy of a generated cell, or an empty one, that a case edits."""

    def __init__(self, layout, name, base=None):
        self.layout = layout
        self.cell = layout.create_cell(name)
        if isinstance(base, int):
            base = sources.Cell(name=name, kind="fill", sites=base, ports=["VDD", "VSS"])
        elif isinstance(base, str):
            base = library_cell(base)
        if base is not None:
            generated, _ = draw.generate(base)
            self.cell.copy_tree(generated.top_cell())
        self.canvas = draw.Canvas(layout, self.cell)

    def layer(self, spec):
        number = LAYERS[spec] if isinstance(spec, str) else spec
        return self.layout.layer(*number)

    def region(self, spec):
        return db.Region(self.cell.shapes(self.layer(spec)))

    def set_region(self, spec, region):
        shapes = self.cell.shapes(self.layer(spec))
        shapes.clear()
        shapes.insert(region)

    def cut(self, spec, *boxes):
        region = self.region(spec)
        for item in boxes:
            region -= db.Region(item)
        self.set_region(spec, region)

    def add(self, spec, *boxes):
        shapes = self.cell.shapes(self.layer(spec))
        for item in boxes:
            shapes.insert(item)

    def add_region(self, spec, region):
        self.cell.shapes(self.layer(spec)).insert(region)

    def texts(self, spec):
        return [shape for shape in self.cell.shapes(self.layer(spec)).each() if shape.is_text()]

    def drop_text(self, spec, string):
        for shape in self.texts(spec):
            if shape.text.string == string:
                self.cell.shapes(self.layer(spec)).erase(shape)

    def move_text(self, spec, string, x, y):
        self.drop_text(spec, string)
        self.canvas.text(spec, string, x, y)

    def label(self, string, x, y):
        self.canvas.text("TEXT", string, x, y)

    def p_ring(self):
        return self.region("Activ") & self.region("pSD") & db.Region(box(-1, -1, 100, ROW.nwell_bottom))

    def child(self, suffix, base=None):
        return Editor(self.layout, f"{self.cell.name}_{suffix}", base)

    def place(self, child, x, y, rotation=0, mirror=False, columns=1, pitch=0.0):
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        if columns == 1:
            self.cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))
        else:
            self.cell.insert(db.DCellInstArray(child.cell.cell_index(), trans, db.DVector(pitch, 0),
                                               db.DVector(0, 0), columns, 1))


INVERTER_WIDTH = 1.92


# Ring deck cases
def unchanged(editor):
    pass


def gap_in_inner_p_stripe(editor):
    editor.cut("Activ", box(0.7, ROW.p_ring_inner[0] - 0.01, 1.2, ROW.p_ring_inner[1] + 0.01))


def gap_in_inner_n_stripe(editor):
    editor.cut("Activ", box(0.7, ROW.n_ring_inner[0] - 0.01, 1.2, ROW.n_ring_inner[1] + 0.01))


def narrow_inner_p_stripe(editor):
    editor.cut("Activ", box(-1, ROW.p_ring_inner[1] - 0.005, 3, ROW.p_ring_inner[1] + 0.01))


def narrow_inner_n_stripe(editor):
    editor.cut("Activ", box(-1, ROW.n_ring_inner[0] - 0.01, 3, ROW.n_ring_inner[0] + 0.005))


def no_n_ring(editor):
    n_ring = editor.region("Activ") & editor.region("NWell") - editor.region("pSD")
    editor.set_region("Activ", editor.region("Activ") - n_ring)
    editor.set_region("Cont", editor.region("Cont") - n_ring.sized(um(0.1)))


def ptap_region(editor, region, x, y):
    """Tap Activ as a ptap1: pSD, Substrate marker, sub! label and a contact on VSS at (x, y)."""
    editor.add_region("Activ", region)
    editor.add_region("pSD", region.sized(um(0.03)))
    editor.add_region("Substrate", region.sized(um(0.03)))
    editor.label("sub!", x, y)
    editor.add("Cont", box(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    editor.add("Metal1", box(x - 0.2, y - 0.13, x + 0.2, y + 0.13))
    editor.canvas.text("Metal1.text", "VSS", x, y)


def ringed_nmos(ring, activ, gate, tie):
    """One NMOS (its Activ and gate boxes) inside a p+ ring region tied at tie."""
    def drawing(editor):
        ptap_region(editor, ring, *tie)
        editor.add("Activ", activ)
        editor.add("GatPoly", gate)
    return drawing


def tall_ring(hole_width):
    """A p+ ring 6 um tall around one NMOS whose channel is centred across the hole."""
    ring = db.Region(box(-0.3, -0.3, hole_width + 0.3, 6.3)) - db.Region(box(0, 0, hole_width, 6.0))
    gate = hole_width / 2
    return ringed_nmos(ring, box(gate - 0.405, 2.0, gate + 0.405, 4.0),
                       box(gate - 0.065, 1.82, gate + 0.065, 4.18), (hole_width / 2, -0.15))


def ring_corner(far_x, far_y):
    """An NMOS in an L-shaped hole, its drain corner (far_x, far_y) um off the convex ring corner at the origin."""
    hole = db.Region(box(-2.2, -2.2, 3.2, 3.7)) - db.Region(box(-2.2, -2.2, 0, 0))
    ring = db.Region(box(-2.5, -2.5, 3.5, 4.0)) - hole
    return ringed_nmos(ring, box(0.2, 0.3, far_x, far_y), box(0.485, 0.12, 0.615, far_y + 0.18), (0.5, -2.35))


def corner_neck(overlap):
    """A p+ ring whose right stripe meets the bottom stripe only in an overlap x overlap square."""
    right = 3.0 - overlap
    ring = db.Region(box(0, 0, 3.0, 0.3)) + db.Region(box(0, 0, 0.3, 3.0))
    ring += db.Region(box(right, 0.3 - overlap, right + 0.3, 3.0)) + db.Region(box(0, 2.7, right + 0.3, 3.0))
    return ringed_nmos(ring.merged(), box(1.0, 1.1, 1.8, 1.9), box(1.335, 0.92, 1.465, 2.08), (1.5, 0.15))


def island_fills_ring(editor):
    """A 2 x 2 um ptap1 island in a 2.6 um ring hole: the island has more tap area than the ring."""
    ptap_region(editor, db.Region(box(-0.3, -0.3, 2.9, 2.9)) - db.Region(box(0, 0, 2.6, 2.6)), 1.3, -0.15)
    ptap_region(editor, db.Region(box(0.3, 0.3, 2.3, 2.3)), 1.3, 1.3)


def block_in_guard_ring(editor):
    """Three abutted inverters inside an outer p+ guard ring with its marker, label and VSS contact."""
    inverter = editor.child("inv", "hc_inv_1")
    for index in range(3):
        editor.place(inverter, index * INVERTER_WIDTH, 0)
    hole = box(-1.5, -1.5, 3 * INVERTER_WIDTH + 1.5, ROW.height + 1.5)
    ptap_region(editor, db.Region(hole).sized(um(0.3)) - db.Region(hole), 2.88, -1.65)


def row_of_cells(gap):
    """hc_inv_1, hc_fill_2 and hc_inv_1 abutted as instances; gap cuts the fill cell's inner p+ stripe."""
    def drawing(editor):
        inverter = editor.child("inv", "hc_inv_1")
        fill = editor.child("fill", 2)
        if gap:
            fill.cut("Activ", box(0.3, ROW.p_ring_inner[0] - 0.01, 0.6, ROW.p_ring_inner[1] + 0.01))
        editor.place(inverter, 0, 0)
        editor.place(fill, INVERTER_WIDTH, 0)
        editor.place(inverter, INVERTER_WIDTH + 0.96, 0)
    return drawing


def stripes_with_notches(editor):
    """Plain p+ and n+ tie stripes with 0.03 um steps, as the kit's cells draw them."""
    stripe = db.Region(box(0, -0.15, 4.0, 0.15)) + db.Region(box(1.0, 0.15, 1.3, 0.18)) + db.Region(box(2.6, 0.15, 2.9, 0.18))
    ptap_region(editor, stripe.merged(), 2.0, 0.0)
    n_stripe = db.Region(box(0, 3.63, 4.0, 3.93)) + db.Region(box(1.0, 3.6, 1.3, 3.63)) + db.Region(box(2.6, 3.6, 2.9, 3.63))
    editor.add_region("Activ", n_stripe.merged())
    editor.add("NWell", box(-0.3, 2.8, 4.3, 4.3))
    editor.label("well", 2.0, 3.78)
    editor.add("Cont", box(1.92, 3.70, 2.08, 3.86))
    editor.add("Metal1", box(1.8, 3.65, 2.2, 3.91))
    editor.canvas.text("Metal1.text", "VDD", 2.0, 3.78)


def cut_boxes(*boxes):
    """Cut each box out of a generated cell's Activ."""
    def drawing(editor):
        editor.cut("Activ", *[box(*item) for item in boxes])
    return drawing


def cut_psd(*boxes):
    """Cut each box out of a generated cell's pSD, leaving its Activ."""
    def drawing(editor):
        editor.cut("pSD", *[box(*item) for item in boxes])
    return drawing


def butted_source(editor):
    """The VSS source of the hc_inv_1 NMOS drawn down into the bottom p+ stripe, n+ up to the pSD edge."""
    nmos = editor.region("Activ") & db.Region(box(0.2, ROW.nmos_band[0] - 0.01, 1.72, ROW.nmos_band[1] + 0.01))
    ground = editor.region("Metal1").interacting(db.Region(box(-1, -1, 3, 0)))
    source = (editor.region("Cont") & nmos & ground).bbox()
    editor.add("Activ", db.Box(source.left - um(0.07), um(0.10), source.right + um(0.07), nmos.bbox().bottom + 1))


def island_in_ring(editor):
    """A 4 um p+ ring around a contacted ptap1 island at the centre of its hole."""
    ring = db.Region(box(-0.3, -0.3, 4.3, 4.3)) - db.Region(box(0, 0, 4.0, 4.0))
    island = db.Region(box(1.7, 1.7, 2.3, 2.3))
    for region, label in ((ring, (2.0, -0.15)), (island, (2.0, 2.0))):
        editor.add_region("Activ", region)
        editor.add_region("pSD", region.sized(um(0.03)))
        editor.add_region("Substrate", region.sized(um(0.03)))
        editor.label("sub!", *label)
        x, y = label
        editor.add("Cont", box(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
        editor.add("Metal1", box(x - 0.2, y - 0.13, x + 0.2, y + 0.13))
        editor.canvas.text("Metal1.text", "VSS", x, y)


# Tap deck cases
def cover_p_ring(layer, part):
    def drawing(editor):
        ring = editor.p_ring()
        if part:
            ring &= db.Region(box(-1, ROW.p_ring_inner[0], 3, ROW.p_ring_inner[1]))
        editor.add_region(layer, ring.sized(um(0.05)))
    return drawing


def hide_piece(side, depth=None):
    """EXTBlock over a piece of the inner p+ stripe, side um long and depth um of its width (all of it by default)."""
    def drawing(editor):
        top = ROW.p_ring_inner[1] + 0.05 if depth is None else ROW.p_ring_inner[0] + depth
        editor.add(HIDERS["EXTBlock"], box(0.8, ROW.p_ring_inner[0] - 0.05, 0.8 + side, top))
    return drawing


def drop_sub_label(editor):
    editor.drop_text("TEXT", "sub!")


def misplace_sub_label(editor):
    editor.move_text("TEXT", "sub!", INVERTER_WIDTH / 2, 1.0)


def drop_substrate_marker(editor):
    editor.set_region("Substrate", db.Region())


def cut_substrate_marker(editor):
    editor.cut("Substrate", box(-1, ROW.p_ring_inner[0] - 0.05, 3, ROW.p_ring_inner[1] + 0.05))


def drop_well_label(editor):
    editor.drop_text("TEXT", "well")


def tap_on_vdd(editor):
    """The tap cell's p+ contacts leave VSS and reach the VDD slab."""
    editor.cut("Cont", box(-1, -0.2, 2, 0.5))
    editor.cut("Metal1", box(0.1, ROW.rail_width / 2, 0.86, 0.5))
    editor.add("Metal1", box(0.38, 1.8, 0.58, 2.9))


# Sensitive deck cases
def sensitive_device(editor, left, label, drain_right=True):
    """One NMOS of 0.81 um Activ whose drain, labelled unless label is None, is its right or left end."""
    bottom, top = ROW.nmos_band[1] - 0.74, ROW.nmos_band[1]
    right = left + 0.81
    gate_left = left + 0.34
    drain = right - 0.15 if drain_right else left + 0.15
    editor.add("Activ", box(left, bottom, right, top))
    editor.add("GatPoly", box(gate_left, bottom - 0.18, gate_left + 0.13, top + 0.18))
    editor.add("Cont", box(drain - 0.08, bottom + 0.2, drain + 0.08, bottom + 0.36))
    editor.add("Metal1", box(drain - 0.1, bottom + 0.15, drain + 0.1, bottom + 0.41))
    if label:
        editor.label(label, drain, bottom + 0.28)


def sensitive_pairs(*pairs):
    """NMOS pairs whose labelled drains face each other, spacing um apart; a label of None is left out."""
    def drawing(editor):
        for start, spacing, first, second in pairs:
            sensitive_device(editor, start, first)
            sensitive_device(editor, start + 0.81 + spacing, second, drain_right=False)
    return drawing


def pair(spacing, first="sensitive:pair:n1", second="sensitive:pair:n2", start=0.40):
    return (start, spacing, first, second)


def placed_pairs(spacing, places=None, columns=1):
    """A cell with one sensitive pair, placed at each (x, y, rotation, mirror) or as a row of columns."""
    def drawing(editor):
        child = editor.child("pair", 8)
        sensitive_pairs(pair(spacing))(child)
        if columns > 1:
            editor.place(child, 0, 0, columns=columns, pitch=ROW.width(8))
        for x, y, rotation, mirror in places or []:
            editor.place(child, x, y, rotation, mirror)
    return drawing


def split_pair(editor, spacing, group="split"):
    """Two child cells that label one net each, the first turned by 90 degrees and the second mirrored,
    placed so that their drains face each other spacing um apart in the hole of the p+ ring."""
    first, second = editor.child("n1"), editor.child("n2")
    sensitive_device(first, 0.0, f"sensitive:{group}:n1")
    sensitive_device(second, 0.0, f"sensitive:{group}:n2")

    # drain of the turned cell at x 2.2 - 1.43 to 2.2 - 0.69, y 0.89 to 1.23; the mirrored drain
    # starts spacing um to its right, y 0.69 to 1.43
    editor.place(first, 2.2, 0.42, rotation=90)
    editor.place(second, 2.2 - 0.69 - 0.47 + spacing, 2.12, mirror=True)


def split_children(spacing):
    def drawing(editor):
        split_pair(editor, spacing)
    return drawing


def parent_placed_twice(editor):
    """A parent with a split pair 1.2 um apart, placed twice; in the second placement the top cell
    extends n1 by a drain 0.995 um from n2's."""
    parent = editor.child("parent", 12)
    split_pair(parent, 1.2)
    pitch = ROW.width(12)
    editor.place(parent, 0, 0)
    editor.place(parent, pitch, 0)

    # drain of n2 ends at x 3.05; a new drain on n1 starts 0.995 um right of it
    left = pitch + 3.05 + 0.995
    sensitive_device(editor, left, None, drain_right=False)
    drain = left + 0.15
    editor.add("Metal1", box(pitch + 1.10, 1.55, drain + 0.1, 1.70), box(pitch + 1.10, 1.0, pitch + 1.30, 1.70),
               box(drain - 0.1, 1.0, drain + 0.1, 1.70))


def three_levels(spacing):
    """n1 labelled in a cell two levels down, turned there and turned back above, and n2 in the top cell."""
    def drawing(editor):
        middle, leaf = editor.child("middle"), editor.child("leaf")
        sensitive_device(leaf, 0.40, "sensitive:deep:n1")
        middle.place(leaf, 0, 0, rotation=90)
        editor.place(middle, 0, 0, rotation=270)
        sensitive_device(editor, 0.40 + 0.81 + spacing, "sensitive:deep:n2", drain_right=False)
    return drawing


CASES = [
    Case("ring_clean", set(), "hc_inv_1 as generated", ("hc_inv_1", unchanged)),
    Case("ring_gap_p", {"RING.closed"}, "a gap cut into the inner p+ stripe", ("hc_inv_1", gap_in_inner_p_stripe)),
    Case("ring_gap_n", {"RING.closed"}, "a gap cut into the inner n+ stripe", ("hc_inv_1", gap_in_inner_n_stripe)),
    Case("ring_width_p", {"RING.width"}, "inner p+ stripe 0.005 um under the ring width",
         ("hc_inv_1", narrow_inner_p_stripe)),
    Case("ring_width_n", {"RING.width"}, "inner n+ stripe 0.005 um under the ring width",
         ("hc_inv_1", narrow_inner_n_stripe)),
    Case("ring_distance_at", set(), "channel centre exactly at the ring distance", (None, tall_ring(3.0))),
    Case("ring_distance_past", {"RING.distance"}, "channel centre 0.005 um past the ring distance",
         (None, tall_ring(3.01))),
    Case("tap_clean", set(), "hc_tap_1 as generated", ("hc_tap_1", unchanged)),
    Case("tap_no_sub_label", {"TAP.seen", "TAP.well"}, "p+ ring without its sub! label",
         ("hc_inv_1", drop_sub_label)),
    Case("tap_sub_label_in_hole", {"TAP.seen", "TAP.well"}, "sub! label in the hole, off the marker",
         ("hc_inv_1", misplace_sub_label)),
    Case("tap_no_marker", {"TAP.seen", "TAP.well"}, "p+ ring as a plain tie, no Substrate marker",
         ("hc_inv_1", drop_substrate_marker)),
    Case("tap_marker_part", {"TAP.seen"}, "Substrate marker off the inner p+ stripe",
         ("hc_inv_1", cut_substrate_marker)),
    Case("tap_no_well_label", {"TAP.seen", "TAP.well"}, "NWell without its well label",
         ("hc_inv_1", drop_well_label)),
    Case("tap_hidden_0.090", set(), "EXTBlock over 0.090 um2 of the p+ ring, under the tolerance",
         ("hc_inv_1", hide_piece(0.30))),
    Case("tap_hidden_0.105", {"TAP.seen"}, "EXTBlock over 0.105 um2 of the p+ ring, past the tolerance",
         ("hc_inv_1", hide_piece(0.35))),
    Case("tap_island_in_ring", set(), "a ptap1 island centred in the hole of a ptap1 ring", (None, island_in_ring)),
    Case("tap_on_vdd", {"TAP.net"}, "hc_tap_1 with its ptap1 tied to VDD", ("hc_tap_1", tap_on_vdd)),
    Case("tap_pmos_without_ring", {"RING.closed", "RING.distance", "TAP.well"}, "hc_inv_1 without its n+ ring",
         ("hc_inv_1", no_n_ring)),
    Case("sens_at_limit", set(), "sensitive drains exactly 1.0 um apart", (8, sensitive_pairs(pair(1.0)))),
    Case("sens_inside", {"SENS.spacing"}, "sensitive drains 0.995 um apart",
         (8, sensitive_pairs(pair(0.995)))),
    Case("sens_two_pairs", set(), "pairs a (1.1 um) and b (1.2 um) in one cell",
         (16, sensitive_pairs(pair(1.1, "sensitive:a:n1", "sensitive:a:n2"),
                              pair(1.2, "sensitive:b:n1", "sensitive:b:n2", start=4.0)))),
    Case("sens_two_pairs_swapped", set(), "pairs a (1.2 um) and b (1.1 um) in one cell",
         (16, sensitive_pairs(pair(1.2, "sensitive:a:n1", "sensitive:a:n2"),
                              pair(1.1, "sensitive:b:n1", "sensitive:b:n2", start=4.0)))),
    Case("ring_neck_0.297", {"RING.width"}, "stripes that meet only in a 0.21 um square, a 0.297 um neck",
         (None, corner_neck(0.21))),
    Case("ring_neck_0.198", {"RING.width"}, "stripes that meet only in a 0.14 um square, a 0.198 um neck",
         (None, corner_neck(0.14))),
    Case("ring_neck_0.301", set(), "stripes that meet in a 0.213 um square, a 0.301 um neck",
         (None, corner_neck(0.213))),
    Case("ring_corner_at", set(), "drain corner exactly 1.5 um (0.9, 1.2) off a convex ring corner",
         (None, ring_corner(0.9, 1.2))),
    Case("ring_corner_past", {"RING.distance"}, "drain corner 1.505 um (0.903, 1.204) off a convex ring corner",
         (None, ring_corner(0.903, 1.204))),
    Case("ring_corner_1.697", {"RING.distance"}, "drain corner 1.697 um (1.2, 1.2) off a convex ring corner",
         (None, ring_corner(1.2, 1.2))),
    Case("ring_psd_gap", {"RING.closed"}, "pSD cut across the inner p+ stripe, its Activ left whole",
         ("hc_inv_1", cut_psd((0.7, ROW.p_ring_inner[0] - 0.05, 1.2, ROW.p_ring_inner[1] + 0.05)))),
    Case("ring_butted_source", set(), "NMOS Activ merged into the bottom p+ stripe", ("hc_inv_1", butted_source)),
    Case("ring_gap_fill_p", {"RING.closed"}, "a gap cut into the inner p+ stripe of hc_fill_4",
         (4, cut_boxes((0.7, ROW.p_ring_inner[0] - 0.01, 1.2, ROW.p_ring_inner[1] + 0.01)))),
    Case("ring_gap_fill_n", {"RING.closed"}, "a gap cut into the inner n+ stripe of hc_fill_2",
         (2, cut_boxes((0.3, ROW.n_ring_inner[0] - 0.01, 0.6, ROW.n_ring_inner[1] + 0.01)))),
    Case("ring_gap_fill_corner", {"RING.closed"}, "the upper right corner of the p+ ring of hc_fill_4 cut away",
         (4, cut_boxes((1.6, ROW.p_ring_inner[0] - 0.4, 2.2, ROW.p_ring_inner[1] + 0.01)))),
    Case("ring_gaps_fill_sides", {"RING.closed", "TAP.net"},
         "both edge segments of the p+ ring of hc_fill_4 cut, two bars left, the inner one with no contact",
         (4, cut_boxes((-0.2, 0.3, 0.2, 1.7), (1.72, 0.3, 2.12, 1.7)))),
    Case("ring_row_clean", set(), "hc_inv_1, hc_fill_2 and hc_inv_1 abutted as instances", (None, row_of_cells(False))),
    Case("ring_row_fill_gap", {"RING.closed"}, "the same row with a gap cut into the fill cell's inner p+ stripe",
         (None, row_of_cells(True))),
    Case("tap_fill_1_clean", set(), "hc_fill_1 as generated, solid tap regions", (1, unchanged)),
    Case("tap_stripes_clean", set(), "plain tie stripes with 0.03 um steps and no ring", (None, stripes_with_notches)),
    Case("tap_island_fills_ring", set(), "a 2 x 2 um ptap1 island with more area than the ring around it",
         (None, island_fills_ring)),
    Case("tap_block_in_guard_ring", set(), "three abutted inverters inside an outer p+ guard ring",
         (None, block_in_guard_ring)),
    Case("tap_hidden_0.100", set(), "EXTBlock over exactly 0.100 um2 (0.40 x 0.25 um) of the p+ ring",
         ("hc_inv_1", hide_piece(0.40, 0.25))),
    Case("tap_hidden_0.105_part", {"TAP.seen"}, "EXTBlock over 0.105 um2 (0.42 x 0.25 um) of the p+ ring",
         ("hc_inv_1", hide_piece(0.42, 0.25))),
    Case("sens_two_instances", set(), "a cell with a pair at 1.0 um placed twice, once turned and mirrored",
         (None, placed_pairs(1.0, [(0, 0, 0, False), (10.0, 10.0, 90, True)]))),
    Case("sens_array_inside", {"SENS.spacing"}, "a cell with a pair at 0.995 um placed as a 1 x 3 array",
         (None, placed_pairs(0.995, columns=3))),
    Case("sens_split_inside", {"SENS.spacing"}, "n1 and n2 labelled in two child cells, one turned and one "
         "mirrored, 0.995 um apart", (8, split_children(0.995))),
    Case("sens_split_past", set(), "the same two child cells 1.005 um apart", (8, split_children(1.005))),
    Case("sens_parent_twice", {"SENS.spacing"}, "a parent of two labelled child cells placed twice, the second "
         "placement's n1 extended to 0.995 um from n2", (None, parent_placed_twice)),
    Case("sens_three_levels", {"SENS.spacing"}, "n1 labelled two levels below the top cell that labels n2, "
         "0.995 um apart", (8, three_levels(0.995))),
]
for hider in HIDERS:
    CASES.append(Case(f"tap_{hider.lower()}_full", {"TAP.seen", "TAP.well"}, f"{hider} over the whole p+ ring",
                      ("hc_inv_1", cover_p_ring(HIDERS[hider], part=False))))
    CASES.append(Case(f"tap_{hider.lower()}_part", {"TAP.seen"}, f"{hider} over the inner p+ stripe only",
                      ("hc_inv_1", cover_p_ring(HIDERS[hider], part=True))))


def build(path, cases=CASES):
    """Draw every case as a top cell of one GDS."""
    layout = db.Layout()
    layout.dbu = DBU
    for case in cases:
        base, drawing = case.draw
        editor = Editor(layout, case.name, base)
        drawing(editor)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    draw.write_gds(layout, path)
    return path


if __name__ == "__main__":
    target = build(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "cases" / "cases.gds")
    print(f"wrote {len(CASES)} cases to {target}")


def nested_single(editor):
    child = editor.child("n1")
    sensitive_device(child, 0.40, "sensitive:pair:n1")
    editor.place(child, 0, 0)


def twice_under_one_parent(editor):
    child = editor.child("n1")
    sensitive_device(child, 0.40, "sensitive:pair:n1")
    editor.place(child, 0, 0)
    editor.place(child, 3.0, 0)
    sensitive_device(editor, 1.8, "sensitive:pair:n2", drain_right=False)


def pair_beside_a_lone_label(editor):
    whole, lone = editor.child("pair", 8), editor.child("lone", 8)
    sensitive_pairs(pair(1.2))(whole)
    sensitive_device(lone, 0.40, "sensitive:pair:n1")
    editor.place(whole, 0, 0)
    editor.place(lone, ROW.width(8), 0)


# Inputs that the sensitive deck must refuse
BROKEN = [
    Case("sens_duplicate", set(), "one label twice",
         (8, sensitive_pairs(pair(1.2, "sensitive:pair:n1", "sensitive:pair:n1")))),
    Case("sens_single", set(), "a group with one labelled net",
         (8, sensitive_pairs(pair(1.2, "sensitive:pair:n1", None)))),
    Case("sens_garbled", set(), "a label without its net", (8, sensitive_pairs(pair(1.2, "sensitive:pair", "sensitive:pair:n2")))),
    Case("sens_single_nested", set(), "a group whose one labelled net lies in a child cell", (12, nested_single)),
    Case("sens_twice_under", set(), "a child cell labelling n1 placed twice beside n2 in its parent",
         (12, twice_under_one_parent)),
    Case("sens_no_partner", set(), "a cell with a whole pair beside a cell with n1 alone", (None, pair_beside_a_lone_label)),
]
