import bisect
import heapq
from dataclasses import dataclass, field

import klayout.db as db

from stilt.pcells.geometry import Shape, via_pad_half, via_stack

PITCH = 120
LAYERS = ("Metal1", "Metal2")
STEP_COST = {"Metal1": 12, "Metal2": 10}
TURN_COST = 20
VIA_COST = 60


class RouteError(Exception):
    pass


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


@dataclass
class Grid:
    width: int
    height: int
    rules: object
    xs: list = field(default_factory=list)
    ys: list = field(default_factory=list)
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
        centre = box.center()
        reach = self.cut_reach
        first_column, last_column = self.span(self.xs, centre.x - reach, centre.x + reach)
        first_row, last_row = self.span(self.ys, centre.y - reach, centre.y + reach)
        for column in range(first_column, last_column + 1):
            for row in range(first_row, last_row + 1):
                if (self.x(column), self.y(row)) != (centre.x, centre.y):
                    self.cut_block[column][row] = True

    def inside(self, layer, column, row, reach):
        x, y = self.x(column), self.y(row)
        margin = self.edge[layer] + reach
        return margin <= x <= self.width - margin and margin <= y <= self.height - margin

    def free(self, table, layer, column, row, net):
        owners = table[layer][column][row]
        return owners is None or owners == {net}

    def wire_ok(self, layer, column, row, net):
        return (self.inside(layer, column, row, self.half_wire[layer])
                and self.free(self.wire_block, layer, column, row, net))

    def via_ok(self, column, row, net):
        if self.cut_block[column][row]:
            return False
        return all(self.inside(layer, column, row, self.half_pad[layer])
                   and self.free(self.via_block, layer, column, row, net) for layer in LAYERS)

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


def has_access(grid, net, groups):
    """Some Via1 position on the net's Metal1 has no other net's metal within the spacing of its pads."""
    for box in metal1_terminals(groups):
        for _, column, row in grid.nodes_in("Metal1", box):
            if all(grid.inside(layer, column, row, grid.half_pad[layer])
                   and grid.free(grid.via_block, layer, column, row, net) for layer in LAYERS):
                return True
    return False


def reserve_access(grid, net, groups):
    """Keeps one Via1 position on the net's Metal1 free of other nets' Metal2, for the block's router.

    The position nearest the middle of the net's largest Metal1 terminal is taken.
    """
    for box in metal1_terminals(groups):
        centre = box.center()
        nodes = [node for node in grid.nodes_in("Metal1", box) if grid.via_ok(node[1], node[2], net)]
        if not nodes:
            continue
        _, column, row = min(nodes, key=lambda node: (abs(grid.x(node[1]) - centre.x) + abs(grid.y(node[2]) - centre.y),
                                                       node[1], node[2]))
        half = grid.half_pad["Metal2"]
        x, y = grid.x(column), grid.y(row)
        grid.block("Metal2", db.Box(x - half, y - half, x + half, y + half), net)
        return column, row
    raise RouteError(f"pin {net}: no Via1 position on its Metal1 keeps the Metal2 spacing from other nets")


def route(rules, width, height, obstacles, nets, order=None, pins=()):
    """Routes each net of `nets` (net -> list of groups, a group being a list of (layer, box)).

    obstacles: list of (layer, box, net) drawn before routing, terminals included.
    pins: nets that must keep a free Via1 position on their Metal1 for the block's router. Each pin
    that a routing leaves without one gets a position kept for it, and the cell is routed again.
    Returns the new shapes.
    """
    reserved = []
    while True:
        grid, drawn = route_once(rules, width, height, obstacles, nets, order, reserved)
        blocked = [net for net in sorted(pins) if not has_access(grid, net, nets[net])]
        if not blocked:
            return drawn
        if set(blocked) <= set(reserved):
            raise RouteError(f"pin {blocked[0]}: no Via1 position on its Metal1 is left clear of other nets")
        reserved = sorted(set(reserved) | set(blocked))


def route_once(rules, width, height, obstacles, nets, order, reserved):
    # terminal centres, on the drawing grid
    grid_nm = rules.grid_nm
    centres_x, centres_y = [], []
    for groups in nets.values():
        for group in groups:
            for layer, box in group:
                centres_x.append(box.center().x // grid_nm * grid_nm)
                centres_y.append(box.center().y // grid_nm * grid_nm)
    grid = Grid(width, height, rules, grid_lines(width, centres_x), grid_lines(height, centres_y))
    for layer, box, net in obstacles:
        if layer in LAYERS:
            grid.block(layer, box, net)
        elif layer == "Via1":
            grid.block_cut(box)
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
            path = search(grid, net, tree, targets)
            end = path[-1]
            reached = next(k for k, nodes in enumerate(remaining) if end in nodes)
            tree += path + remaining.pop(reached)
            shapes = draw_path(grid, path, net)
            for shape in shapes:
                if shape.layer in LAYERS:
                    grid.block(shape.layer, shape.box, net)
                elif shape.layer == "Via1":
                    grid.block_cut(shape.box)
            drawn += shapes
    return grid, drawn
