# Row and ring policy

from dataclasses import dataclass, fields, replace

# SG13G2 layout rules that the row and the generator lean on, in um, kept here
# so that the vertical budget can be tested against them
RULES = {
    "Act.a": 0.15, "Act.b": 0.21, "Act.d": 0.122,
    "Gat.a": 0.13, "Gat.b": 0.18, "Gat.b1": 0.25, "Gat.c": 0.18, "Gat.d": 0.07,
    "Cnt.a": 0.16, "Cnt.b": 0.18, "Cnt.b1": 0.20, "Cnt.c": 0.07, "Cnt.d": 0.07,
    "Cnt.e": 0.14, "Cnt.f": 0.11, "Cnt.g1": 0.09, "Cnt.g2": 0.09,
    "pSD.a": 0.31, "pSD.b": 0.31, "pSD.c": 0.18, "pSD.c1": 0.03,
    "pSD.d": 0.18, "pSD.d1": 0.03, "pSD.i": 0.30, "pSD.j": 0.30,
    "NW.a": 0.62, "NW.b": 0.62, "NW.e": 0.24, "NW.f": 0.24,
    "M1.a": 0.16, "M1.b": 0.18, "M1.c1": 0.05, "M1.d": 0.09, "M1.e": 0.22,
    "M2.a": 0.20, "M2.b": 0.21, "M2.d": 0.144,
    "V1.a": 0.19, "V1.c": 0.01, "V1.c1": 0.05,
    "LU.d": 6.0,
}

# Kit layers (layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "NWell": (31, 0), "Substrate": (40, 0),
    "TEXT": (63, 0), "prBoundary": (189, 4),
}

DBU = 0.001
GRID = 0.005
SIDE_KEEPOUT = 0.12            # non-rail Metal1 to the cell side, so that two cells keep M1.e


