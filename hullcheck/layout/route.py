# Cell router

from dataclasses import dataclass, field

from ..row import ROW, RULES, SIDE_KEEPOUT
from . import rules

NM = 1000
WIRE = round(RULES["M1.a"] * NM)                  # every routed Metal1 line
SPACE = round(RULES["M1.b"] * NM)
WIDE_SPACE = round(RULES["M1.e"] * NM)            # to the 0.44 um rails
LANDING = round(rules.LANDING * NM)
KEEPOUT = round(SIDE_KEEPOUT * NM)
CAP = round(RULES["M1.c1"] * NM)                  # Metal1 end cap over a contact
M2_WIRE = round(RULES["M2.a"] * NM)
M2_SPACE = round(RULES["M2.b"] * NM)
M2_AREA = round(RULES["M2.d"] * NM * NM)
VIA = round(RULES["V1.a"] * NM)
VIA_PAD = LANDING                                 # Via1 with the Metal1 and Metal2 end caps
VIA_COST = 1500                                   # nm of Metal1 that one Via1 is worth


class RoutingError(Exception):
    pass


@dataclass
class Terminal:
    """What a net must reach: a fixed Metal1 box (gate contact, rail), or one of several contact places."""
    net: str
    box: tuple = None                             # fixed Metal1, nm
    places: list = field(default_factory=list)    # (x, y) contact centres, nm; the router picks at least one
    space: int = SPACE


@dataclass
class Routes:
    nets: dict = field(default_factory=dict)      # net: Metal1 boxes, nm
    metal2: dict = field(default_factory=dict)    # net: Metal2 boxes, nm
    vias: list = field(default_factory=list)      # (net, x, y) Via1 centres, nm
    pins: dict = field(default_factory=dict)      # pin: box, nm
    contacts: list = field(default_factory=list)  # (net, x, y) contact centres chosen, nm
    report: dict = field(default_factory=dict)


def _gaps(a, b):
    return max(a[0] - b[2], b[0] - a[2]), max(a[1] - b[3], b[1] - a[3])


def _apart(a, b, space):
    """Two boxes keep space in x or in y (a conservative, square measure)."""
    gap_x, gap_y = _gaps(a, b)
    return gap_x >= space or gap_y >= space


