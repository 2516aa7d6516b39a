# Device placement

from dataclasses import dataclass

from ortools.sat.python import cp_model

from ..row import ROW

# Solver limits, by count so that runs repeat exactly
SEED = 1
MAX_CONFLICTS = 200_000

# Column footprint in nm, relative to the track of its left strip
NM = 1000
GATE_FROM_STRIP = 225          # contact pad edge to gate, Cnt.f plus the pad
SOURCE_FROM_GATE = 255         # half gate, Cnt.f, half contact
ACTIV_EXTENSION = 340          # Cnt.c, contact, Cnt.f
ACTIV_FROM_EDGE = 360          # edge segment half width, then Act.b and pSD.c
COLUMN_TRACKS = 3              # two strips and one free track for Act.b


class PlacementError(Exception):
    pass


# A column holds the NMOS and the PMOS of one gate net. It spans two Metal2
# tracks, the gate strip on one and the drain contacts on the other, so that
# both land on the Via1 grid.
@dataclass
class Column:
    gate: str
    nmos: object = None
    pmos: object = None
    track: int = 0
    flipped: bool = False

    def strip_track(self):
        return self.track + (1 if self.flipped else 0)

    def drain_track(self):
        return self.track + (0 if self.flipped else 1)

    def gate_x(self):
        left = ROW.m2_track(self.track)
        offset = (ROW.m2_pitch * NM - GATE_FROM_STRIP) if self.flipped else GATE_FROM_STRIP
        return round(left + offset / NM, 3)

    def source_x(self):
        side = -1 if not self.flipped else 1
        return round(self.gate_x() + side * SOURCE_FROM_GATE / NM, 3)

    def drain_x(self):
        return ROW.m2_track(self.drain_track())

    def activ(self):
        half = (ROW.gate_length * NM / 2 + ACTIV_EXTENSION) / NM
        return round(self.gate_x() - half, 3), round(self.gate_x() + half, 3)


def columns_of(cell):
    columns = {}
    for device in cell.devices:
        column = columns.setdefault(device.gate, Column(gate=device.gate))
        if getattr(column, device.type) is not None:
            raise PlacementError(f"{cell.name}: two {device.type.upper()} on gate {device.gate}; "
                                 "stacked and folded devices are not placed yet")
        setattr(column, device.type, device)
    return list(columns.values())


def _model(columns, sites=None, max_sites=64):
    model = cp_model.CpModel()
    site_count = model.NewIntVar(1, max_sites, "sites") if sites is None else sites
    tracks, flips, intervals = [], [], []
    for index, column in enumerate(columns):
        track = model.NewIntVar(0, max_sites, f"track{index}")
        flip = model.NewBoolVar(f"flip{index}")
        end = model.NewIntVar(0, max_sites + COLUMN_TRACKS, f"end{index}")
        intervals.append(model.NewIntervalVar(track, COLUMN_TRACKS, end, f"span{index}"))

        # keep Activ clear of the ring edge segments
        left_track = int(ROW.m2_offset * NM) + int(ROW.m2_pitch * NM) * track
        gate_low = GATE_FROM_STRIP
        gate_high = int(ROW.m2_pitch * NM) - GATE_FROM_STRIP
        half = int(ROW.gate_length * NM / 2) + ACTIV_EXTENSION
        gate = left_track + gate_low + (gate_high - gate_low) * flip
        model.Add(gate - half >= ACTIV_FROM_EDGE)
        model.Add(gate + half <= int(ROW.site_width * NM) * site_count - ACTIV_FROM_EDGE)
        tracks.append(track)
        flips.append(flip)
    model.AddNoOverlap(intervals)
    return model, site_count, tracks, flips


def _solver():
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_number_of_conflicts = MAX_CONFLICTS
    return solver


def least_sites(cell):
    """The least width, in sites, at which the cell's columns can be placed."""
    columns = columns_of(cell)
    model, site_count, tracks, flips = _model(columns)
    model.Minimize(site_count)
    solver = _solver()
    status = solver.Solve(model)
    if status != cp_model.OPTIMAL:
        raise PlacementError(f"{cell.name}: the least width was not proved ({solver.StatusName(status)})")
    return int(solver.Value(site_count))


def place(cell):
    """Place the columns at the cell's fixed width and return them with the solver's report."""
    columns = columns_of(cell)
    least = least_sites(cell)
    if cell.sites < least:
        raise PlacementError(f"{cell.name}: no placement in {cell.sites} sites; the least is {least}")
    if cell.sites > least + 1:
        raise PlacementError(f"{cell.name}: {cell.sites} sites is more than one over the least, {least}")
    model, _, tracks, flips = _model(columns, sites=cell.sites)

    # prefer the leftmost, unflipped order so that ties resolve the same way every run
    model.Minimize(sum(2 * track + flip for track, flip in zip(tracks, flips)))
    solver = _solver()
    status = solver.Solve(model)
    if status != cp_model.OPTIMAL:
        raise PlacementError(f"{cell.name}: placement ended {solver.StatusName(status)} in {cell.sites} sites")
    for column, track, flip in zip(columns, tracks, flips):
        column.track = int(solver.Value(track))
        column.flipped = bool(solver.Value(flip))
    report = {"cell": cell.name, "sites": cell.sites, "least_sites": least,
              "columns": [(column.gate, column.track, column.flipped) for column in columns],
              "sensitive_spacing_um": None}
    return columns, report
