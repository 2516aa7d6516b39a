# Device placement

import math
import random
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
LATCH_UP = RULES["LU.d"]
RING_REACH = {"nmos": 2.0, "pmos": 2.7}    # inner stripe to a rail contact through an edge segment
REACH_MARGIN = 0.2

# a break wide enough for a supply strap between the two contact columns, M1.b from each
CONTACT_OFFSET = round(ROW.gate_length / 2 + RULES["Cnt.f"] + RULES["Cnt.a"] / 2, 3)
WINDOW_PITCH = round(2 * (CONTACT_OFFSET + RULES["M1.b"] + RULES["M1.a"]), 3)
WINDOW_APART = 1.0             # the two windows block different channel tracks, so keep them apart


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
    windows: dict = field(default_factory=dict)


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


def row_bound(members, contacted, window=False, apart=()):
    """The least width in sites of one row, and an order that reaches it.

    Each finger is an edge between its two diffusion nets, and a row is a chain of trails through that
    graph, joined by diffusion breaks. Only fingers of one width share a diffusion, so each width is a
    graph of its own. A connected part with k odd nets needs max(1, k / 2) trails (Euler), and a trail
    passes each net that it meets inside at that net's gate pitch. Each part is walked by Hierholzer's
    method, with its odd nets but two paired by extra edges at which the walk is then cut; a part with
    no odd net is opened at a net of the larger pitch. With window, one break is widened to hold an
    inner ring contact, or the row is cut at its widest junction to make one.

    apart lists the sensitive groups. Two fingers that share a diffusion hold their other ends one gate
    pitch apart, under the spacing limit, so a net whose fingers of one width all lead to members of
    one group is split into one net for each member: no trail may pass from one member to another.
    """
    edges = [(finger.source, finger.drain) for finger in members]
    for width in sorted({finger.width for finger in members}):
        chosen = [number for number, finger in enumerate(members) if finger.width == width]
        far = {}
        for number in chosen:
            a, b = edges[number]
            far.setdefault(a, []).append((number, b))
            far.setdefault(b, []).append((number, a))
        for net, ends in far.items():
            for group in apart:
                if all(end in group for _, end in ends) and len({end for _, end in ends}) > 1:
                    for number, end in ends:
                        a, b = edges[number]
                        edges[number] = (f"{net}#{end}" if a == net else a, f"{net}#{end}" if b == net else b)

    def pitch(net):
        net = net.split("#")[0]
        return ROW.uncontacted_pitch if net not in contacted else ROW.contacted_pitch

    trails = []
    for width in sorted({finger.width for finger in members}):
        chosen = [number for number, finger in enumerate(members) if finger.width == width]
        trails += _trails(edges, chosen, pitch)

    # gate centres from the first to the last, then the margins on both sides
    span, order, junctions = 0.0, [], []
    for index, trail in enumerate(trail for trail in trails if trail):
        if index:
            span += ROW.break_pitch
        for position, (number, flipped) in enumerate(trail):
            if position:
                left = edges[number][1] if flipped else edges[number][0]
                span += pitch(left)
                junctions.append(pitch(left))
            order.append((number, flipped))
    if window:
        if len([trail for trail in trails if trail]) > 1:
            span += WINDOW_PITCH - ROW.break_pitch
        else:
            span += WINDOW_PITCH - max(junctions, default=WINDOW_PITCH)
    width = span + 2 * ROW.first_gate
    return math.ceil(round(width / ROW.site_width, 6)), order


def _trails(edges, chosen, pitch):
    """The fewest trails that pass every chosen edge once."""
    adjacent = {}
    for number in chosen:
        a, b = edges[number]
        adjacent.setdefault(a, []).append(number)
        adjacent.setdefault(b, []).append(number)
    trails, seen = [], set()
    for first in chosen:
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
        trail = []
        for number, flipped in _walk(begin, links):
            if isinstance(number, tuple):
                trails.append(trail)
                trail = []
            else:
                trail.append((number, flipped))
        trails.append(trail)
    return trails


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


