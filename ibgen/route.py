import math
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .solver import deterministic

SUPPLIES = ("VDD", "VSS")


class RoutingError(Exception):
    pass


class RoutingInfeasible(RoutingError):
    pass


@dataclass
class Resource:
    name: str
    kind: str
    rect: tuple
    ends: tuple = ()
    nets: tuple = None
    cost: int = 0
    row: int = None
    fixed: str = None


@dataclass
class Pad:
    slot: int
    row: int
    jog: int
    net: str
    node: Resource
    poly: list


@dataclass
class Grid:
    width: int
    resources: list = field(default_factory=list)
    by_name: dict = field(default_factory=dict)
    contacts: dict = field(default_factory=dict)
    pads: list = field(default_factory=list)
    activ: list = field(default_factory=list)
    fixed_poly: list = field(default_factory=list)

    def add(self, resource):
        self.resources.append(resource)
        self.by_name[resource.name] = resource
        return resource


@dataclass
class Routing:
    grid: Grid
    used: dict
    contacts: list
    pads: list
    pins: dict
    cost: int


def rect_gap(a, b):
    dx = max(b[0] - a[2], a[0] - b[2])
    dy = max(b[1] - a[3], a[1] - b[3])
    return dx, dy


def distance(a, b):
    dx, dy = rect_gap(a, b)
    if dx <= 0 and dy <= 0:
        return 0.0
    return math.hypot(max(dx, 0), max(dy, 0))


def touches(a, b):
    dx, dy = rect_gap(a, b)
    return dx <= 0 and dy <= 0


def gap_box(a, b):
    dx, dy = rect_gap(a, b)
    if dx > 0:
        left, right = (a, b) if a[2] <= b[0] else (b, a)
        x1, x2 = left[2], right[0]
    else:
        x1, x2 = max(a[0], b[0]), min(a[2], b[2])
    if dy > 0:
        low, high = (a, b) if a[3] <= b[1] else (b, a)
        y1, y2 = low[3], high[1]
    else:
        y1, y2 = max(a[1], b[1]), min(a[3], b[3])
    return (x1, y1, x2, y2)


