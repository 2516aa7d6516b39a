# Device placement

import math
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from ..row import GRID, ROW, RULES

# Solver limits, by count so that runs repeat exactly
SEED = 1
MAX_CONFLICTS = 200_000

NM = 1000
SUPPLIES = ("VDD", "VSS")
CHANNEL_TRACKS = 2             # j = 5 and 6; j = 4 and 7 lie within M1.b of the gate contacts
LARGE_ROW = 8                  # a row of more fingers starts its search from the order of its least width

# widest cell whose inner ring stripes reach the rail contacts within LU.d through the edge segments
WIDEST_WITHOUT_INNER_CONTACTS = 6.0


class PlacementError(Exception):
    pass


@dataclass
class Finger:
    name: str
    device: str
    type: str
    gate: str
    source: str
    drain: str
    width: float


@dataclass
class Slot:
    """A finger placed in its row: gate centre x, and the nets on its left and right."""
    finger: Finger
    x: float
    flipped: bool

    @property
    def left(self):
        return self.finger.drain if self.flipped else self.finger.source

    @property
    def right(self):
        return self.finger.source if self.flipped else self.finger.drain


@dataclass
class Diffusion:
    """One source or drain region of a row: its net, x extent and contact column, if any."""
    type: str
    net: str
    low: float
    high: float
    contact: float = None
    width: float = 0.0


@dataclass
class Placement:
    cell: str
    sites: int
    least_sites: int
    rows: dict = field(default_factory=dict)
    diffusions: list = field(default_factory=list)
    report: dict = field(default_factory=dict)


def fingers_of(cell):
    fingers = []
    for device in cell.devices:
        count = device.fingers
        for index in range(count):
            name = device.name if count == 1 else f"{device.name}.{index}"
            fingers.append(Finger(name, device.name, device.type, device.gate, device.source, device.drain,
                                  round(device.width / count, 3)))
    return fingers


def contact_needed(cell, fingers):
    """Nets whose diffusion needs a contact wherever it lies: ports, gate nets and nets on more than two ends."""
    ends = {}
    for finger in fingers:
        for net in (finger.source, finger.drain):
            ends[net] = ends.get(net, 0) + 1
    gates = {finger.gate for finger in fingers}
    return {net for net, count in ends.items() if net in cell.ports or net in gates or count != 2}


def _solver():
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_number_of_conflicts = MAX_CONFLICTS
    return solver


