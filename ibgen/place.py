from collections import Counter
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .route import SUPPLIES, root
from .solver import deterministic

KINDS = ("nmos", "pmos")

# A cell of more fingers than this, made of several stages, is placed stage by stage.
WHOLE_CELL_FINGERS = 16


class PlacementError(Exception):
    pass


class PlacementInfeasible(PlacementError):
    pass


@dataclass
class Placement:
    sites: int
    slots: int
    fingers: dict
    span: int
    arrangement: tuple = ()
    # One half of a double-height cell: pads with no device for nets that cross to the other
    # half, gates whose pad lies in the other half, and the slots whose poly runs on to the middle
    jumpers: dict = field(default_factory=dict)
    padless: frozenset = frozenset()
    crossings: dict = field(default_factory=dict)
    ports: tuple = None

    def diffusion(self, kind):
        nets = {}
        for finger, (slot, flipped) in self.fingers.items():
            if finger.kind != kind:
                continue
            left, right = (finger.right, finger.left) if flipped else (finger.left, finger.right)
            nets.setdefault(slot, set()).add(left)
            nets.setdefault(slot + 1, set()).add(right)
        return {column: names.pop() for column, names in nets.items()}

    def gates(self):
        columns = {}
        for finger, (slot, _) in self.fingers.items():
            columns.setdefault(slot, {})[finger.kind] = finger
        return columns