@dataclass(frozen=True)
class Row:
    site_width: float = 0.48
    height: float = 5.46
    rail_width: float = 0.44
    m1_pitch: float = 0.42
    m2_pitch: float = 0.48
    m2_offset: float = 0.24
    ring_width: float = 0.30

    # p+ ring (substrate tap) stripes
    p_ring_bottom: tuple = (-0.15, 0.15)
    p_ring_inner: tuple = (1.87, 2.17)

    # n+ ring (well tap) stripes
    n_ring_inner: tuple = (2.65, 2.95)
    n_ring_top: tuple = (5.31, 5.61)

    # implant and well edges
    psd_low_edge: float = 0.18
    psd_high_edge: float = 5.14
    nwell_bottom: float = 2.41
    nwell_margin: float = 0.39

    # device bands
    nmos_band: tuple = (0.48, 1.43)
    nmos_gate_contact: tuple = (1.57, 1.73)
    nmos_gate_pad: tuple = (1.50, 1.80)
    pmos_gate_pad: tuple = (3.02, 3.32)
    pmos_gate_contact: tuple = (3.09, 3.25)
    pmos_band: tuple = (3.39, 4.84)

    # ring contacts under the rails
    rail_contact: float = 0.16
    gate_length: float = 0.13

    # gate pitches along a device row, gate centre to gate centre
    @property
    def contacted_pitch(self):
        """Two gates with a diffusion contact between them (Cnt.f on both sides of Cnt.a)."""
        return round(self.gate_length + 2 * RULES["Cnt.f"] + RULES["Cnt.a"], 3)

    @property
    def uncontacted_pitch(self):
        """Two gates on one diffusion with no contact: their pads keep Gat.b."""
        pad = RULES["Cnt.a"] + 2 * RULES["Cnt.d"]
        return round(max(pad + RULES["Gat.b"], self.gate_length + RULES["Gat.b1"]), 3)

    @property
    def diffusion_end(self):
        """Activ beyond a gate edge that holds a contact (Cnt.f, Cnt.a, Cnt.c)."""
        return round(RULES["Cnt.f"] + RULES["Cnt.a"] + RULES["Cnt.c"], 3)

    @property
    def break_pitch(self):
        """Two gates on separate diffusions, Act.b apart."""
        return round(self.gate_length + 2 * self.diffusion_end + RULES["Act.b"], 3)

    @property
    def activ_margin(self):
        """Device Activ to the cell side: half an edge segment, then Act.b."""
        return round(self.ring_width / 2 + RULES["Act.b"], 3)

    @property
    def first_gate(self):
        """Least distance from the cell side to a gate centre."""
        return round(self.activ_margin + self.diffusion_end + self.gate_length / 2, 3)

    @property
    def nmos_max_finger(self):
        return round(self.nmos_band[1] - self.nmos_band[0], 3)

    @property
    def pmos_max_finger(self):
        return round(self.pmos_band[1] - self.pmos_band[0], 3)

    def width(self, sites):
        return round(sites * self.site_width, 3)

    def m1_track(self, j):
        return round(j * self.m1_pitch, 3)

    def m2_track(self, k):
        return round(self.m2_offset + k * self.m2_pitch, 3)

    def m2_tracks(self, sites):
        return [self.m2_track(k) for k in range(sites)]

    def usable_m1_tracks(self):
        """Track numbers whose 0.16 um wire keeps M1.e from both 0.44 um rails."""
        half_rail = self.rail_width / 2
        half_wire = RULES["M1.a"] / 2
        usable = []
        for j in range(1, round(self.height / self.m1_pitch)):
            y = self.m1_track(j)
            if (y - half_wire - half_rail >= RULES["M1.e"] - 1e-9
                    and self.height - half_rail - y - half_wire >= RULES["M1.e"] - 1e-9):
                usable.append(j)
        return usable

    def budget_gaps(self):
        """Vertical budget as (name, rule, lower edge, upper edge), bottom to top."""
        contact_half = self.rail_contact / 2
        return [
            ("bottom stripe encloses its contacts", "Cnt.c", contact_half, self.p_ring_bottom[1]),
            ("pSD encloses the bottom stripe", "pSD.c1", self.p_ring_bottom[1], self.psd_low_edge),
            ("pSD edge to NMOS channel", "pSD.j", self.psd_low_edge, self.nmos_band[0]),
            ("NMOS Activ to gate contact", "Cnt.e", self.nmos_band[1], self.nmos_gate_contact[0]),
            ("NMOS pad encloses its contact", "Cnt.d", self.nmos_gate_contact[1], self.nmos_gate_pad[1]),
            ("NMOS pad to inner p+ stripe", "Gat.d", self.nmos_gate_pad[1], self.p_ring_inner[0]),
            ("inner p+ stripe to NWell", "NW.f", self.p_ring_inner[1], self.nwell_bottom),
            ("NWell encloses inner n+ stripe", "NW.e", self.nwell_bottom, self.n_ring_inner[0]),
            ("inner n+ stripe to PMOS pad", "Gat.d", self.n_ring_inner[1], self.pmos_gate_pad[0]),
            ("PMOS pad encloses its contact", "Cnt.d", self.pmos_gate_pad[0], self.pmos_gate_contact[0]),
            ("PMOS gate contact to Activ", "Cnt.e", self.pmos_gate_contact[1], self.pmos_band[0]),
            ("pSD encloses PMOS channel", "pSD.i", self.pmos_band[1], self.psd_high_edge),
            ("pSD edge to top n+ stripe", "pSD.d1", self.psd_high_edge, self.n_ring_top[0]),
            ("top stripe encloses its contacts", "Cnt.c", self.height + contact_half, self.n_ring_top[1]),
        ]

    def check_budget(self):
        """Return one message for each gap of the budget that is under its rule."""
        errors = []
        for name, rule, low, high in self.budget_gaps():
            gap = round(high - low, 4)
            if gap < RULES[rule] - 1e-6:
                errors.append(f"{name}: {gap:.3f} um < {rule} {RULES[rule]:.3f} um")
        if self.nwell_margin < RULES["NW.e"] + self.ring_width / 2 - 1e-6:
            errors.append("NWell does not enclose the n+ edge segments by NW.e")
        if self.ring_width < RULES["Act.a"]:
            errors.append("ring stripe under Act.a")
        return errors

    def with_gap(self, index, gap):
        """A copy of the row with budget gap number index set to gap; all above it moves."""
        name, rule, low, high = self.budget_gaps()[index]
        shift = gap - (high - low)
        values = {}
        for field in fields(self):
            if field.name in _NOT_HEIGHTS:
                continue
            value = getattr(self, field.name)
            if isinstance(value, tuple):
                values[field.name] = tuple(round(v + shift, 4) if v >= high - 1e-9 else v for v in value)
            elif value >= high - 1e-9:
                values[field.name] = round(value + shift, 4)
        return replace(self, **values)


_NOT_HEIGHTS = {"site_width", "rail_width", "m1_pitch", "m2_pitch", "m2_offset", "ring_width",
                "nwell_margin", "rail_contact", "gate_length"}


ROW = Row()


# Tap devices of a cell, from its width alone
def tap_devices(sites, solid=False, row=ROW):
    """A and P (um2, um) of each tap region: the ring outline less its hole, or the solid outline.

    P counts the inner edge of a ring too, as the kit's LVS deck does.
    """
    outer_x = row.width(sites) + row.ring_width
    result = {}
    for name, low, high in (("ptap1", row.p_ring_bottom[0], row.p_ring_inner[1]),
                            ("ntap1", row.n_ring_inner[0], row.n_ring_top[1])):
        outer_y = high - low
        area, perimeter = outer_x * outer_y, 2 * (outer_x + outer_y)
        if not solid:
            hole_x = outer_x - 2 * row.ring_width
            hole_y = outer_y - 2 * row.ring_width
            area -= hole_x * hole_y
            perimeter += 2 * (hole_x + hole_y)
        result[name] = (round(area, 4), round(perimeter, 4))
    return result


def ring_tap(sites, row=ROW):
    return tap_devices(sites, solid=False, row=row)


def solid_tap(sites, row=ROW):
    return tap_devices(sites, solid=True, row=row)