class _Model:
    """Slots, orientations and diffusion sharing of both rows, at a fixed width."""

    def __init__(self, cell, fingers, sites):
        self.model = cp_model.CpModel()
        self.cell = cell
        self.contacted = contact_needed(cell, fingers)
        self.sites = sites
        self.rows = {}
        for kind in ("nmos", "pmos"):
            members = [finger for finger in fingers if finger.type == kind]
            if members:
                self.rows[kind] = self._row(kind, members)
                if len(members) > LARGE_ROW:
                    _, order = row_bound(members, self.contacted)
                    for slot, (f, flipped) in enumerate(order):
                        for o in (0, 1):
                            self.model.AddHint(self.rows[kind]["orient"][f, slot, o], int(o == flipped))

    def _row(self, kind, members):
        model = self.model
        count = len(members)
        orient = {}
        for f in range(count):
            for s in range(count):
                for o in (0, 1):
                    orient[f, s, o] = model.NewBoolVar(f"{kind}_z{f}_{s}_{o}")
        for f in range(count):
            model.AddExactlyOne(orient[f, s, o] for s in range(count) for o in (0, 1))
        for s in range(count):
            model.AddExactlyOne(orient[f, s, o] for f in range(count) for o in (0, 1))

        def left(f, o):
            return members[f].drain if o else members[f].source

        def right(f, o):
            return members[f].source if o else members[f].drain

        # junction kinds between neighbouring slots
        pitches, kinds = [], []
        for s in range(count - 1):
            shared_contacted, shared_bare = [], []
            for f in range(count):
                for g in range(count):
                    if f == g:
                        continue
                    for o in (0, 1):
                        for p in (0, 1):
                            net = right(f, o)
                            if net != left(g, p):
                                continue
                            both = model.NewBoolVar(f"{kind}_j{s}_{f}{o}_{g}{p}")
                            # sharing is allowed, not forced: a break may keep a sensitive pair apart
                            model.AddImplication(both, orient[f, s, o])
                            model.AddImplication(both, orient[g, s + 1, p])
                            (shared_contacted if net in self.contacted else shared_bare).append(both)
            contacted = model.NewBoolVar(f"{kind}_c{s}")
            bare = model.NewBoolVar(f"{kind}_u{s}")
            model.Add(contacted == sum(shared_contacted))
            model.Add(bare == sum(shared_bare))
            pitch = model.NewIntVar(0, 2000, f"{kind}_pitch{s}")
            model.Add(pitch == round(ROW.uncontacted_pitch * NM) * bare + round(ROW.contacted_pitch * NM) * contacted
                      + round(ROW.break_pitch * NM) * (1 - bare - contacted))
            pitches.append(pitch)
            kinds.append((contacted, bare))

        # gate centres on the 5 nm grid, inside the Activ margins
        step = round(GRID * NM)
        offset = self.model.NewIntVar(0, 64 * 100, f"{kind}_offset")
        xs = [self.model.NewIntVar(0, 64 * 480, f"{kind}_x{s}") for s in range(count)]
        model.Add(xs[0] == step * offset)
        for s in range(count - 1):
            model.Add(xs[s + 1] == xs[s] + pitches[s])
        first = round(ROW.first_gate * NM)
        model.Add(xs[0] >= first)
        model.Add(xs[-1] <= round(ROW.site_width * NM) * self.sites - first)
        return {"members": members, "orient": orient, "xs": xs, "kinds": kinds, "count": count,
                "left": left, "right": right}

    def exclude(self, rows):
        """Forbid the slot order and orientation of an earlier placement."""
        same = []
        for kind, slots in rows.items():
            row = self.rows[kind]
            names = [finger.name for finger in row["members"]]
            for s, (finger, _, flipped) in enumerate(slots):
                same.append(row["orient"][names.index(finger), s, int(flipped)])
        self.model.AddBoolOr([flag.Not() for flag in same])

    def finger_x(self, kind, f):
        """An integer variable equal to the gate centre of finger f of a row."""
        row = self.rows[kind]
        x = self.model.NewIntVar(0, 64 * 480, f"{kind}_fx{f}")
        for s in range(row["count"]):
            for o in (0, 1):
                self.model.Add(x == row["xs"][s]).OnlyEnforceIf(row["orient"][f, s, o])
        return x

    def side_net(self, kind, s, side, net):
        """A boolean that is true when the slot's left or right diffusion is on net."""
        row = self.rows[kind]
        terms = [row["orient"][f, s, o] for f in range(row["count"]) for o in (0, 1)
                 if (row["left"] if side == "left" else row["right"])(f, o) == net]
        flag = self.model.NewBoolVar(f"{kind}_{s}_{side}_{net}")
        self.model.Add(flag == sum(terms))
        return flag

    def side_extent(self, kind, s, side):
        """Low and high x of the diffusion on one side of a slot, as integer expressions."""
        row = self.rows[kind]
        half = round(ROW.gate_length * NM / 2)
        end = round(ROW.diffusion_end * NM)
        x = row["xs"][s]
        count = row["count"]
        if side == "right":
            reach = self.model.NewIntVar(0, 2000, f"{kind}_r{s}")
            if s == count - 1:
                self.model.Add(reach == end)
            else:
                contacted, bare = row["kinds"][s]
                self.model.Add(reach == (round(ROW.contacted_pitch * NM) - 2 * half) * contacted
                               + (round(ROW.uncontacted_pitch * NM) - 2 * half) * bare
                               + end * (1 - contacted - bare))
            return x + half, x + half + reach
        reach = self.model.NewIntVar(0, 2000, f"{kind}_l{s}")
        if s == 0:
            self.model.Add(reach == end)
        else:
            contacted, bare = row["kinds"][s - 1]
            self.model.Add(reach == (round(ROW.contacted_pitch * NM) - 2 * half) * contacted
                           + (round(ROW.uncontacted_pitch * NM) - 2 * half) * bare
                           + end * (1 - contacted - bare))
        return x - half - reach, x - half