# BOUNDS
def trails(fingers):
    # Least number of diffusion strips for one row: each connected group of nets needs one strip
    # for every two nets of odd degree, and at least one.
    parent = {}
    degree = Counter()
    for finger in fingers:
        degree[finger.left] += 1
        degree[finger.right] += 1
        parent[root(parent, finger.left)] = root(parent, finger.right)
    odd = Counter(root(parent, net) for net, count in degree.items() if count % 2)
    groups = {root(parent, net) for net in degree}
    return sum(max(1, odd[group] // 2) for group in groups)


def least_slots(fingers):
    bounds = []
    for kind in KINDS:
        row = [f for f in fingers if f.kind == kind]
        if row:
            bounds.append(len(row) + trails(row) - 1)
    columns = 0
    for gate in {f.gate for f in fingers}:
        columns += max(sum(1 for f in fingers if f.gate == gate and f.kind == kind) for kind in KINDS)
    return max(bounds + [columns])


def slots_in(sites, template):
    return (sites * template.site_width - 2 * template.first_column) // (2 * template.column_pitch)


def sites_for(slots, template):
    length = 2 * template.first_column + 2 * template.column_pitch * slots
    return -(-length // template.site_width)


def interchangeable(fingers):
    groups = {}
    for finger in fingers:
        key = (finger.kind, finger.gate, frozenset((finger.left, finger.right)), finger.width, finger.length)
        groups.setdefault(key, []).append(finger)
    return [group for group in groups.values() if len(group) > 1]


# MODEL
class Model:
    def __init__(self, fingers, slots):
        self.fingers = fingers
        model = self.model = cp_model.CpModel()

        # CHOICES
        # A finger whose two ends are one net has no flipped choice, since flipping changes nothing.
        self.at = {}
        for finger in fingers:
            flips = (False,) if finger.left == finger.right else (False, True)
            for slot in range(slots):
                for flipped in flips:
                    self.at[(finger, slot, flipped)] = model.NewBoolVar(f"at_{finger.name}_{slot}_{int(flipped)}")
            model.AddExactlyOne(self.choices(finger=finger))
        self.slot = {finger: sum(slot * choice for (owner, slot, _), choice in self.at.items() if owner is finger)
                     for finger in fingers}

        # ONE FINGER A SLOT
        for kind in KINDS:
            for slot in range(slots):
                model.AddAtMostOne(self.choices(slot=slot, kind=kind))

        # SHARED DIFFUSION
        # Abutting fingers in a row share one contact column, so the column carries one net.
        for kind in KINDS:
            nets = sorted({net for finger in fingers if finger.kind == kind for net in (finger.left, finger.right)})
            column = {(place, net): model.NewBoolVar("") for place in range(slots + 1) for net in nets}
            for place in range(slots + 1):
                model.AddAtMostOne([column[(place, net)] for net in nets])
            for (finger, slot, flipped), choice in self.at.items():
                if finger.kind != kind:
                    continue
                left, right = (finger.right, finger.left) if flipped else (finger.left, finger.right)
                model.AddImplication(choice, column[(slot, left)])
                model.AddImplication(choice, column[(slot + 1, right)])

        # SHARED GATE COLUMN
        gates = sorted({finger.gate for finger in fingers})
        for slot in range(slots):
            carries = {gate: model.NewBoolVar("") for gate in gates}
            model.AddAtMostOne(carries.values())
            for (finger, place, _), choice in self.at.items():
                if place == slot:
                    model.AddImplication(choice, carries[finger.gate])

        # WIDTH IN SLOTS
        # Slots are filled from the left, so the width is the count of slots in use.
        active = [model.NewBoolVar(f"active_{slot}") for slot in range(slots)]
        for slot in range(slots - 1):
            model.AddImplication(active[slot + 1], active[slot])
        for (_, slot, _), choice in self.at.items():
            model.AddImplication(choice, active[slot])
        self.used = sum(active)
        model.AddBoolOr(self.choices(slot=0))
        model.Add(self.used >= least_slots(fingers))

        # INTERCHANGEABLE FINGERS
        for group in interchangeable(fingers):
            for first, second in zip(group, group[1:]):
                model.Add(self.slot[first] + 1 <= self.slot[second])

        # ROUTING SPAN
        # A net spans the slots between its first and last finger. Reach from the left and from
        # the right are both monotone, so the slots inside are those that both reach.
        spans = []
        for net in sorted({net for finger in fingers for net in (finger.gate, finger.left, finger.right)}):
            members = [finger for finger in fingers if net in (finger.gate, finger.left, finger.right)]
            if len(members) < 2:
                continue
            from_left = [model.NewBoolVar("") for _ in range(slots)]
            from_right = [model.NewBoolVar("") for _ in range(slots)]
            for slot in range(slots - 1):
                model.AddImplication(from_left[slot], from_left[slot + 1])
                model.AddImplication(from_right[slot + 1], from_right[slot])
            inside = []
            for slot in range(slots):
                for choice in self.choices(slot=slot, members=members):
                    model.AddImplication(choice, from_left[slot])
                    model.AddImplication(choice, from_right[slot])
                both = model.NewBoolVar("")
                model.AddBoolOr([from_left[slot].Not(), from_right[slot].Not(), both])
                inside.append(both)
            spread = max(sum(1 for finger in members if finger.kind == kind) for kind in KINDS)
            model.Add(sum(inside) >= spread)
            spans.append(sum(inside) - 1)
        self.span = sum(spans)

    def choices(self, finger=None, slot=None, kind=None, members=None):
        return [choice for (owner, place, _), choice in self.at.items()
                if (finger is None or owner is finger) and (slot is None or place == slot)
                and (kind is None or owner.kind == kind) and (members is None or owner in members)]

    def mirror(self):
        # A row read from the right is the same placement, so one finger that has no twin is kept
        # in the left half of the used slots.
        twins = {finger for group in interchangeable(self.fingers) for finger in group}
        single = [finger for finger in self.fingers if finger not in twins]
        if single:
            self.model.Add(2 * self.slot[single[0]] <= self.used - 1)

    def forbid(self, earlier):
        self.model.AddBoolOr([self.at[(finger, slot, flipped)].Not()
                              for finger, (slot, flipped) in earlier.fingers.items()])

    def placement(self, solver, sites):
        placed = {finger: (slot, flipped) for (finger, slot, flipped), choice in self.at.items()
                  if solver.Value(choice)}
        return Placement(sites, int(solver.Value(self.used)), placed, int(solver.Value(self.span)))


def run(model, limit, seed, stage):
    solver = deterministic(seed, limit)
    status = solver.Solve(model.model)
    if status == cp_model.INFEASIBLE:
        raise PlacementInfeasible("placement is infeasible")
    if status != cp_model.OPTIMAL:
        raise PlacementError(f"placement reached its limit of {limit} deterministic seconds "
                             f"without a proven optimum {stage}")
    return solver


# WHOLE CELL
def least_width(fingers, template, limit, seed=1):
    # Each width in sites from the lower bound up is a question of feasibility on the slots that
    # it holds, which CP-SAT settles far sooner than it proves a minimum over a wider row.
    sites = sites_for(least_slots(fingers), template)
    while True:
        model = Model(fingers, slots_in(sites, template))
        try:
            run(model, limit, seed, f"of the width at {sites} sites")
            return sites
        except PlacementInfeasible:
            sites += 1


def whole(fingers, template, limit, seed=1, sites_fixed=None, forbid=()):
    sites = sites_fixed or least_width(fingers, template, limit, seed)
    slots = slots_in(sites, template)
    if slots < least_slots(fingers):
        raise PlacementInfeasible(f"placement is infeasible: {sites} sites hold {slots} slots, "
                                  f"and the fingers need at least {least_slots(fingers)}")
    model = Model(fingers, slots)
    for earlier in forbid:
        model.forbid(earlier)
    # A mirrored row routes differently, so the retries after a failed routing may take it.
    if not forbid:
        model.mirror()
    model.model.Minimize(model.span)
    solver = run(model, limit, seed, f"of the span on {sites} sites")
    return model.placement(solver, sites)


# SECTIONS
def sections(fingers):
    # Channel-connected stages: fingers joined through diffusion of a net that is not a supply
    parent = {}
    for index, finger in enumerate(fingers):
        for net in (finger.left, finger.right):
            if net not in SUPPLIES:
                parent[root(parent, index)] = root(parent, ("net", net))
    groups = {}
    for index, finger in enumerate(fingers):
        groups.setdefault(root(parent, index), []).append(finger)
    return list(groups.values())


def section(fingers, limit, seed):
    slots = least_slots(fingers)
    while True:
        model = Model(fingers, slots)
        try:
            run(model, limit, seed, f"of the width of a section at {slots} slots")
            break
        except PlacementInfeasible:
            slots += 1
    model.model.Minimize(model.span)
    model.mirror()
    solver = run(model, limit, seed, f"of the span of a section on {slots} slots")
    return model.placement(solver, None)


def ends(placed, mirrored):
    # Nets of the outer diffusion columns of each row, or None where the end slot holds no finger
    width = placed.slots
    left, right = {}, {}
    for finger, (slot, flipped) in placed.fingers.items():
        if mirrored:
            slot, flipped = width - 1 - slot, not flipped
        first, last = (finger.right, finger.left) if flipped else (finger.left, finger.right)
        if slot == 0:
            left[finger.kind] = first
        if slot == width - 1:
            right[finger.kind] = last
    return left, right


def gap(first, first_mirrored, second, second_mirrored):
    _, right = ends(first, first_mirrored)
    left, _ = ends(second, second_mirrored)
    return int(any(kind in right and kind in left and right[kind] != left[kind] for kind in KINDS))


def least_span(placed):
    # Exact least span over every order and mirroring of the stages, by dynamic programming over
    # the set of stages already placed from the left. A free slot only ever lengthens a span, so
    # this bounds the span on any width from below.
    count = len(placed)
    everything = (1 << count) - 1
    reach = {}
    fingers = {}
    for index, part in enumerate(placed):
        for finger, (slot, _) in part.fingers.items():
            for net in {finger.gate, finger.left, finger.right}:
                fingers[net] = fingers.get(net, 0) + 1
                low, high = reach.setdefault(net, {}).get(index, (slot, slot))
                reach[net][index] = (min(low, slot), max(high, slot))
    nets = [(sum(1 << index for index in where), where) for net, where in reach.items() if fingers[net] > 1]

    crossing = {}

    def crossed(left):
        if left not in crossing:
            crossing[left] = sum(1 for mask, _ in nets if mask & left and mask & (everything ^ left))
        return crossing[left]

    inside = {}

    def within(index, mirrored, left):
        key = (index, mirrored, left)
        if key not in inside:
            last = placed[index].slots - 1
            right = everything ^ left ^ (1 << index)
            cost = 0
            for mask, where in nets:
                on_left, on_right = bool(mask & left), bool(mask & right)
                if index in where:
                    low, high = where[index]
                    if mirrored:
                        low, high = last - high, last - low
                    cost += last if on_left and on_right else high if on_left else last - low if on_right else high - low
                elif on_left and on_right:
                    cost += last
            inside[key] = cost
        return inside[key]

    joins = {(index, mirrored, other, other_mirrored): gap(placed[index], mirrored, placed[other], other_mirrored)
             for index in range(count) for other in range(count) if index != other
             for mirrored in (False, True) for other_mirrored in (False, True)}
    best = {(1 << index, index, mirrored): within(index, mirrored, 0)
            for index in range(count) for mirrored in (False, True)}
    for left in sorted(range(1, everything + 1), key=lambda mask: bin(mask).count("1")):
        for index in range(count):
            for mirrored in (False, True):
                cost = best.get((left, index, mirrored))
                if cost is None:
                    continue
                for other in range(count):
                    if left & (1 << other):
                        continue
                    for other_mirrored in (False, True):
                        step = (joins[(index, mirrored, other, other_mirrored)] + 1) * crossed(left)
                        total = cost + step + within(other, other_mirrored, left)
                        key = (left | (1 << other), other, other_mirrored)
                        if total < best.get(key, total + 1):
                            best[key] = total
    return min(cost for (left, _, _), cost in best.items() if left == everything)


def arrange(stages, template, limit, seed=1, sites_fixed=None, forbid=()):
    placed = [section(stage, limit, seed) for stage in stages]
    count = len(placed)
    total = sum(part.slots for part in placed) + count
    model = cp_model.CpModel()
    offset = [model.NewIntVar(0, total, f"offset_{index}") for index in range(count)]
    mirror = [model.NewBoolVar(f"mirror_{index}") for index in range(count)]

    def oriented(index, mirrored):
        return mirror[index] if mirrored else mirror[index].Not()

    # ORDER
    # One extra node closes the circuit, and its arcs pick the first and the last section.
    arcs = []
    for index in range(count):
        first = model.NewBoolVar("")
        arcs.append((count, index, first))
        model.Add(offset[index] == 0).OnlyEnforceIf(first)
        arcs.append((index, count, model.NewBoolVar("")))
        for other in range(count):
            if other == index:
                continue
            follows = model.NewBoolVar("")
            arcs.append((index, other, follows))
            for mirrored in (False, True):
                for other_mirrored in (False, True):
                    space = placed[index].slots + gap(placed[index], mirrored, placed[other], other_mirrored)
                    model.Add(offset[other] >= offset[index] + space).OnlyEnforceIf(
                        [follows, oriented(index, mirrored), oriented(other, other_mirrored)])
    model.AddCircuit(arcs)

    # WIDTH
    # Two sections abut without a free slot only at two ends that can face each other, and each end
    # faces one other section, so the free slots are at least the joins that those ends cannot make.
    width = model.NewIntVar(0, total, "width")
    model.AddMaxEquality(width, [offset[index] + part.slots for index, part in enumerate(placed)])
    joinable = set()
    for index, part in enumerate(placed):
        for other, neighbour in enumerate(placed):
            for mirrored in (False, True):
                for other_mirrored in (False, True):
                    if other != index and not gap(part, mirrored, neighbour, other_mirrored):
                        joinable.add((index, "left" if mirrored else "right"))
                        joinable.add((other, "right" if other_mirrored else "left"))
    model.Add(width >= sum(part.slots for part in placed) + count - 1 - len(joinable) // 2)
    if sites_fixed:
        model.Add(width <= slots_in(sites_fixed, template))

    # ROUTING SPAN
    # A mirrored section turns its slots end for end, which is linear in its mirror flag.
    spans = []
    nets = sorted({net for part in placed for finger in part.fingers for net in (finger.gate, finger.left, finger.right)})
    for net in nets:
        lows, highs, members = [], [], 0
        for index, part in enumerate(placed):
            slots = [slot for finger, (slot, _) in part.fingers.items() if net in (finger.gate, finger.left, finger.right)]
            if not slots:
                continue
            members += len(slots)
            low, high, last = min(slots), max(slots), part.slots - 1
            lows.append(offset[index] + low + (last - high - low) * mirror[index])
            highs.append(offset[index] + high + (last - low - high) * mirror[index])
        if members < 2:
            continue
        low = model.NewIntVar(0, total, "")
        high = model.NewIntVar(0, total, "")
        model.AddMinEquality(low, lows)
        model.AddMaxEquality(high, highs)
        spans.append(high - low)
    span = sum(spans)

    # EARLIER ARRANGEMENTS THAT DID NOT ROUTE
    for earlier in forbid:
        differs = []
        for index, (place, mirrored) in enumerate(earlier.arrangement):
            moved = model.NewBoolVar("")
            model.Add(offset[index] != place).OnlyEnforceIf(moved)
            differs += [moved, oriented(index, not mirrored)]
        model.AddBoolOr(differs)

    # WIDTH, THEN SPAN
    model.Minimize(width)
    solver = deterministic(seed, limit)
    status = solver.Solve(model)
    if status == cp_model.INFEASIBLE:
        raise PlacementInfeasible("placement is infeasible: the sections do not fit side by side")
    if status != cp_model.OPTIMAL:
        raise PlacementError(f"placement reached its limit of {limit} deterministic seconds "
                             f"without a proven optimum of the order of the sections")
    sites = sites_fixed or sites_for(solver.Value(width), template)
    model.ClearObjective()
    model.Add(width <= slots_in(sites, template))
    # The exact bound takes seconds at twelve stages and grows fourfold with each stage beyond,
    # so past twelve the solver's own proof must do.
    if count <= 12:
        model.Add(span >= least_span(placed))
    model.Minimize(span)
    solver = deterministic(seed, limit)
    if solver.Solve(model) != cp_model.OPTIMAL:
        raise PlacementError(f"placement reached its limit of {limit} deterministic seconds "
                             f"without a proven optimum of the span of the sections")

    fingers = {}
    arrangement = []
    for index, part in enumerate(placed):
        place, mirrored = solver.Value(offset[index]), bool(solver.Value(mirror[index]))
        arrangement.append((place, mirrored))
        for finger, (slot, flipped) in part.fingers.items():
            if mirrored:
                slot, flipped = part.slots - 1 - slot, not flipped
            fingers[finger] = (place + slot, flipped)
    return Placement(sites, int(solver.Value(width)), fingers, int(solver.Value(span)), tuple(arrangement))


# SOLVE
def solve(fingers, template, limit, seed=1, sites_fixed=None, forbid=()):
    # Width first, then the span on that width, so that each proof is a small one
    stages = sections(fingers)
    if len(fingers) > WHOLE_CELL_FINGERS and len(stages) > 1:
        return arrange(stages, template, limit, seed, sites_fixed, forbid)
    return whole(fingers, template, limit, seed, sites_fixed, forbid)
