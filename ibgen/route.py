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


# ROUTING MODEL
@dataclass
class Problem:
    cell: object
    placement: object
    template: object
    rules: object
    grid: Grid
    model: cp_model.CpModel
    groups: dict
    routed: list
    ports: list
    usage: dict = field(default_factory=dict)
    used: dict = field(default_factory=dict)
    contacts: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)

    def use(self, name, net):
        resource = self.grid.by_name[name]
        if resource.fixed:
            return 1 if resource.fixed == net else 0
        return self.usage.get((name, net), 0)


def solve(cell, placement, template, rules, limit, seed=1):
    problem = set_up(cell, placement, template, rules)
    edge_ends(problem)
    diffusion_contacts(problem)
    one_pad_a_gate(problem)
    poly_spacing(problem)
    no_touching_nets(problem)
    metal1_spacing(problem)
    connectivity(problem)
    metal1_area(problem)
    pin_cover(problem)
    return find_and_trim(problem, limit, seed)


# NETS AND CHOICES
def set_up(cell, placement, template, rules):
    grid = build_grid(cell, placement, template, rules)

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
    problem = Problem(cell, placement, template, rules, grid, cp_model.CpModel(), groups, routed, ports)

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
        return (diffusion_x(template, low) - template.column_pitch <= x1
                and x2 <= diffusion_x(template, high) + template.column_pitch)

    model = problem.model
    for resource in grid.resources:
        if resource.fixed:
            continue
        allowed = resource.nets if resource.nets else routed
        for net in allowed:
            if net in routed and inside(resource, net):
                problem.usage[(resource.name, net)] = model.NewBoolVar(f"u_{resource.name}_{net}")

    for resource in grid.resources:
        if resource.fixed:
            problem.used[resource.name] = 1
            continue
        terms = [problem.usage[(resource.name, net)] for net in routed if (resource.name, net) in problem.usage]
        if terms:
            total = model.NewBoolVar(f"used_{resource.name}")
            model.Add(total == sum(terms))
            problem.used[resource.name] = total
        else:
            problem.used[resource.name] = 0
    return problem


def edge_ends(problem):
    model = problem.model
    for resource in problem.grid.resources:
        for net in problem.routed:
            variable = problem.usage.get((resource.name, net))
            if variable is None or not resource.ends:
                continue
            for end in resource.ends:
                end_use = problem.use(end, net)
                if isinstance(end_use, int):
                    if end_use == 0:
                        model.Add(variable == 0)
                else:
                    model.AddImplication(variable, end_use)


def diffusion_contacts(problem):
    model = problem.model
    for (kind, d), (net, options) in problem.grid.contacts.items():
        if net not in problem.routed:
            continue
        literals = []
        for row in options:
            literal = model.NewBoolVar(f"c_{kind}_{d}_{row}")
            model.AddImplication(literal, problem.usage[(f"n{d}_{row}", net)])
            problem.contacts[(kind, d, row)] = (literal, net)
            literals.append(literal)
        model.AddBoolOr(literals)


def one_pad_a_gate(problem):
    pads = {}
    for pad in problem.grid.pads:
        pads.setdefault(pad.slot, []).append(pad)
    for slot, choices in pads.items():
        problem.model.AddExactlyOne([problem.usage[(pad.node.name, pad.net)] for pad in choices])


# SPACING RULES
def poly_spacing(problem):
    # Gat.b between gate pads, and between a pad and the gates beside it
    model, usage, pads = problem.model, problem.usage, problem.grid.pads
    space = problem.rules.nm("Gat.b")
    for index, first in enumerate(pads):
        for second in pads[index + 1:]:
            if first.slot == second.slot:
                continue
            if any(distance(a, b) < space for a in first.poly for b in second.poly):
                model.AddBoolOr([usage[(first.node.name, first.net)].Not(),
                                 usage[(second.node.name, second.net)].Not()])
        for slot, rect in problem.grid.fixed_poly:
            if slot != first.slot and any(distance(a, rect) < space for a in first.poly):
                model.Add(usage[(first.node.name, first.net)] == 0)


def neighbours(problem):
    # Pairs of Metal1 choices that are not one wire and its own end
    resources = problem.grid.resources
    for index, first in enumerate(resources):
        for second in resources[index + 1:]:
            if first.fixed and second.fixed:
                continue
            if second.name in first.ends or first.name in second.ends:
                continue
            yield first, second


def no_touching_nets(problem):
    # Metal1 of two nets never touches, which would short them
    for first, second in neighbours(problem):
        if not touches(first.rect, second.rect):
            continue
        for net in problem.routed:
            own = problem.use(first.name, net)
            if isinstance(own, int) and own == 0:
                continue
            other = problem.used[second.name] - problem.use(second.name, net)
            problem.model.Add(own + other <= 1)