def _groups(cell):
    """The sensitive groups as sets of nets, when a shared junction would break their spacing."""
    if ROW.contacted_pitch + ROW.gate_length >= cell.spacing_limit:
        return ()
    return [set(group.get("nets", [])) for group in cell.sensitive]


def least_sites(cell):
    """The least width, in sites, at which the cell's fingers can be placed, proved optimal."""
    return _least(cell)[0]


def _least(cell):
    """The least width and the conflicts spent on it: none, because the bound of each row is exact and
    its order reaches it (see row_bound)."""
    fingers = fingers_of(cell)
    contacted = contact_needed(cell, fingers)
    pins = max(1, len(cell.inputs) + len(cell.outputs) + 2)
    for window in (False, True):
        least = pins
        for kind in ("nmos", "pmos"):
            members = [finger for finger in fingers if finger.type == kind]
            if members:
                least = max(least, row_bound(members, contacted, window, _groups(cell))[0])
        if ROW.width(least) <= WIDEST_WITHOUT_INNER_CONTACTS:
            break
    return least, 0


def width_error(cell, least):
    """Why the cell's width breaks the width rule, or None."""
    if cell.sites > least + cell.sites_over_least:
        return (f"{cell.name}: {cell.sites} sites is more than {('one', 'two')[cell.sites_over_least - 1]} over "
                f"the least, {least}")
    return None


def place(cell, excluded=()):
    """Place every finger at the cell's fixed width; return the placement with the solver's report.

    excluded: earlier placements (their report's rows) that the router could not route.
    """
    fingers = fingers_of(cell)
    least, least_conflicts = _least(cell)
    if cell.sites < least:
        raise PlacementError(f"{cell.name}: no placement in {cell.sites} sites; the least is {least}")
    if width_error(cell, least):
        raise PlacementError(width_error(cell, least))
    rows = [[finger for finger in fingers if finger.type == kind] for kind in ("nmos", "pmos")]
    if cell.width > WIDEST_WITHOUT_INNER_CONTACTS or max(len(row) for row in rows) > LARGE_ROW:
        return _place_chains(cell, fingers, least, len(excluded))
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



def _spread(xs, shared, window, last, keep=lambda middle: True):
    """Widen breaks, left to right, to the window's pitch while the row still fits, so that each holds
    a free Metal1 column between its contact columns. A break left of the window is widened only where
    keep() holds for the window's middle as it would then lie."""
    xs = list(xs)
    extra = round(WINDOW_PITCH - ROW.break_pitch, 3)
    for index, share in enumerate(shared):
        if share or index == window or xs[-1] + extra > last + 1e-9:
            continue
        if window is not None and index < window and not keep((xs[window] + xs[window + 1]) / 2 + extra):
            continue
        for later in range(index + 1, len(xs)):
            xs[later] = round(xs[later] + extra, 3)
    return xs


def window_range(kind, width):
    """Where the middle of a row's window may lie so that its contact keeps every point of the inner
    stripe within LU.d of a contact, the edge segments covering the ends, and inside the first and last
    gate centres, where a break can lie."""
    reach = LATCH_UP - RING_REACH[kind] - REACH_MARGIN
    low = max(width - reach - LATCH_UP + REACH_MARGIN, ROW.first_gate)
    high = min(reach + LATCH_UP - REACH_MARGIN, width - ROW.first_gate)
    return round(low, 3), round(high, 3)


# Large rows: annealing over finger orders, by count
SEARCH_MOVES = 60_000