def row_bound(members, contacted):
    """The least width in sites of one row, and an order that reaches it.

    Each finger is an edge between its two diffusion nets, and a row is a chain of trails through that
    graph, joined by diffusion breaks. A connected part with k odd nets needs max(1, k / 2) trails
    (Euler), and a trail passes each net that it meets inside at that net's gate pitch. Each part is
    walked by Hierholzer's method, with its odd nets but two paired by extra edges at which the walk is
    then cut; a part with no odd net is opened at a net of the larger pitch.
    """
    edges = [(finger.source, finger.drain) for finger in members]
    adjacent = {}
    for number, (a, b) in enumerate(edges):
        adjacent.setdefault(a, []).append(number)
        adjacent.setdefault(b, []).append(number)

    def pitch(net):
        return ROW.uncontacted_pitch if net not in contacted else ROW.contacted_pitch

    trails, seen = [], set()
    for first in range(len(edges)):
        if first in seen:
            continue
        part, stack = set(), [edges[first][0]]
        while stack:
            net = stack.pop()
            if net in part:
                continue
            part.add(net)
            stack += [other for number in adjacent[net] for other in edges[number]]
        numbers = sorted({number for net in part for number in adjacent[net]})
        seen.update(numbers)
        odd = sorted(net for net in part if len(adjacent[net]) % 2)
        links = {number: edges[number] for number in numbers}
        for index in range(2, len(odd), 2):
            links[("extra", index)] = (odd[index], odd[index + 1])
        begin = odd[0] if odd else max(sorted(part), key=pitch)
        walk = _walk(begin, links)
        trail = []
        for number, flipped in walk:
            if isinstance(number, tuple):
                trails.append(trail)
                trail = []
            else:
                trail.append((number, flipped))
        trails.append(trail)

    # gate centres from the first to the last, then the margins on both sides
    span, order = 0.0, []
    for index, trail in enumerate(trail for trail in trails if trail):
        if index:
            span += ROW.break_pitch
        for position, (number, flipped) in enumerate(trail):
            if position:
                left = edges[number][1] if flipped else edges[number][0]
                span += pitch(left)
            order.append((number, flipped))
    width = span + 2 * ROW.first_gate
    return math.ceil(round(width / ROW.site_width, 6)), order


def _walk(begin, links):
    """Hierholzer's walk over every link from one net: (link, flipped) in order, flipped when a link is
    walked from its second net to its first."""
    touching = {}
    for key, (a, b) in links.items():
        touching.setdefault(a, []).append(key)
        touching.setdefault(b, []).append(key)
    unused = set(links)
    stack, path = [(begin, None)], []
    while stack:
        net, via = stack[-1]
        free = [key for key in touching[net] if key in unused]
        if free:
            key = free[0]
            unused.discard(key)
            a, b = links[key]
            stack.append((b if a == net else a, (key, a != net)))
        else:
            stack.pop()
            if via is not None:
                path.append(via)
    path.reverse()
    return path


def _sensitive_pairs(cell):
    pairs = []
    for group in cell.sensitive:
        nets = group.get("nets", [])
        for i in range(len(nets)):
            for j in range(i + 1, len(nets)):
                pairs.append((group.get("name", "pair"), nets[i], nets[j]))
    return pairs


def _spacing(built, pairs):
    """An integer variable no greater than the x distance of every two diffusions of a sensitive pair in one row."""
    model = built.model
    smallest = model.NewIntVar(0, 64 * 480, "smallest_spacing")
    big = 64 * 480
    for kind, row in built.rows.items():
        sides = [(s, side) for s in range(row["count"]) for side in ("left", "right")]
        extents = {key: built.side_extent(kind, *key) for key in sides}
        for _, first, second in pairs:
            for a, b in ((first, second), (second, first)):
                flags_a = {key: built.side_net(kind, key[0], key[1], a) for key in sides}
                flags_b = {key: built.side_net(kind, key[0], key[1], b) for key in sides}
                for key_a in sides:
                    for key_b in sides:
                        if key_a == key_b:
                            continue
                        low_a, high_a = extents[key_a]
                        low_b, high_b = extents[key_b]
                        if (key_b[0], key_b[1] == "right") < (key_a[0], key_a[1] == "right"):
                            continue
                        # region b lies right of region a in slot order
                        model.Add(smallest <= low_b - high_a + big * (2 - flags_a[key_a] - flags_b[key_b]))
    return smallest