def contains(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and outer[2] >= inner[2] and outer[3] >= inner[3]


# GRID
def diffusion_x(template, column):
    return template.first_column + 2 * template.column_pitch * column


def gate_x(template, slot):
    return diffusion_x(template, slot) + template.column_pitch


def build_grid(cell, placement, template, rules):
    width = placement.sites * template.site_width
    grid = Grid(width)
    half_wire = template.wire // 2
    half_node = template.node_height // 2
    margin = template.edge_margins["Metal1"]
    rows = sorted(set(template.nmos_rows + template.pad_rows + template.pmos_rows))
    columns = [d for d in range(0, 4 * placement.sites)
               if diffusion_x(template, d) + half_wire + rules.nm("M1.c1") <= width - margin]

    # Contact rows lay their Metal1 flat, with the M1.c1 end cap across the column, so that two
    # contact rows M1.b apart carry two wires; pad rows stand their Metal1 upright around the pad.
    flat = set(template.nmos_rows + template.pmos_rows)
    endcap = rules.nm("M1.c1")

    def node_rect(x, y):
        if y in flat:
            return (x - half_wire - endcap, y - half_wire, x + half_wire + endcap, y + half_wire)
        return (x - half_wire, y - half_node, x + half_wire, y + half_node)

    # NODES AND VERTICAL EDGES
    for d in columns:
        x = diffusion_x(template, d)
        for row in rows:
            grid.add(Resource(f"n{d}_{row}", "node", node_rect(x, row), row=row))
        for low, high in zip(rows, rows[1:]):
            grid.add(Resource(f"v{d}_{low}", "vedge", (x - half_wire, low, x + half_wire, high),
                              ends=(f"n{d}_{low}", f"n{d}_{high}"), cost=high - low))
        grid.add(Resource(f"s{d}", "vedge", (x - half_wire, 0, x + half_wire, rows[0]),
                          ends=("VSS_rail", f"n{d}_{rows[0]}"), nets=("VSS",), cost=rows[0]))
        grid.add(Resource(f"d{d}", "vedge", (x - half_wire, rows[-1], x + half_wire, template.row_height),
                          ends=(f"n{d}_{rows[-1]}", "VDD_rail"), nets=("VDD",),
                          cost=template.row_height - rows[-1]))

    # RAILS
    grid.add(Resource("VSS_rail", "rail", (0, -template.rail_half, width, template.rail_half), fixed="VSS"))
    grid.add(Resource("VDD_rail", "rail", (0, template.row_height - template.rail_half, width,
                                            template.row_height + template.rail_half), fixed="VDD"))

    # HORIZONTAL EDGES
    for row in rows:
        for d in columns[:-1]:
            if d + 1 not in columns:
                continue
            x1, x2 = diffusion_x(template, d), diffusion_x(template, d + 1)
            left, bottom, _, top = node_rect(x1, row)
            right = node_rect(x2, row)[2]
            grid.add(Resource(f"h{d}_{row}", "hedge", (left, bottom, right, top),
                              ends=(f"n{d}_{row}", f"n{d + 1}_{row}"), cost=x2 - x1, row=row))

    # ACTIV AND FIXED POLY
    gates = placement.gates()
    reach = rules.nm("Cnt.c") + rules.nm("Cnt.a") // 2
    gate_half = rules.nm("Gat.a") // 2
    bottoms = {"nmos": template.nmos_bottom, "pmos": template.pmos_bottom}
    tops = {}
    for slot, fingers in gates.items():
        x = gate_x(template, slot)
        for kind, finger in fingers.items():
            bottom = bottoms[kind]
            top = bottom + finger.width
            tops[(kind, slot)] = top
            grid.activ.append((kind, (diffusion_x(template, slot) - reach, bottom,
                                      diffusion_x(template, slot + 1) + reach, top)))
            if kind == "nmos":
                grid.fixed_poly.append((slot, (x - gate_half, bottom - rules.nm("Gat.c"), x + gate_half, top)))
            else:
                grid.fixed_poly.append((slot, (x - gate_half, bottom, x + gate_half, top + rules.nm("Gat.c"))))

    # DIFFUSION CONTACTS
    contact_half = rules.nm("Cnt.a") // 2
    enclosure = rules.nm("Cnt.c")
    for kind, band_rows in (("nmos", template.nmos_rows), ("pmos", template.pmos_rows)):
        for d, net in placement.diffusion(kind).items():
            top = max(tops.get((kind, slot), 0) for slot in (d - 1, d))
            options = [row for row in band_rows
                       if row - contact_half - enclosure >= bottoms[kind] and row + contact_half + enclosure <= top]
            if not options:
                raise RoutingError(f"{kind} diffusion column {d} is too narrow for a contact")
            grid.contacts[(kind, d)] = (net, options)

    # GATE PADS
    pad_half = template.pad_poly // 2
    for slot, fingers in sorted(gates.items()):
        x = gate_x(template, slot)
        nets = {finger.gate for finger in fingers.values()}
        net = nets.pop()
        for row in template.pad_rows:
            for jog in template.jogs:
                node = grid.add(Resource(f"p{slot}_{row}_{jog}", "pad", node_rect(x + jog, row), nets=(net,), row=row))
                low = min(row, tops[("nmos", slot)]) if "nmos" in fingers else row
                high = max(row, bottoms["pmos"]) if "pmos" in fingers else row
                poly = [(x + jog - pad_half, row - pad_half, x + jog + pad_half, row + pad_half),
                        (x - gate_half, low, x + gate_half, high)]
                grid.pads.append(Pad(slot, row, jog, net, node, poly))
                for d in (slot, slot + 1):
                    if d not in columns:
                        continue
                    xd = diffusion_x(template, d)
                    grid.add(Resource(f"t{slot}_{row}_{jog}_{d}", "hedge",
                                      (min(xd, x + jog) - half_wire, row - half_node, max(xd, x + jog) + half_wire, row + half_node),
                                      ends=(node.name, f"n{d}_{row}"), nets=(net,), cost=abs(xd - x - jog), row=row))
    return grid


# SOLVER
def solve(cell, placement, template, rules, limit, seed=1):
    grid = build_grid(cell, placement, template, rules)
    model = cp_model.CpModel()
    resources = grid.resources

    # NETS
    groups = {}
    for slot, fingers in placement.gates().items():
        net = next(iter(fingers.values())).gate
        groups.setdefault(net, []).append(("gate", slot))
    for (kind, d), (net, _) in grid.contacts.items():
        groups.setdefault(net, []).append(("diffusion", kind, d))
    ports = [pin for pin in cell.pins if pin not in SUPPLIES]
    routed = sorted(net for net, members in groups.items()
                    if len(members) > 1 or net in ports or net in SUPPLIES)
    for port in ports:
        if port not in groups:
            raise RoutingError(f"port {port} reaches no device")

    # NET WINDOWS
    # A net may use only the columns within two diffusion columns of its own terminals, which
    # keeps the model small. A detour wider than that is not searched.
    window = {}
    for net in routed:
        columns = []
        for member in groups.get(net, []):
            columns += [member[1], member[1] + 1] if member[0] == "gate" else [member[2]]
        window[net] = (min(columns) - 2, max(columns) + 2) if columns and net not in SUPPLIES else None

    def inside(resource, net):
        if window[net] is None or resource.kind == "rail":
            return True
        low, high = window[net]
        x1, x2 = resource.rect[0], resource.rect[2]
        return diffusion_x(template, low) - template.column_pitch <= x1 and x2 <= diffusion_x(template, high) + template.column_pitch

    usage = {}
    for resource in resources:
        if resource.fixed:
            continue
        allowed = resource.nets if resource.nets else routed
        for net in allowed:
            if net in routed and inside(resource, net):
                usage[(resource.name, net)] = model.NewBoolVar(f"u_{resource.name}_{net}")

    def use(name, net):
        resource = grid.by_name[name]
        if resource.fixed:
            return 1 if resource.fixed == net else 0
        return usage.get((name, net), 0)

    used = {}
    for resource in resources:
        if resource.fixed:
            used[resource.name] = 1
            continue
        terms = [usage[(resource.name, net)] for net in routed if (resource.name, net) in usage]
        if terms:
            total = model.NewBoolVar(f"used_{resource.name}")
            model.Add(total == sum(terms))
            used[resource.name] = total
        else:
            used[resource.name] = 0

    # EDGES NEED THEIR ENDS
    for resource in resources:
        for net in routed:
            variable = usage.get((resource.name, net))
            if variable is None or not resource.ends:
                continue
            for end in resource.ends:
                end_use = use(end, net)
                if isinstance(end_use, int):
                    if end_use == 0:
                        model.Add(variable == 0)
                else:
                    model.AddImplication(variable, end_use)

    # CONTACTS
    contact_vars = {}
    for (kind, d), (net, options) in grid.contacts.items():
        if net not in routed:
            continue
        literals = []
        for row in options:
            literal = model.NewBoolVar(f"c_{kind}_{d}_{row}")
            model.AddImplication(literal, usage[(f"n{d}_{row}", net)])
            contact_vars[(kind, d, row)] = (literal, net)
            literals.append(literal)
        model.AddBoolOr(literals)

    # ONE PAD A GATE
    pad_vars = {}
    for pad in grid.pads:
        pad_vars.setdefault(pad.slot, []).append(pad)
    for slot, pads in pad_vars.items():
        model.AddExactlyOne([usage[(pad.node.name, pad.net)] for pad in pads])

    # POLY SPACING Gat.b
    space = rules.nm("Gat.b")
    for index, first in enumerate(grid.pads):
        for second in grid.pads[index + 1:]:
            if first.slot == second.slot:
                continue
            if any(distance(a, b) < space for a in first.poly for b in second.poly):
                model.AddBoolOr([usage[(first.node.name, first.net)].Not(),
                                 usage[(second.node.name, second.net)].Not()])
        for slot, rect in grid.fixed_poly:
            if slot != first.slot and any(distance(a, rect) < space for a in first.poly):
                model.Add(usage[(first.node.name, first.net)] == 0)

    # METAL1 SPACING M1.b
    space = rules.nm("M1.b")
    for index, first in enumerate(resources):
        for second in resources[index + 1:]:
            if first.fixed and second.fixed:
                continue
            if second.name in first.ends or first.name in second.ends:
                continue
            if distance(first.rect, second.rect) >= space:
                continue
            if touches(first.rect, second.rect):
                for net in routed:
                    own = use(first.name, net)
                    if isinstance(own, int) and own == 0:
                        continue
                    other = used[second.name] - use(second.name, net)
                    model.Add(own + other <= 1)
                continue
            box = gap_box(first.rect, second.rect)
            bridges = [r for r in resources if r is not first and r is not second
                       and contains(r.rect, box) and touches(r.rect, first.rect) and touches(r.rect, second.rect)]
            model.Add(used[first.name] + used[second.name] <= 1 + sum(used[r.name] for r in bridges))

    # CONNECTIVITY
    arcs = []
    for resource in resources:
        if resource.ends:
            a, b = resource.ends
            arcs.append((resource.name, a, b))
            arcs.append((resource.name, b, a))
    node_names = [r.name for r in resources if not r.ends]
    capacity = len(node_names)
    for net in routed:
        flows = {}
        for edge, tail, head in arcs:
            variable = usage.get((edge, net))
            if variable is None:
                continue
            flow = model.NewIntVar(0, capacity, "")
            model.Add(flow <= capacity * variable)
            flows[(edge, tail, head)] = flow
        if net in SUPPLIES:
            roots = {f"{net}_rail": 1}
        else:
            first = groups[net][0]
            if first[0] == "gate":
                names = [pad.node.name for pad in grid.pads if pad.slot == first[1]]
            else:
                names = [f"n{first[2]}_{row}" for row in grid.contacts[(first[1], first[2])][1]]
            roots = {}
            for name in names:
                roots[name] = model.NewBoolVar("")
                model.AddImplication(roots[name], usage[(name, net)])
            model.AddExactlyOne(roots.values())
        for name in node_names:
            demand = use(name, net)
            if isinstance(demand, int) and demand == 0 and name not in roots:
                continue
            inflow = sum(f for (e, t, h), f in flows.items() if h == name)
            outflow = sum(f for (e, t, h), f in flows.items() if t == name)
            if name in roots:
                source = model.NewIntVar(0, capacity, "")
                if not isinstance(roots[name], int):
                    model.Add(source <= capacity * roots[name])
                model.Add(inflow - outflow + source == demand - roots[name])
            else:
                model.Add(inflow - outflow == demand)

    # MINIMUM AREA M1.d
    # A net's area is counted as its nodes plus what each edge adds beyond the two nodes it joins.
    # A net routed in a loop counts some corners twice, so the checker measures M1.d again.
    def area(rect):
        return max(rect[2] - rect[0], 0) * max(rect[3] - rect[1], 0)

    def overlap(a, b):
        return (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))

    least = rules.area_nm2("M1.d")
    for net in routed:
        if net in SUPPLIES:
            continue
        terms = []
        for resource in resources:
            variable = usage.get((resource.name, net))
            if variable is None:
                continue
            own = area(resource.rect)
            if resource.ends:
                own -= sum(area(overlap(resource.rect, grid.by_name[end].rect)) for end in resource.ends)
            terms.append(max(own, 0) * variable)
        model.Add(sum(terms) >= least)

    # PINS
    # A pin covers a track point of the platform's Metal1 grid. The specification's two points
    # with room for a Via1 landing did not fit the first cells, and signoff/pending keeps it open.
    pin_points = {}
    points = [(template.track_pitch * i, row) for row in template.track_rows
              for i in range(1, placement.sites)]
    for net in ports:
        covered = []
        for x, y in points:
            holders = [usage[(r.name, net)] for r in resources if (r.name, net) in usage
                       and r.rect[0] <= x <= r.rect[2] and r.rect[1] <= y <= r.rect[3]]
            if not holders:
                continue
            cover = model.NewBoolVar("")
            model.AddBoolOr(holders).OnlyEnforceIf(cover)
            covered.append(((x, y), cover))
        if len(covered) < template.pin_points:
            raise RoutingError(f"port {net} cannot reach {template.pin_points} track points")
        model.Add(sum(literal for _, literal in covered) >= template.pin_points)
        pin_points[net] = covered

    incident = {}
    for resource in resources:
        for end in resource.ends:
            incident.setdefault(end, []).append(resource.name)

    # SOLVE
    # The router has no objective, so that a routing is proven as soon as it is found. Wire that
    # the routing does not need is then trimmed one dead end at a time, each trim kept only if the
    # same model still holds with every Metal1 choice fixed.
    solver = deterministic(seed, limit)
    status = solver.Solve(model)
    if status == cp_model.INFEASIBLE:
        raise RoutingInfeasible("routing is infeasible")
    if status != cp_model.OPTIMAL:
        raise RoutingError(f"routing reached its limit of {limit} deterministic seconds with no routing")

    def snapshot():
        return {
            "used": {key for key, variable in usage.items() if solver.Value(variable)},
            "contacts": [(kind, d, row, net) for (kind, d, row), (literal, net) in contact_vars.items()
                         if solver.Value(literal)],
            "pads": [pad for pad in grid.pads if solver.Value(usage[(pad.node.name, pad.net)])],
            "pins": {net: [point for point, literal in covered if solver.Value(literal)]
                     for net, covered in pin_points.items()},
        }

    best = snapshot()
    trimming = True
    while trimming:
        trimming = False
        for name, net in sorted(best["used"]):
            resource = grid.by_name[name]
            if resource.kind != "node":
                continue
            edges = [(edge, net) for edge in incident.get(name, []) if (edge, net) in best["used"]]
            if len(edges) != 1:
                continue
            trial = best["used"] - {(name, net)} - set(edges)
            model.ClearAssumptions()
            model.AddAssumptions([variable if key in trial else variable.Not() for key, variable in usage.items()])
            if solver.Solve(model) == cp_model.OPTIMAL:
                best = snapshot()
                trimming = True
                break
    model.ClearAssumptions()

    used_nets = {name: net for name, net in best["used"]}
    wire = sum(grid.by_name[name].cost for name in used_nets)
    return Routing(grid, used_nets, best["contacts"], best["pads"], best["pins"], wire)