def _arrange(cell, fingers, windows, pairs, seed):
    """Orders and orientations of both rows that fit the width, hold a window where one is needed and
    keep the sensitive pairs apart, found by simulated annealing; None if no such arrangement turned
    up. The cost weighs width over the limit, then spacing under the limit, then the smallest spacing
    up to twice the limit, then wire length."""
    contacted = contact_needed(cell, fingers)
    rows = {kind: [finger for finger in fingers if finger.type == kind] for kind in ("nmos", "pmos")}
    rows = {kind: members for kind, members in rows.items() if members}
    limit = cell.width - ROW.first_gate
    spacing = cell.spacing_limit
    generator = random.Random(seed)

    def pitch(net):
        return ROW.contacted_pitch if net in contacted else ROW.uncontacted_pitch

    def lay(kind, order, avoid=None):
        """Gate centres packed from the left, the shared junctions and the window's junction, which
        keeps WINDOW_APART from the middle avoid."""
        members = rows[kind]
        xs, shared = [ROW.first_gate], []
        for (f, p), (g, q) in zip(order, order[1:]):
            right = members[f].source if p else members[f].drain
            left = members[g].drain if q else members[g].source
            share = right == left and members[f].width == members[g].width
            shared.append(share)
            xs.append(xs[-1] + (pitch(right) if share else ROW.break_pitch))
        window = None
        if windows:
            low, high = window_range(kind, cell.width)
            for index, share in enumerate(shared):
                middle = (xs[index] + xs[index + 1]) / 2
                clear = avoid is None or abs(middle - avoid) >= WINDOW_APART + 1e-9
                if not share and low <= middle <= high and clear:
                    window = index
                    break
            if window is None:
                return xs, shared, None, 10.0
            for index in range(window + 1, len(xs)):
                xs[index] += WINDOW_PITCH - ROW.break_pitch
            if avoid is not None and abs((xs[window] + xs[window + 1]) / 2 - avoid) < WINDOW_APART - 1e-9:
                return xs, shared, None, 10.0
        return xs, shared, window, 0.0

    def lay_all(state):
        laid, avoid = {}, None
        for kind in sorted(state, reverse=True):
            laid[kind] = lay(kind, state[kind], avoid)
            xs, _, window, _ = laid[kind]
            if window is not None:
                avoid = (xs[window] + xs[window + 1]) / 2
        return laid

    def regions(kind, order, xs, shared, net):
        members = rows[kind]
        half = ROW.gate_length / 2
        found = []
        for index, (f, p) in enumerate(order):
            for terminal in ("source", "drain"):
                if getattr(members[f], terminal) != net:
                    continue
                on_left = (terminal == "source") != bool(p)
                if on_left:
                    reach = xs[index] - xs[index - 1] - 2 * half if index and shared[index - 1] else ROW.diffusion_end
                    found.append((xs[index] - half - reach, xs[index] - half))
                else:
                    reach = xs[index + 1] - xs[index] - 2 * half if index + 1 < len(order) and shared[index] \
                        else ROW.diffusion_end
                    found.append((xs[index] + half, xs[index] + half + reach))
        return found

    def cost(state):
        total, smallest, spans = 0.0, 99.0, {}
        laid = lay_all(state)
        for kind, order in state.items():
            xs, shared, window, missing = laid[kind]
            total += 1000 * max(0.0, xs[-1] - limit) + 1000 * missing
            for _, first, second in pairs:
                for low_a, high_a in regions(kind, order, xs, shared, first):
                    for low_b, high_b in regions(kind, order, xs, shared, second):
                        smallest = min(smallest, max(low_b - high_a, low_a - high_b))
            for index, (f, _) in enumerate(order):
                finger = rows[kind][f]
                for net in (finger.gate, finger.source, finger.drain):
                    if net not in SUPPLIES:
                        low, high = spans.get(net, (xs[index], xs[index]))
                        spans[net] = (min(low, xs[index]), max(high, xs[index]))
        if pairs:
            total += 100 * max(0.0, spacing - smallest) - min(smallest, 2 * spacing)
        return total + 0.01 * sum(high - low for low, high in spans.values())

    state = {}
    for kind, members in rows.items():
        _, order = row_bound(members, contacted)
        state[kind] = [(number, int(flipped)) for number, flipped in order]
    current = cost(state)
    best, best_cost = {kind: list(order) for kind, order in state.items()}, current
    kinds = sorted(state)
    for move in range(SEARCH_MOVES):
        heat = 2.0 * (1 - move / SEARCH_MOVES) + 1e-3
        kind = kinds[generator.randrange(len(kinds))]
        order = list(state[kind])
        count = len(order)
        choice = generator.randrange(4)
        i, j = sorted(generator.sample(range(count), 2)) if count > 1 else (0, 0)
        if choice == 0:
            order[i], order[j] = order[j], order[i]
        elif choice == 1:
            f, p = order[i]
            order[i] = (f, 1 - p)
        elif choice == 2:
            order[i:j + 1] = [(f, 1 - p) for f, p in reversed(order[i:j + 1])]
        else:
            piece = order[i:j + 1]
            rest = order[:i] + order[j + 1:]
            at = generator.randrange(len(rest) + 1)
            order = rest[:at] + piece + rest[at:]
        trial = dict(state, **{kind: order})
        value = cost(trial)
        if value <= current or generator.random() < math.exp((current - value) / heat):
            state, current = trial, value
            if value < best_cost:
                best, best_cost = {k: list(o) for k, o in trial.items()}, value

    # keep it only if it fits and meets the limit
    laid = lay_all(best)
    for kind, order in best.items():
        xs, _, _, missing = laid[kind]
        if missing or xs[-1] > limit + 1e-9:
            return None
    if pairs:
        smallest = min(max(low_b - high_a, low_a - high_b)
                       for kind, order in best.items() for _, first, second in pairs
                       for low_a, high_a in regions(kind, order, *laid[kind][:2], first)
                       for low_b, high_b in regions(kind, order, *laid[kind][:2], second))
        if smallest < spacing - 1e-9:
            return None
    return {kind: (order, laid[kind]) for kind, order in best.items()}, smallest if pairs else None