def least_sites(cell):
    """The least width, in sites, at which the cell's fingers can be placed, proved optimal."""
    return _least(cell)[0]


def _least(cell):
    """The least width and the conflicts spent on it: none, because the bound of each row is exact and
    its order reaches it (see row_bound)."""
    fingers = fingers_of(cell)
    contacted = contact_needed(cell, fingers)
    least = max(1, len(cell.inputs) + len(cell.outputs) + 2)
    for kind in ("nmos", "pmos"):
        members = [finger for finger in fingers if finger.type == kind]
        if members:
            least = max(least, row_bound(members, contacted)[0])
    return least, 0


def place(cell, excluded=()):
    """Place every finger at the cell's fixed width; return the placement with the solver's report.

    excluded: earlier placements (their report's rows) that the router could not route.
    """
    fingers = fingers_of(cell)
    least, least_conflicts = _least(cell)
    if cell.sites < least:
        raise PlacementError(f"{cell.name}: no placement in {cell.sites} sites; the least is {least}")
    if cell.sites > least + 1:
        raise PlacementError(f"{cell.name}: {cell.sites} sites is more than one over the least, {least}")
    if cell.width > WIDEST_WITHOUT_INNER_CONTACTS:
        raise PlacementError(f"{cell.name}: {cell.width} um needs inner ring contacts, which are not drawn yet")
    stages = {"width": {"status": "OPTIMAL", "conflicts": least_conflicts}}
    fixed = {}

    # sensitive spacing: the specification's limit is hard, the largest smallest spacing the goal
    pairs = _sensitive_pairs(cell)
    if pairs:
        built = _Model(cell, fingers, sites=cell.sites)
        smallest = _spacing(built, pairs)
        limit = round(cell.spacing_limit * NM)
        built.model.Add(smallest >= limit)
        built.model.Maximize(smallest)
        solver = _solver()
        status = solver.Solve(built.model)
        stages["spacing"] = {"status": solver.StatusName(status), "conflicts": solver.NumConflicts()}
        if status == cp_model.INFEASIBLE:
            raise PlacementError(f"{cell.name}: no placement in {cell.sites} sites keeps every sensitive pair "
                                 f"{cell.spacing_limit} um apart")
        if status != cp_model.OPTIMAL:
            raise PlacementError(f"{cell.name}: sensitive spacing ended {solver.StatusName(status)}")
        fixed["smallest"] = int(solver.Value(smallest))

    # wire length: gate nets and shared diffusion nets close together, both rows
    built = _Model(cell, fingers, sites=cell.sites)
    for earlier in excluded:
        built.exclude(earlier)
    if "smallest" in fixed:
        built.model.Add(_spacing(built, pairs) >= fixed["smallest"])
    positions = {}
    for kind, row in built.rows.items():
        for f, finger in enumerate(row["members"]):
            positions[kind, f] = built.finger_x(kind, f)
    spans = []
    nets = {}
    for (kind, f), x in positions.items():
        finger = built.rows[kind]["members"][f]
        for net in (finger.gate, finger.source, finger.drain):
            if net not in SUPPLIES:
                nets.setdefault(net, []).append(x)
    for net, xs in sorted(nets.items()):
        if len(xs) < 2:
            continue
        low = built.model.NewIntVar(0, 64 * 480, f"low_{net}")
        high = built.model.NewIntVar(0, 64 * 480, f"high_{net}")
        built.model.AddMinEquality(low, xs)
        built.model.AddMaxEquality(high, xs)
        spans.append(high - low)
    channel = _channel_density(built, positions)
    # the leftmost offsets break ties, so that every run draws the same cell
    built.model.Minimize(sum(spans) * 1000 + sum(built.rows[kind]["xs"][0] for kind in built.rows))
    solver = _solver()
    status = solver.Solve(built.model)
    stages["wire_length"] = {"status": solver.StatusName(status), "conflicts": solver.NumConflicts()}
    if status != cp_model.OPTIMAL:
        raise PlacementError(f"{cell.name}: placement ended {solver.StatusName(status)} in {cell.sites} sites")

    placement = Placement(cell.name, cell.sites, least)
    for kind, row in built.rows.items():
        slots = []
        for s in range(row["count"]):
            for f in range(row["count"]):
                for o in (0, 1):
                    if solver.Value(row["orient"][f, s, o]):
                        slots.append(Slot(row["members"][f], solver.Value(row["xs"][s]) / NM, bool(o)))
        placement.rows[kind] = slots
        shared = [bool(solver.Value(contacted) or solver.Value(bare)) for contacted, bare in row["kinds"]]
        placement.diffusions += diffusions_of(kind, slots, built.contacted, shared)
    placement.report = {
        "cell": cell.name, "sites": cell.sites, "least_sites": least,
        "rows": {kind: [(slot.finger.name, slot.x, slot.flipped) for slot in slots]
                 for kind, slots in placement.rows.items()},
        "channel_density": solver.Value(channel),
        "sensitive_spacing_um": None,
        "stages": stages,
    }
    if "smallest" in fixed:
        placement.report["sensitive_spacing_um"] = fixed["smallest"] / NM
    return placement


