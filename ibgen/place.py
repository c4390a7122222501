from dataclasses import dataclass

from ortools.sat.python import cp_model

from .solver import deterministic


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


def solve(fingers, template, limit, seed=1, sites_fixed=None, forbid=()):
    model = cp_model.CpModel()
    bound = 2 * len(fingers) + 1
    slot = {f: model.NewIntVar(0, bound - 1, f"slot_{f.name}") for f in fingers}
    flip = {f: model.NewBoolVar(f"flip_{f.name}") for f in fingers}

    # ONE FINGER A SLOT
    for kind in ("nmos", "pmos"):
        model.AddAllDifferent([slot[f] for f in fingers if f.kind == kind])

    # SHARED DIFFUSION
    # Abutting fingers in a row share one contact column, so their facing terminals must be one net;
    # otherwise a free slot keeps the two Activ islands Act.b apart.
    for first in fingers:
        for second in fingers:
            if first is second or first.kind != second.kind:
                continue
            adjacent = model.NewBoolVar("")
            model.Add(slot[second] == slot[first] + 1).OnlyEnforceIf(adjacent)
            model.Add(slot[second] != slot[first] + 1).OnlyEnforceIf(adjacent.Not())
            for first_flip in (False, True):
                for second_flip in (False, True):
                    right = first.left if first_flip else first.right
                    left = second.right if second_flip else second.left
                    if right != left:
                        model.AddBoolOr([adjacent.Not(),
                                         flip[first] if not first_flip else flip[first].Not(),
                                         flip[second] if not second_flip else flip[second].Not()])

    # SHARED GATE COLUMN
    for nmos in fingers:
        if nmos.kind != "nmos":
            continue
        for pmos in fingers:
            if pmos.kind == "pmos" and pmos.gate != nmos.gate:
                model.Add(slot[nmos] != slot[pmos])

    # WIDTH IN SITES
    used = model.NewIntVar(1, bound, "slots")
    model.AddMaxEquality(used, [slot[f] + 1 for f in fingers])
    sites = model.NewIntVar(1, 4 * bound, "sites")
    model.Add(sites * template.site_width >= 2 * template.first_column + 2 * template.column_pitch * used)
    if sites_fixed:
        model.Add(sites == sites_fixed)

    # ROUTING SPAN
    spans = []
    nets = sorted({n for f in fingers for n in (f.gate, f.left, f.right)})
    for net in nets:
        members = [f for f in fingers if net in (f.gate, f.left, f.right)]
        if len(members) < 2:
            continue
        low = model.NewIntVar(0, bound, f"low_{net}")
        high = model.NewIntVar(0, bound, f"high_{net}")
        model.AddMinEquality(low, [slot[f] for f in members])
        model.AddMaxEquality(high, [slot[f] for f in members])
        spans.append(high - low)
    span = sum(spans)

    # EARLIER PLACEMENTS THAT DID NOT ROUTE
    for earlier in forbid:
        model.AddBoolOr([_differs(model, slot[f], earlier.fingers[f][0]) for f in fingers] +
                        [flip[f] if not earlier.fingers[f][1] else flip[f].Not() for f in fingers])

    model.Minimize(sites * 1000 + span)
    solver = deterministic(seed, limit)
    status = solver.Solve(model)
    if status == cp_model.INFEASIBLE:
        raise PlacementInfeasible("placement is infeasible")
    if status != cp_model.OPTIMAL:
        raise PlacementError(f"placement reached its limit of {limit} deterministic seconds without a proven optimum")
    placed = {f: (solver.Value(slot[f]), bool(solver.Value(flip[f]))) for f in fingers}
    return Placement(solver.Value(sites), solver.Value(used), placed, int(solver.Value(span)))


def _differs(model, variable, value):
    literal = model.NewBoolVar("")
    model.Add(variable != value).OnlyEnforceIf(literal)
    return literal