def metal1_spacing(problem):
    # M1.b between shapes that do not touch. Two such shapes of one net are joined by a wire that
    # covers the gap, since the rule also applies to notches.
    used = problem.used
    space = problem.rules.nm("M1.b")
    for first, second in neighbours(problem):
        if touches(first.rect, second.rect) or distance(first.rect, second.rect) >= space:
            continue
        box = gap_box(first.rect, second.rect)
        bridges = [r for r in problem.grid.resources if r is not first and r is not second
                   and contains(r.rect, box) and touches(r.rect, first.rect) and touches(r.rect, second.rect)]
        problem.model.Add(used[first.name] + used[second.name] <= 1 + sum(used[r.name] for r in bridges))


# CONNECTIVITY
def connectivity(problem):
    # Each net is a flow from one of its terminals to every Metal1 node that it uses
    model, grid, usage = problem.model, problem.grid, problem.usage
    arcs = []
    for resource in grid.resources:
        if resource.ends:
            a, b = resource.ends
            arcs.append((resource.name, a, b))
            arcs.append((resource.name, b, a))
    node_names = [r.name for r in grid.resources if not r.ends]
    capacity = len(node_names)
    for net in problem.routed:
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
            first = problem.groups[net][0]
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
            demand = problem.use(name, net)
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


def metal1_area(problem):
    # M1.d. A net's area is counted as its nodes plus what each edge adds beyond the two nodes it
    # joins. A net routed in a loop counts some corners twice, so the checker measures M1.d again.
    def area(rect):
        return max(rect[2] - rect[0], 0) * max(rect[3] - rect[1], 0)

    def overlap(a, b):
        return (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))

    least = problem.rules.area_nm2("M1.d")
    for net in problem.routed:
        if net in SUPPLIES:
            continue
        terms = []
        for resource in problem.grid.resources:
            variable = problem.usage.get((resource.name, net))
            if variable is None:
                continue
            own = area(resource.rect)
            if resource.ends:
                own -= sum(area(overlap(resource.rect, problem.grid.by_name[end].rect)) for end in resource.ends)
            terms.append(max(own, 0) * variable)
        problem.model.Add(sum(terms) >= least)


def pin_cover(problem):
    # A pin covers a track point of the platform's Metal1 grid. The specification's two points
    # with room for a Via1 landing did not fit the first cells, and signoff/pending keeps it open.
    template = problem.template
    points = [(template.track_pitch * i, row) for row in template.track_rows
              for i in range(1, problem.placement.sites)]
    for net in problem.ports:
        covered = []
        for x, y in points:
            holders = [problem.usage[(r.name, net)] for r in problem.grid.resources if (r.name, net) in problem.usage
                       and r.rect[0] <= x <= r.rect[2] and r.rect[1] <= y <= r.rect[3]]
            if not holders:
                continue
            cover = problem.model.NewBoolVar("")
            problem.model.AddBoolOr(holders).OnlyEnforceIf(cover)
            covered.append(((x, y), cover))
        if len(covered) < template.pin_points:
            raise RoutingError(f"port {net} cannot reach {template.pin_points} track points")
        problem.model.Add(sum(literal for _, literal in covered) >= template.pin_points)
        problem.pins[net] = covered


# SOLVE
def find_and_trim(problem, limit, seed):
    # The router has no objective, so that a routing is proven as soon as it is found. Wire that
    # the routing does not need is then trimmed one dead end at a time, each trim kept only if the
    # same model still holds with every Metal1 choice fixed.
    model, grid, usage = problem.model, problem.grid, problem.usage
    incident = {}
    for resource in grid.resources:
        for end in resource.ends:
            incident.setdefault(end, []).append(resource.name)

    solver = deterministic(seed, limit)
    status = solver.Solve(model)
    if status == cp_model.INFEASIBLE:
        raise RoutingInfeasible("routing is infeasible")
    if status != cp_model.OPTIMAL:
        raise RoutingError(f"routing reached its limit of {limit} deterministic seconds with no routing")

    def snapshot():
        return {
            "used": {key for key, variable in usage.items() if solver.Value(variable)},
            "contacts": [(kind, d, row, net) for (kind, d, row), (literal, net) in problem.contacts.items()
                         if solver.Value(literal)],
            "pads": [pad for pad in grid.pads if solver.Value(usage[(pad.node.name, pad.net)])],
            "pins": {net: [point for point, literal in covered if solver.Value(literal)]
                     for net, covered in problem.pins.items()},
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