def _channel_density(built, positions):
    """Gate nets whose NMOS and PMOS gates sit at different x must jog along the channel between
    the rows; at most CHANNEL_TRACKS of them, and as many more as the cell has free Metal2 tracks, may
    pass any gate position."""
    model = built.model
    gates = {}
    for (kind, f), x in positions.items():
        finger = built.rows[kind]["members"][f]
        gates.setdefault(finger.gate, {}).setdefault(kind, []).append(x)
    spans = []
    for net, kinds in sorted(gates.items()):
        if len(kinds) < 2:
            continue
        xs = kinds["nmos"] + kinds["pmos"]
        low = model.NewIntVar(0, 64 * 480, f"jog_low_{net}")
        high = model.NewIntVar(0, 64 * 480, f"jog_high_{net}")
        model.AddMinEquality(low, xs)
        model.AddMaxEquality(high, xs)
        spans.append((net, low, high))
    worst = model.NewIntVar(0, max(len(spans), 1), "channel_density")
    for x in positions.values():
        inside = []
        for net, low, high in spans:
            flag = model.NewBoolVar(f"jog_{net}_over")
            before = model.NewBoolVar(f"jog_{net}_before")
            after = model.NewBoolVar(f"jog_{net}_after")
            model.Add(low < x).OnlyEnforceIf(before)
            model.Add(low >= x).OnlyEnforceIf(before.Not())
            model.Add(high > x).OnlyEnforceIf(after)
            model.Add(high <= x).OnlyEnforceIf(after.Not())
            model.AddBoolAnd([before, after]).OnlyEnforceIf(flag)
            model.AddBoolOr([before.Not(), after.Not()]).OnlyEnforceIf(flag.Not())
            inside.append(flag)
        model.Add(worst >= sum(inside))
    model.Add(worst <= CHANNEL_TRACKS + free_metal2_tracks(built.cell))
    return worst


def free_metal2_tracks(cell):
    """Metal2 tracks that the router may use to cross the channel: all but the two edge tracks and one
    a pin."""
    return max(0, cell.sites - 2 - len(cell.inputs) - len(cell.outputs))


def diffusions_of(kind, slots, contacted, shared):
    """The source and drain regions of a placed row, with a contact column where the net needs one.

    shared[i] tells whether slots i and i + 1 share their diffusion.
    """
    half = ROW.gate_length / 2
    end = ROW.diffusion_end
    regions = []
    for index, slot in enumerate(slots):
        width = slot.finger.width
        if index == 0 or not shared[index - 1]:
            contact = round(slot.x - half - RULES["Cnt.f"] - RULES["Cnt.a"] / 2, 3)
            regions.append(Diffusion(kind, slot.left, round(slot.x - half - end, 3), round(slot.x - half, 3),
                                     contact, width))
        if index + 1 < len(slots) and shared[index]:
            following = slots[index + 1]
            middle = round((slot.x + following.x) / 2, 3)
            regions.append(Diffusion(kind, slot.right, round(slot.x + half, 3), round(following.x - half, 3),
                                     middle if slot.right in contacted else None,
                                     min(width, following.finger.width)))
        else:
            contact = round(slot.x + half + RULES["Cnt.f"] + RULES["Cnt.a"] / 2, 3)
            regions.append(Diffusion(kind, slot.right, round(slot.x + half, 3), round(slot.x + half + end, 3),
                                     contact, width))
    return regions