def _box(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


class _Grid:
    """Metal1 nodes on every column and row; with metal2, Metal2 nodes on the Metal2 tracks too, joined
    to Metal1 by Via1 on the Metal1 tracks."""

    def __init__(self, width, terminals, columns, rows, metal2=False):
        self.width = round(width * NM)
        self.columns = sorted(set(columns))
        self.rows = sorted(set(rows))
        self.nodes = [(x, y) for x in self.columns for y in self.rows]
        self.index = {node: number for number, node in enumerate(self.nodes)}
        places = {place for terminal in terminals for place in terminal.places}
        half = WIRE // 2
        tracks = {round(ROW.m2_track(k) * NM) for k in range(round(width / ROW.site_width))}
        via_rows = {round(ROW.m1_track(j) * NM) for j in ROW.usable_m1_tracks()}
        self.vias = {(x, y) for x in self.columns if x in tracks for y in self.rows if y in via_rows} \
            if metal2 else set()

        # a node that may carry a contact keeps the contact's end caps clear of other nets, and one that
        # may carry a Via1 its pad
        self.boxes = []
        for x, y in self.nodes:
            if (x, y) in self.vias:
                self.boxes.append(_box(x, y, VIA_PAD // 2, VIA_PAD // 2))
            else:
                self.boxes.append(_box(x, y, half, half + CAP if (x, y) in places else half))
        self.layers = [1] * len(self.nodes)
        self.edges = []
        for column in self.columns:
            for low, high in zip(self.rows, self.rows[1:]):
                self.edges.append((self.index[column, low], self.index[column, high], high - low))
        for row in self.rows:
            for left, right in zip(self.columns, self.columns[1:]):
                self.edges.append((self.index[left, row], self.index[right, row], right - left))

        # Metal2 runs along its tracks only
        self.upper = {}
        if metal2:
            for x in sorted(tracks & set(self.columns)):
                for y in self.rows:
                    self.upper[x, y] = len(self.nodes)
                    self.nodes.append((x, y))
                    self.layers.append(2)
                    cap = VIA_PAD // 2 if (x, y) in self.vias else M2_WIRE // 2
                    self.boxes.append(_box(x, y, M2_WIRE // 2, cap))
                for low, high in zip(self.rows, self.rows[1:]):
                    self.edges.append((self.upper[x, low], self.upper[x, high], high - low))
            for x, y in sorted(self.vias):
                self.edges.append((self.index[x, y], self.upper[x, y], VIA_COST))


def route(name, width, terminals, pins, columns, rows):
    """Connect each net's terminals and give each pin two Via1 landing points: in Metal1 alone where
    that routes, else with Metal2 on the tracks that no pin takes.

    terminals: list of Terminal; pins: signal nets that need a pin; columns, rows: grid lines in nm.
    Nets are routed one at a time as trees of shortest paths and ripped up and routed again, with the
    cost of each contested node raised, until no two nets come closer than their spacing rule.
    """
    try:
        return _route(name, width, terminals, pins, columns, rows, metal2=False)
    except RoutingError as error:
        try:
            return _route(name, width, terminals, pins, columns, rows, metal2=True)
        except RoutingError as again:
            raise RoutingError(f"{error}; with Metal2: {again}") from None


def _route(name, width, terminals, pins, columns, rows, metal2):
    grid = _Grid(width, terminals, columns, rows, metal2)
    layers = grid.layers
    nodes, boxes = grid.nodes, grid.boxes
    nets = sorted({terminal.net for terminal in terminals} | set(pins))
    fixed = [terminal for terminal in terminals if terminal.box is not None]

    # which nets may use each node: none near two nets' fixed Metal1, none at the cell sides
    usable = {net: set() for net in nets}
    members = {}
    for number, (x, y) in enumerate(nodes):
        if layers[number] == 2:
            for net in nets:
                usable[net].add(number)
            continue
        owners, inside = set(), None
        for terminal in fixed:
            box = terminal.box
            if box[0] <= x <= box[2] and box[1] <= y <= box[3]:
                inside = terminal
                owners.add(terminal.net)
            elif not _apart(boxes[number], box, terminal.space):
                owners.add(terminal.net)
        if len(owners) > 1:
            continue
        if inside is None and (boxes[number][0] < KEEPOUT or boxes[number][2] > grid.width - KEEPOUT):
            continue
        if inside is not None:
            members.setdefault(id(inside), []).append(number)
        for net in (owners or nets):
            usable[net].add(number)
    for terminal in terminals:
        if terminal.box is not None:
            if not members.get(id(terminal)):
                raise RoutingError(f"{name}: net {terminal.net} has no grid node on its Metal1 at {terminal.box}")
        else:
            members[id(terminal)] = [grid.index[place] for place in terminal.places
                                     if grid.index[place] in usable[terminal.net]]
            if not members[id(terminal)]:
                raise RoutingError(f"{name}: net {terminal.net} has no free contact place at {terminal.places}")

    # pin places: two neighbouring Metal1 tracks on a Metal2 track away from both sides
    tracks = [round(ROW.m1_track(j) * NM) for j in ROW.usable_m1_tracks()]
    m2 = [round(ROW.m2_track(k) * NM) for k in range(round(width / ROW.site_width))]
    candidates = {}
    for pin in pins:
        options = []
        for x in m2:
            if x - LANDING // 2 < KEEPOUT or x + LANDING // 2 > grid.width - KEEPOUT:
                continue
            for low, high in zip(tracks, tracks[1:]):
                box = (x - LANDING // 2, low - LANDING // 2, x + LANDING // 2, high + LANDING // 2)
                if any(terminal.net != pin and not _apart(box, terminal.box, terminal.space) for terminal in fixed):
                    continue
                on = [grid.index[x, y] for y in grid.rows if low <= y <= high]
                near = [number for number in range(len(nodes)) if layers[number] == 1
                        and not _apart(boxes[number], box, SPACE)]

                # no Metal2 of the cell on a pin's track, so that the block's Via1 can land there
                near += [grid.upper[x, y] for y in grid.rows if (x, y) in grid.upper]
                if all(number in usable[pin] for number in on):
                    options.append((x, box, on, near))
        if not options:
            raise RoutingError(f"{name}: pin {pin} has no free place for two Via1 landing points")
        candidates[pin] = options

    # nodes whose Metal1 would come closer than M1.b to each node's, and those within the coupling halo
    spacing = {1: SPACE, 2: M2_SPACE}
    close = [[other for other in range(len(nodes)) if layers[other] == layers[number]
              and not _apart(boxes[number], boxes[other], spacing[layers[number]])]
             for number in range(len(nodes))]
    halo = [[other for other in range(len(nodes)) if layers[other] == layers[number] == 1
             and not _apart(boxes[number], boxes[other], HALO)]
            for number in range(len(nodes))]
    neighbours = [[] for _ in nodes]
    for low, high, length in grid.edges:
        neighbours[low].append((high, length))
        neighbours[high].append((low, length))

    history = [0.0] * len(nodes)
    pressure = 0.5
    trees = {}
    for iteration in range(MAX_ITERATIONS):
        presence = [dict() for _ in nodes]
        nearby = [set() for _ in nodes]
        trees = {}
        taken_tracks = set()
        metal2_tracks = set()
        for net in _order(nets, terminals, candidates):
            blocked = {grid.upper[x, y] for x in taken_tracks for y in grid.rows if (x, y) in grid.upper}
            options = [option for option in candidates.get(net, []) if option[0] not in metal2_tracks]
            if net in candidates and not options:
                raise RoutingError(f"{name}: every place of pin {net} lies on a track that Metal2 takes")
            tree = _grow(net, terminals, members, options, taken_tracks, usable[net] - blocked, neighbours,
                         close, presence, nearby, history, pressure, grid)
            if tree is None:
                raise RoutingError(f"{name}: net {net} cannot reach all of its terminals on the grid")
            trees[net] = tree
            for number in tree["near"]:
                presence[number][net] = presence[number].get(net, 0) + 1
            if net not in SUPPLIES:
                for number in tree["nodes"]:
                    for other in halo[number]:
                        nearby[other].add(net)
            if tree["pin"] is not None:
                taken_tracks.add(tree["pin"][0])
            metal2_tracks |= {nodes[number][0] for number in tree["nodes"] if layers[number] == 2}

        # contested nodes: used by one net and within M1.b of another's Metal1
        contested = set()
        for net, tree in trees.items():
            for number in tree["nodes"]:
                if any(other != net for other in presence[number]):
                    contested.add(number)
        if not contested:
            break
        for number in contested:
            history[number] += 1.0
        pressure *= 1.6
    else:
        clashes = sorted({net for net, tree in trees.items() if tree["nodes"] & contested})
        raise RoutingError(f"{name}: nets {', '.join(clashes)} still come closer than M1.b after "
                           f"{MAX_ITERATIONS} rounds")

    half = WIRE // 2
    routes = Routes()
    length = 0
    for net in nets:
        tree = trees[net]
        shapes = [terminal.box for terminal in fixed if terminal.net == net]
        upper = []
        for low, high in sorted(tree["edges"]):
            (x1, y1), (x2, y2) = nodes[low], nodes[high]
            if layers[low] != layers[high]:
                routes.vias.append((net, x1, y1))
                shapes.append(_box(x1, y1, VIA_PAD // 2, VIA_PAD // 2))
                upper.append(_box(x1, y1, M2_WIRE // 2, VIA_PAD // 2))
                continue
            if layers[low] == 2:
                upper.append((x1 - M2_WIRE // 2, min(y1, y2) - M2_WIRE // 2, x1 + M2_WIRE // 2,
                              max(y1, y2) + M2_WIRE // 2))
                length += abs(y1 - y2)
                continue
            shapes.append((min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))
            length += abs(x1 - x2) + abs(y1 - y2)
        if upper:
            routes.metal2[net] = upper
        for number in sorted(tree["contacts"]):
            x, y = nodes[number]
            routes.contacts.append((net, x, y))
            shapes.append(_box(x, y, half, half + CAP))
        if tree["pin"] is not None:
            routes.pins[net] = tree["pin"][1]
            shapes.append(tree["pin"][1])
        routes.nets[net] = shapes
    _grow_metal2(name, routes)
    tracks = {x for net, x, y in routes.vias}
    routes.report = {"router": "negotiated", "rounds": iteration + 1, "wire_length_um": round(length / NM, 3),
                     "metal2_tracks": len(tracks), "grid": [len(grid.columns), len(grid.rows)]}
    return routes


def _grow_metal2(name, routes):
    """Stretch each net's Metal2 piece under the least area (M2.d) along its track, keeping M2.b."""
    for net, boxes in routes.metal2.items():
        pieces = _merge(boxes)
        grown = []
        for box in pieces:
            area = (box[2] - box[0]) * (box[3] - box[1])
            if area >= M2_AREA:
                grown.append(box)
                continue
            height = -(-M2_AREA // (box[2] - box[0]))
            extra = -(-(height - (box[3] - box[1])) // 10) * 5
            box = (box[0], box[1] - extra, box[2], box[3] + extra)
            for other, other_boxes in routes.metal2.items():
                if other != net and any(not _apart(box, piece, M2_SPACE) for piece in other_boxes):
                    raise RoutingError(f"{name}: Metal2 of net {net} at x = {box[0] + M2_WIRE // 2} nm is under "
                                       "M2.d and has no room to grow")
            grown.append(box)
        routes.metal2[net] = grown


def _merge(boxes):
    """Boxes of one Metal2 track joined where they touch, each as its bounding box."""
    pieces = []
    for box in sorted(boxes):
        if pieces and pieces[-1][0] == box[0] and pieces[-1][2] == box[2] and box[1] <= pieces[-1][3]:
            last = pieces[-1]
            pieces[-1] = (last[0], last[1], last[2], max(last[3], box[3]))
        else:
            pieces.append(box)
    return pieces


MAX_ITERATIONS = 40
SUPPLIES = ("VDD", "VSS")

# Signal Metal1 within HALO of another signal net's costs COUPLING more a unit of length, so that an
# input and an output run apart where the cell has room: their coupling adds to the input capacitance.
HALO = 400
COUPLING = 0.6
PIN_WEIGHT = 500                                  # nm of wire that one contested node under a pin is worth


def _order(nets, terminals, candidates):
    """Supplies first, then nets with more terminals, by name within a count."""
    count = {net: sum(1 for terminal in terminals if terminal.net == net) + (net in candidates) for net in nets}
    return sorted(nets, key=lambda net: (net not in ("VDD", "VSS"), -count[net], net))


def _grow(net, terminals, members, options, taken_tracks, usable, neighbours, close, presence, nearby, history,
          pressure, grid):
    """One net's tree: from its first terminal, the cheapest path to the nearest unreached terminal, in turn."""
    import heapq

    groups = [terminal for terminal in terminals if terminal.net == net]
    tree = {"nodes": set(), "edges": set(), "contacts": set(), "pin": None, "near": set()}
    targets = []
    for terminal in groups:
        if terminal.box is not None:
            targets.append(("fixed", members[id(terminal)]))
        else:
            targets.append(("choice", members[id(terminal)]))
    if options:
        targets.append(("pin", [option for option in options if option[0] not in taken_tracks]))
        if not targets[-1][1]:
            return None

    def cost(number):
        others = sum(count for other, count in presence[number].items() if other != net)
        coupled = COUPLING * len(nearby[number] - {net}) if net not in SUPPLIES else 0.0
        return 1.0 + pressure * others + history[number] + coupled

    def join(kind, reached, payload):
        if kind == "fixed":
            tree["nodes"].update(payload)
            for a, b in zip(payload, payload[1:]):
                tree["edges"].add((min(a, b), max(a, b)))
        elif kind == "choice":
            tree["nodes"].add(reached)
            tree["contacts"].add(reached)
        else:
            option = next(option for option in payload if reached in option[2])
            tree["nodes"].update(option[2])
            tree["pin"] = (option[0], option[1])
            tree["near"].update(option[3])

    # start from the first terminal
    kind, payload = targets[0]
    if kind == "fixed":
        join(kind, None, payload)
        pending = targets[1:]
    elif len(targets) == 1:
        join(kind, payload[0], payload)
        pending = []
    else:
        pending = targets
    while pending:
        goal = {}
        for position, (kind, payload) in enumerate(pending):
            points = payload if kind != "pin" else [number for option in payload for number in option[2]]
            for number in points:
                goal.setdefault(number, position)
        if tree["nodes"]:
            starts = sorted(tree["nodes"])
        else:
            # a tree that begins at a contact place grows from each place of its first terminal
            starts = list(pending[0][1])
            goal = {number: position for number, position in goal.items() if position != 0}
        distance = {start: 0.0 for start in starts}
        previous = {}
        heap = [(0.0, start, -1) for start in starts]
        heapq.heapify(heap)
        reached, chosen = None, None
        while heap:
            spent, number, option = heapq.heappop(heap)
            if option >= 0:
                reached, chosen = number, option
                break
            if spent > distance.get(number, float("inf")):
                continue
            if number in goal and number not in tree["nodes"]:
                kind, payload = pending[goal[number]]
                if kind != "pin":
                    reached = number
                    break

                # a pin place costs what its wide Metal1 contests; its track takes none of the net's Metal2
                own_tracks = {grid.nodes[node][0] for node in tree["nodes"] if grid.layers[node] == 2}
                for index, candidate in enumerate(payload):
                    if number in candidate[2] and candidate[0] not in own_tracks:
                        extra = PIN_WEIGHT * sum(cost(near) - 1.0 for near in candidate[3])
                        heapq.heappush(heap, (spent + extra, number, index))
            for other, length in neighbours[number]:
                if other not in usable:
                    continue
                if tree["pin"] is not None and grid.layers[other] == 2 and grid.nodes[other][0] == tree["pin"][0]:
                    continue
                step = spent + length * cost(other)
                if step < distance.get(other, float("inf")):
                    distance[other] = step
                    previous[other] = number
                    heapq.heappush(heap, (step, other, -1))
        if reached is None:
            return None

        # keep the path, and the terminals at both of its ends
        path = [reached]
        while path[-1] in previous:
            path.append(previous[path[-1]])
        position = goal[reached]
        done = {position}
        if not tree["nodes"]:
            join("choice", path[-1], None)
            done.add(0)
        for a, b in zip(path, path[1:]):
            tree["edges"].add((min(a, b), max(a, b)))
        tree["nodes"].update(path)
        kind, payload = pending[position]
        join(kind, reached, payload if chosen is None else [payload[chosen]])
        pending = [target for index, target in enumerate(pending) if index not in done]

    # contact places that the tree's Metal1 covers get their contacts too
    for terminal in groups:
        if terminal.box is None:
            tree["contacts"].update(number for number in members[id(terminal)] if number in tree["nodes"])
    for number in tree["nodes"]:
        tree["near"].update(close[number])
    return tree