def _drawn_spacing(placement, pairs):
    """The smallest x distance between the drawn regions of a sensitive pair in one row, after the
    breaks were widened, or None without pairs."""
    if not pairs:
        return None
    return round(min(max(b.low - a.high, a.low - b.high) for _, first, second in pairs
                     for a in placement.diffusions if a.net == first
                     for b in placement.diffusions if b.net == second and b.type == a.type), 3)


def _place_chains(cell, fingers, least, attempt):
    """Place rows too long for the slot model; attempt numbers the search's seed."""
    windows = cell.width > WIDEST_WITHOUT_INNER_CONTACTS
    pairs = _sensitive_pairs(cell)
    found = _arrange(cell, fingers, windows, pairs, SEED + attempt)
    if found is None:
        raise PlacementError(f"{cell.name}: the search found no arrangement in {cell.sites} sites"
                             + (f" that keeps every sensitive pair {cell.spacing_limit} um apart" if pairs else ""))
    arranged, _ = found
    contacted = contact_needed(cell, fingers)
    placement = Placement(cell.name, cell.sites, least)
    # spread the rows in the order that the search laid their windows, each window kept in its range and
    # apart from the one before
    spread = {}
    for kind in sorted(arranged, reverse=True):
        order, (xs, shared, window, _) = arranged[kind]
        low, high = window_range(kind, cell.width)
        others = list(placement.windows.values())

        def keep(middle):
            return low - 1e-9 <= middle <= high + 1e-9 and all(abs(middle - other) >= WINDOW_APART - 1e-9
                                                               for other in others)
        spread[kind] = _spread(xs, shared, window, cell.width - ROW.first_gate, keep)
        if window is not None:
            placement.windows[kind] = round((spread[kind][window] + spread[kind][window + 1]) / 2, 3)
    for kind, (order, (_, shared, _, _)) in arranged.items():
        members = [finger for finger in fingers if finger.type == kind]
        slots = [Slot(members[f], round(x, 3), bool(p)) for (f, p), x in zip(order, spread[kind])]
        placement.rows[kind] = slots
        placement.diffusions += diffusions_of(kind, slots, contacted, shared)
    placement.report = {
        "cell": cell.name, "sites": cell.sites, "least_sites": least,
        "rows": {kind: [(slot.finger.name, slot.x, slot.flipped) for slot in slots]
                 for kind, slots in placement.rows.items()},
        "windows": placement.windows,
        "sensitive_spacing_um": _drawn_spacing(placement, pairs),
        "stages": {"width": {"status": "OPTIMAL", "conflicts": 0},
                   "search": {"moves": SEARCH_MOVES, "seed": SEED + attempt}},
    }
    return placement
