import bisect
import heapq
import math
from dataclasses import dataclass, field

import klayout.db as db

from stilt.pcells.geometry import Shape, via_pad_half, via_stack

PITCH = 120
LAYERS = ("Metal1", "Metal2")
STEP_COST = {"Metal1": 12, "Metal2": 10}
TURN_COST = 20
VIA_COST = 60
CROSS_COST = 200
BUCKET = 2000


class RouteError(Exception):
    pass


class RoomError(RouteError):
    """A net or pin that more room beside `x` could let through."""

    def __init__(self, message, x, net=None):
        super().__init__(message)
        self.x = x
        self.net = net


def grid_lines(extent, preferred):
    """A line every PITCH, moved onto the centres of terminals where one is near."""
    preferred = sorted(set(p for p in preferred if 0 <= p <= extent))
    lines = list(preferred)
    for k in range(extent // PITCH + 1):
        value = k * PITCH
        nearest = bisect.bisect_left(preferred, value)
        close = [preferred[i] for i in (nearest - 1, nearest) if 0 <= i < len(preferred)]
        if all(abs(value - p) >= PITCH // 2 for p in close):
            lines.append(value)
    return sorted(set(lines))


def distance(first, second):
    """Euclidean distance between two boxes, 0 where they touch or overlap."""
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return math.hypot(dx, dy)


class Shelf:
    """Boxes with an owner, found by x so that a spacing test reads only the near ones."""

    def __init__(self):
        self.buckets = {}

    def add(self, box, owner=None):
        for key in range(box.left // BUCKET, box.right // BUCKET + 1):
            self.buckets.setdefault(key, []).append((box, owner))

    def near(self, box, reach):
        seen = set()
        for key in range((box.left - reach) // BUCKET, (box.right + reach) // BUCKET + 1):
            for item in self.buckets.get(key, ()):
                if id(item) not in seen:
                    seen.add(id(item))
                    yield item

    def clear_of(self, box, space, net=None):
        """No box of another owner (of any owner when net is None) closer than space."""
        for other, owner in self.near(box, space):
            if net is not None and owner == net:
                continue
            if distance(box, other) < space:
                return False
        return True


@dataclass
class Crossing:
    """A GatPoly jumper across the VDD rail: contact centres below and above it."""
    low: int
    high: int


def crossing_shapes(rules, x, crossing):
    """Poly heads on both contacts, a Gat.a strip between them, the contacts and their Metal1 pads."""
    contact = rules.nm("Cnt_a")
    head = contact // 2 + rules.nm("Cnt_d")
    pad = contact // 2 + rules.nm("M1_c1")
    strip = rules.nm("Gat_a")
    shapes = [Shape("GatPoly", db.Box(x - strip // 2, crossing.low, x - strip // 2 + strip, crossing.high))]
    for y in (crossing.low, crossing.high):
        shapes.append(Shape("GatPoly", db.Box(x - head, y - head, x + head, y + head)))
        shapes.append(Shape("Cont", db.Box(x - contact // 2, y - contact // 2, x + contact // 2, y + contact // 2)))
        shapes.append(Shape("Metal1", db.Box(x - pad, y - pad, x + pad, y + pad)))
    return shapes


def access_footprint(rules, x, y):
    """The block router's Via1: its cut, a Metal2 pad Mn.a wide with M2.c1 endcaps along Metal2,
    and a Metal1 pad in either direction."""
    cut = rules.nm("V1_a")
    half = cut // 2
    wide = rules.nm("Mn_a")
    along = half + rules.nm("Mn_c1")
    side = half + rules.nm("V1_c")
    end = half + rules.nm("V1_c1")
    metal2 = db.Box(x - wide // 2, y - along, x - wide // 2 + wide, y + along)
    metal1 = [db.Box(x - end, y - side, x + end, y + side), db.Box(x - side, y - end, x + side, y + end)]
    return db.Box(x - half, y - half, x - half + cut, y - half + cut), metal2, metal1


def stack_footprint(rules, x, y):
    """The block router's Via2 over that Via1: its cut and a Metal3 pad Mn.a high with M3.c1
    endcaps along Metal3."""
    cut = rules.nm("Vn_a")
    half = cut // 2
    wide = rules.nm("Mn_a")
    along = half + rules.nm("Mn_c1")
    metal3 = db.Box(x - along, y - wide // 2, x + along, y - wide // 2 + wide)
    return db.Box(x - half, y - half, x - half + cut, y - half + cut), metal3


@dataclass
class Grid:
    width: int
    height: int
    rules: object
    xs: list = field(default_factory=list)
    ys: list = field(default_factory=list)
    bands: tuple = ()
    crossing: Crossing = None
    columns: int = 0
    rows: int = 0
    wire_block: dict = field(default_factory=dict)
    via_block: dict = field(default_factory=dict)
    cut_block: list = field(default_factory=list)

    def __post_init__(self):
        self.columns = len(self.xs)
        self.rows = len(self.ys)
        for layer in LAYERS:
            self.wire_block[layer] = [[None] * self.rows for _ in range(self.columns)]
            self.via_block[layer] = [[None] * self.rows for _ in range(self.columns)]
        rules = self.rules
        self.space = {"Metal1": rules.nm("M1_b"), "Metal2": rules.nm("Mn_b")}
        self.half_wire = {"Metal1": rules.nm("M1_a") // 2, "Metal2": rules.nm("Mn_a") // 2}
        self.half_pad = {layer: via_pad_half(rules, layer) for layer in LAYERS}
        self.edge = {"Metal1": (rules.nm("M1_b") + 1) // 2, "Metal2": (rules.nm("Mn_b") + 1) // 2}
        self.cut_block = [[False] * self.rows for _ in range(self.columns)]
        self.cut_reach = rules.nm("V1_a") + rules.nm("V1_b")
        self.metal = {layer: Shelf() for layer in LAYERS + ("Metal3",)}
        self.cuts = Shelf()
        self.upper_cuts = Shelf()
        self.fixed = {layer: Shelf() for layer in ("Activ", "GatPoly", "Cont")}
        self.crossing_cache = {}

        # Metal2 rows that would reach into a rail band, as a wire or as a via pad
        self.band_wire = [self.in_band(y, self.half_wire["Metal2"]) for y in self.ys]
        self.band_via = [self.in_band(y, self.half_pad["Metal2"]) for y in self.ys]
        self.cross_rows = None
        if self.crossing is not None:
            self.cross_rows = (self.ys.index(self.crossing.low), self.ys.index(self.crossing.high))

    def in_band(self, y, reach):
        return any(y + reach > low and y - reach < high for low, high in self.bands)

    def x(self, column):
        return self.xs[column]

    def y(self, row):
        return self.ys[row]

    @staticmethod
    def span(lines, low, high):
        """Indices of the lines strictly between low and high."""
        return bisect.bisect_right(lines, low), bisect.bisect_left(lines, high) - 1

    @staticmethod
    def closed_span(lines, low, high):
        return bisect.bisect_left(lines, low), bisect.bisect_right(lines, high) - 1

    def block(self, layer, box, net):
        self.metal[layer].add(box, net)
        self.crossing_cache.clear()
        for table, reach in ((self.wire_block, self.half_wire[layer]),
                             (self.via_block, self.half_pad[layer])):
            distance = self.space[layer] + reach
            left = box.left - distance
            right = box.right + distance
            bottom = box.bottom - distance
            top = box.top + distance
            first_column, last_column = self.span(self.xs, left, right)
            first_row, last_row = self.span(self.ys, bottom, top)
            grid = table[layer]
            for column in range(first_column, last_column + 1):
                line = grid[column]
                for row in range(first_row, last_row + 1):
                    owners = line[row]
                    if owners is None:
                        line[row] = {net}
                    else:
                        owners.add(net)

    def block_cut(self, box):
        """Via1 of any net, its own included, keeps V1.b from this cut."""
        self.cuts.add(box)
        centre = box.center()
        reach = self.cut_reach
        first_column, last_column = self.span(self.xs, centre.x - reach, centre.x + reach)
        first_row, last_row = self.span(self.ys, centre.y - reach, centre.y + reach)
        for column in range(first_column, last_column + 1):
            for row in range(first_row, last_row + 1):
                if (self.x(column), self.y(row)) != (centre.x, centre.y):
                    self.cut_block[column][row] = True

    def add_fixed(self, layer, box, net=None):
        if layer == "Metal3":
            self.metal["Metal3"].add(box, net)
        elif layer == "Via2":
            self.upper_cuts.add(box)
        elif layer in self.fixed:
            self.fixed[layer].add(box)
            self.crossing_cache.clear()

    def inside(self, layer, column, row, reach):
        x, y = self.x(column), self.y(row)
        margin = self.edge[layer] + reach
        return margin <= x <= self.width - margin and margin <= y <= self.height - margin

    def free(self, table, layer, column, row, net):
        owners = table[layer][column][row]
        return owners is None or owners == {net}

    def wire_ok(self, layer, column, row, net):
        if layer == "Metal2" and self.band_wire[row]:
            return False
        return (self.inside(layer, column, row, self.half_wire[layer])
                and self.free(self.wire_block, layer, column, row, net))

    def via_ok(self, column, row, net):
        if self.cut_block[column][row] or self.band_via[row]:
            return False
        return all(self.inside(layer, column, row, self.half_pad[layer])
                   and self.free(self.via_block, layer, column, row, net) for layer in LAYERS)

    def crossing_ok(self, column, net):
        key = (column, net)
        if key not in self.crossing_cache:
            self.crossing_cache[key] = self.check_crossing(column, net)
        return self.crossing_cache[key]

    def check_crossing(self, column, net):
        rules = self.rules
        low, high = self.cross_rows
        if not (self.wire_ok("Metal1", column, low, net) and self.wire_ok("Metal1", column, high, net)):
            return False
        checks = {"GatPoly": (("Activ", "Gat_d"), ("GatPoly", "Gat_b"), ("Cont", "Cnt_f")),
                  "Cont": (("Activ", "Cnt_e"), ("Cont", "Cnt_b"))}
        edge = {"GatPoly": (rules.nm("Gat_b") + 1) // 2, "Metal1": self.edge["Metal1"]}
        for shape in crossing_shapes(rules, self.x(column), self.crossing):
            box = shape.box
            if shape.layer in edge and (box.left < edge[shape.layer]
                                        or box.right > self.width - edge[shape.layer]):
                return False
            if shape.layer == "Metal1":
                if not self.metal["Metal1"].clear_of(box, rules.nm("M1_b"), net):
                    return False
                continue
            for layer, entry in checks[shape.layer]:
                if not self.fixed[layer].clear_of(box, rules.nm(entry)):
                    return False
        return True

    def stack_ok(self, column, row, net):
        """The block router's Via2 fits over its Via1 here, so it can leave the pin on Metal3."""
        rules = self.rules
        cut, metal3 = stack_footprint(rules, self.x(column), self.y(row))
        edge = self.edge["Metal2"]
        if metal3.left < edge or metal3.right > self.width - edge:
            return False
        if any(metal3.top > low and metal3.bottom < high for low, high in self.bands):
            return False
        if not self.upper_cuts.clear_of(cut, rules.nm("Vn_b")):
            return False
        return self.metal["Metal3"].clear_of(metal3, rules.nm("Mn_b"), net)

    def access_ok(self, column, row, net):
        """The block router's Via1 fits here: its pads keep the spacing from other nets."""
        rules = self.rules
        x, y = self.x(column), self.y(row)
        cut, metal2, metal1 = access_footprint(rules, x, y)
        edge = self.edge["Metal2"]
        if metal2.left < edge or metal2.right > self.width - edge:
            return False
        if any(metal2.top > low and metal2.bottom < high for low, high in self.bands):
            return False
        if any(other != cut and distance(cut, other) < rules.nm("V1_b")
               for other, _ in self.cuts.near(cut, rules.nm("V1_b"))):
            return False
        if not self.metal["Metal2"].clear_of(metal2, rules.nm("Mn_b"), net):
            return False
        return any(self.metal["Metal1"].clear_of(pad, rules.nm("M1_b"), net) for pad in metal1)

    def nodes_in(self, layer, box):
        """Nodes where a wire lies wholly on the box."""
        half = self.half_wire[layer]
        first_column, last_column = self.closed_span(self.xs, box.left + half, box.right - half)
        first_row, last_row = self.closed_span(self.ys, box.bottom + half, box.top - half)
        for column in range(first_column, last_column + 1):
            for row in range(first_row, last_row + 1):
                yield (layer, column, row)


def search(grid, net, sources, targets):
    """A* from every source node to the nearest target node; returns the node path."""
    if not targets:
        raise RouteError(f"net {net}: no reachable target node")
    target_set = set(targets)
    columns = [t[1] for t in targets]
    rows = [t[2] for t in targets]
    box = (min(columns), max(columns), min(rows), max(rows))

    def estimate(column, row):
        dx = max(box[0] - column, 0, column - box[1])
        dy = max(box[2] - row, 0, row - box[3])
        return (dx + dy) * min(STEP_COST.values())

    queue = []
    best = {}
    parent = {}
    order = 0
    for node in sorted(set(sources)):
        state = (node, 0)
        best[state] = 0
        heapq.heappush(queue, (estimate(node[1], node[2]), 0, order, state))
        parent[state] = None
        order += 1
    layer_index = {name: k for k, name in enumerate(LAYERS)}
    while queue:
        _, cost, _, state = heapq.heappop(queue)
        if best.get(state, None) != cost:
            continue
        node, direction = state
        if node in target_set:
            path = []
            while state is not None:
                path.append(state[0])
                state = parent[state]
            return path[::-1]
        layer, column, row = node
        moves = []
        for dc, dr, heading in ((1, 0, 1), (-1, 0, 1), (0, 1, 2), (0, -1, 2)):
            c, r = column + dc, row + dr
            if 0 <= c < grid.columns and 0 <= r < grid.rows and grid.wire_ok(layer, c, r, net):
                step = STEP_COST[layer] + (TURN_COST if direction not in (0, heading) else 0)
                moves.append(((layer, c, r), heading, step))
        if grid.via_ok(column, row, net):
            other = LAYERS[1 - layer_index[layer]]
            moves.append(((other, column, row), 0, VIA_COST))
        if layer == "Metal1" and grid.cross_rows and row in grid.cross_rows \
                and grid.crossing_ok(column, net):
            other_row = grid.cross_rows[1 - grid.cross_rows.index(row)]
            moves.append((("Metal1", column, other_row), 0, CROSS_COST))
        for neighbour, heading, step in moves:
            new_state = (neighbour, heading)
            new_cost = cost + step
            if new_cost < best.get(new_state, 1 << 60):
                best[new_state] = new_cost
                parent[new_state] = state
                heapq.heappush(queue, (new_cost + estimate(neighbour[1], neighbour[2]), new_cost,
                                       order, new_state))
                order += 1
    raise RouteError(f"net {net}: no path between its terminal groups")


def draw_path(grid, path, net):
    shapes = []
    run = [path[0]]

    def flush(run):
        if len(run) < 2:
            return
        layer = run[0][0]
        half = grid.half_wire[layer]
        xs = [grid.x(n[1]) for n in run]
        ys = [grid.y(n[2]) for n in run]
        shapes.append(Shape(layer, db.Box(min(xs) - half, min(ys) - half, max(xs) + half,
                                          max(ys) + half), "route:" + net))

    for previous, node in zip(path, path[1:]):
        if node[0] != previous[0]:
            flush(run)
            for shape in via_stack(grid.rules, grid.x(node[1]), grid.y(node[2])):
                shapes.append(Shape(shape.layer, shape.box, "route:" + net))
            run = [node]
            continue
        if abs(node[2] - previous[2]) > 1:
            flush(run)
            for shape in crossing_shapes(grid.rules, grid.x(node[1]), grid.crossing):
                shapes.append(Shape(shape.layer, shape.box, "route:" + net))
            run = [node]
            continue
        straight = len(run) < 2 or (run[-1][1] - run[-2][1], run[-1][2] - run[-2][2]) == \
            (node[1] - previous[1], node[2] - previous[2])
        if not straight:
            flush(run)
            run = [previous]
        run.append(node)
    flush(run)
    return shapes


def metal1_terminals(groups):
    return sorted((box for group in groups for layer, box in group if layer == "Metal1"),
                  key=lambda box: (-box.area(), box.left, box.bottom))


def access_nodes(grid, net, groups, stacked=False):
    """Positions on the net's Metal1 where the block router's Via1 fits, those where its Via2 fits
    too first, then the middle of the largest terminal first. stacked: only those with a Via2."""
    found = []
    for rank, box in enumerate(metal1_terminals(groups)):
        centre = box.center()
        for _, column, row in grid.nodes_in("Metal1", box):
            if grid.access_ok(column, row, net):
                upward = grid.stack_ok(column, row, net)
                if stacked and not upward:
                    continue
                found.append((not upward, rank, abs(grid.x(column) - centre.x) + abs(grid.y(row) - centre.y),
                              column, row))
    return [(column, row) for _, _, _, column, row in sorted(set(found))]


def reserve_access(grid, net, groups):
    """Keeps one position on the net's Metal1 free for the block router's Via1, and its Via2 where
    one fits, so that the router can leave the pin on Metal3 over the cell's Metal2."""
    nodes = access_nodes(grid, net, groups)
    if not nodes:
        boxes = metal1_terminals(groups)
        x = boxes[0].center().x if boxes else grid.width // 2
        raise RoomError(f"pin {net}: no Via1 position on its Metal1 keeps the Metal2 spacing "
                        "from other nets", x)
    column, row = nodes[0]
    cut, metal2, metal1 = access_footprint(grid.rules, grid.x(column), grid.y(row))
    grid.block("Metal2", metal2, net)
    pad = next(pad for pad in metal1 if grid.metal["Metal1"].clear_of(pad, grid.rules.nm("M1_b"), net))
    grid.block("Metal1", pad, net)
    grid.block_cut(cut)
    if grid.stack_ok(column, row, net):
        upper_cut, metal3 = stack_footprint(grid.rules, grid.x(column), grid.y(row))
        grid.add_fixed("Metal3", metal3, net)
        grid.add_fixed("Via2", upper_cut)
    return column, row


def route(rules, width, height, obstacles, nets, order=None, pins=(), bands=(), crossing=None):
    """Routes each net of `nets` (net -> list of groups, a group being a list of (layer, box)).

    obstacles: list of (layer, box, net) drawn before routing, terminals included; Activ, GatPoly
    and Cont among them only bound the rail crossings.
    pins: nets that must keep a free Via1 position on their Metal1 for the block's router. Each pin
    that a routing leaves without one gets a position kept for it, and the cell is routed again.
    bands: y ranges that no Metal2 may reach into. crossing: the contact lines of a GatPoly
    crossing of the VDD rail, or None.
    Returns the new shapes.
    """
    reserved = []
    order = list(order or sorted(nets))
    while True:
        grid, drawn = route_in_some_order(rules, width, height, obstacles, nets, order, reserved, bands,
                                          crossing)
        # a pin needs a position with room for the Via2 too, unless it has been kept one already
        blocked = [net for net in sorted(pins)
                   if not access_nodes(grid, net, nets[net], stacked=net not in reserved)]
        if not blocked:
            return drawn
        if set(blocked) <= set(reserved):
            boxes = metal1_terminals(nets[blocked[0]])
            x = boxes[0].center().x if boxes else width // 2
            raise RoomError(f"pin {blocked[0]}: no Via1 position on its Metal1 is left clear of "
                            "other nets", x)
        reserved = sorted(set(reserved) | set(blocked))


def route_in_some_order(rules, width, height, obstacles, nets, order, reserved, bands, crossing):
    """Routes in the given order; a net that finds no path goes first and the cell is routed again,
    once for each net at most."""
    order = list(order)
    tried = set()
    while True:
        try:
            return route_once(rules, width, height, obstacles, nets, order, reserved, bands, crossing)
        except RoomError as error:
            if error.net is None or error.net in tried or order[0] == error.net:
                raise
            tried.add(error.net)
            order.remove(error.net)
            order.insert(0, error.net)


def route_once(rules, width, height, obstacles, nets, order, reserved, bands=(), crossing=None):
    # terminal centres, on the drawing grid
    grid_nm = rules.grid_nm
    centres_x, centres_y = [], []
    for groups in nets.values():
        for group in groups:
            for layer, box in group:
                centres_x.append(box.center().x // grid_nm * grid_nm)
                centres_y.append(box.center().y // grid_nm * grid_nm)
    if crossing is not None:
        centres_y += [crossing.low, crossing.high]
    grid = Grid(width, height, rules, grid_lines(width, centres_x), grid_lines(height, centres_y),
                tuple(bands), crossing)
    for layer, box, net in obstacles:
        if layer in LAYERS:
            grid.block(layer, box, net)
        elif layer == "Via1":
            grid.block_cut(box)
        else:
            grid.add_fixed(layer, box, net)
    for net in reserved:
        reserve_access(grid, net, nets[net])

    drawn = []
    for net in order or sorted(nets):
        groups = nets[net]
        if len(groups) < 2:
            continue

        def group_nodes(group):
            nodes = []
            for layer, box in group:
                nodes += [n for n in grid.nodes_in(layer, box) if grid.wire_ok(n[0], n[1], n[2], net)]
            return nodes

        tree = group_nodes(groups[0])
        if not tree:
            raise RouteError(f"net {net}: its first terminal has no free grid node")
        remaining = [group_nodes(g) for g in groups[1:]]
        for k, nodes in enumerate(remaining):
            if not nodes:
                raise RouteError(f"net {net}: terminal group {k + 1} has no free grid node")
        while remaining:
            targets = [n for nodes in remaining for n in nodes]
            try:
                path = search(grid, net, tree, targets)
            except RouteError as error:
                x = sum(grid.x(n[1]) for n in targets) // len(targets)
                raise RoomError(str(error), x, net) from None
            end = path[-1]
            reached = next(k for k, nodes in enumerate(remaining) if end in nodes)
            tree += path + remaining.pop(reached)
            shapes = draw_path(grid, path, net)
            for shape in shapes:
                if shape.layer in LAYERS:
                    grid.block(shape.layer, shape.box, net)
                elif shape.layer == "Via1":
                    grid.block_cut(shape.box)
                else:
                    grid.add_fixed(shape.layer, shape.box)
            drawn += shapes
    return grid, drawn
