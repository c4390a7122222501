import dataclasses
import math

from ortools.sat.python import cp_model

from . import place
from .place import KINDS, PlacementInfeasible, interchangeable, run
from .route import SUPPLIES

HALVES = (0, 1)


class HalvesError(Exception):
    pass


@dataclasses.dataclass
class Halves:
    sites: int
    slots: int
    # finger -> (half, slot, flipped), with half 0 the lower row and 1 the upper one
    assignment: dict
    crossings: dict
    span: int

    def half(self, index):
        fingers = {finger: (slot, flipped) for finger, (half, slot, flipped) in self.assignment.items()
                   if half == index}
        return place.Placement(self.sites, self.slots, fingers, 0)


def terminals(fingers):
    return {net for finger in fingers for net in (finger.gate, finger.left, finger.right)} - set(SUPPLIES)


# BOUNDS
def least_slots(fingers):
    # Each half holds at most one finger of a kind a slot, and a gate net needs as many columns as
    # it has fingers of its more numerous kind, wherever they sit.
    counts = [sum(1 for finger in fingers if finger.kind == kind) for kind in KINDS]
    columns = sum(max(sum(1 for finger in fingers if finger.gate == gate and finger.kind == kind) for kind in KINDS)
                  for gate in {finger.gate for finger in fingers})
    return max(math.ceil(count / 2) for count in counts + [columns])


# CROSSING CHECK
def can_cross(half, slot, net):
    # The poly of a crossing runs up through the PMOS band to the middle rail. It is the gate of
    # the PMOS there, or it passes an empty PMOS slot with empty neighbours, since a PMOS Activ
    # beside it would sit closer than Gat.d.
    here = half.get(slot, {})
    if any(finger.gate != net for finger in here.values()):
        return False
    if "pmos" in here:
        top = here["pmos"].width
        return all(half.get(side, {}).get("pmos") is None or half[side]["pmos"].width <= top
                   for side in (slot - 1, slot + 1))
    return all(half.get(side, {}).get("pmos") is None for side in (slot - 1, slot + 1))


# MODEL
class Model:
    def __init__(self, fingers, slots, split=None):
        self.fingers = fingers
        self.slots = slots
        self.split = split
        model = self.model = cp_model.CpModel()

        # CHOICES
        # A split, where given, puts each finger in its half and leaves the slots to choose.
        self.at = {}
        for finger in fingers:
            flips = (False,) if finger.left == finger.right else (False, True)
            for half in (split[finger],) if split else HALVES:
                for slot in range(slots):
                    for flipped in flips:
                        self.at[(finger, half, slot, flipped)] = model.NewBoolVar(
                            f"at_{finger.name}_{half}_{slot}_{int(flipped)}")
            model.AddExactlyOne(self.choices(finger=finger))
        self.position = {finger: sum((half * slots + slot) * choice
                                     for (owner, half, slot, _), choice in self.at.items() if owner is finger)
                         for finger in fingers}
        self.slot = {finger: sum(slot * choice for (owner, _, slot, _), choice in self.at.items() if owner is finger)
                     for finger in fingers}

        # ONE FINGER A SLOT
        for half in HALVES:
            for kind in KINDS:
                for slot in range(slots):
                    model.AddAtMostOne(self.choices(half=half, slot=slot, kind=kind))

        # SHARED DIFFUSION
        for half in HALVES:
            for kind in KINDS:
                nets = sorted({net for finger in fingers if finger.kind == kind for net in (finger.left, finger.right)})
                column = {(edge, net): model.NewBoolVar("") for edge in range(slots + 1) for net in nets}
                for edge in range(slots + 1):
                    model.AddAtMostOne([column[(edge, net)] for net in nets])
                for (finger, where, slot, flipped), choice in self.at.items():
                    if finger.kind != kind or where != half:
                        continue
                    left, right = (finger.right, finger.left) if flipped else (finger.left, finger.right)
                    model.AddImplication(choice, column[(slot, left)])
                    model.AddImplication(choice, column[(slot + 1, right)])

        # SHARED GATE COLUMN
        gates = sorted({finger.gate for finger in fingers})
        self.carries = {}
        for half in HALVES:
            for slot in range(slots):
                carries = {gate: model.NewBoolVar("") for gate in gates}
                model.AddAtMostOne(carries.values())
                for (finger, where, spot, _), choice in self.at.items():
                    if where == half and spot == slot:
                        model.AddImplication(choice, carries[finger.gate])
                self.carries[(half, slot)] = carries

        # PMOS PRESENCE
        pmos = {}
        placed_pmos = {}
        for (finger, half, slot, _), choice in self.at.items():
            if finger.kind == "pmos":
                placed_pmos.setdefault((half, slot), []).append((finger, choice))
        for half in HALVES:
            for slot in range(slots):
                pmos[(half, slot)] = model.NewBoolVar("")
                model.Add(pmos[(half, slot)] == sum(choice for _, choice in placed_pmos.get((half, slot), [])))

        # NETS IN EACH HALF
        # A net with terminals in both halves crosses at one slot of its own.
        self.nets = sorted(terminals(fingers))
        self.across = {}
        self.crosses = {}
        for net in self.nets:
            members = [finger for finger in fingers if net in (finger.gate, finger.left, finger.right)]
            present = []
            for half in HALVES:
                inside = model.NewBoolVar("")
                marks = self.choices(half=half, members=members)
                if marks:
                    model.AddMaxEquality(inside, marks)
                else:
                    model.Add(inside == 0)
                present.append(inside)
            crosses = model.NewBoolVar(f"crosses_{net}")
            model.AddMultiplicationEquality(crosses, present)
            self.crosses[net] = crosses
            across = [model.NewBoolVar(f"across_{net}_{slot}") for slot in range(slots)]
            model.Add(sum(across) == crosses)
            for slot in range(slots):
                self.across[(net, slot)] = across[slot]
        for slot in range(slots):
            model.AddAtMostOne([self.across[(net, slot)] for net in self.nets])

        # PASSABLE CROSSINGS
        # The mirror of can_cross: no other gate at the slot in either half, no PMOS beside an empty
        # PMOS slot, and no wider PMOS beside the crossing net's own PMOS gate.
        for (net, slot), across in self.across.items():
            for half in HALVES:
                for gate, carries in self.carries[(half, slot)].items():
                    if gate != net:
                        model.AddImplication(across, carries.Not())
                for side in (slot - 1, slot + 1):
                    if 0 <= side < slots:
                        model.AddBoolOr([across.Not(), pmos[(half, slot)], pmos[(half, side)].Not()])
                        for finger, own in placed_pmos.get((half, slot), []):
                            if finger.gate != net:
                                continue
                            for neighbour, wider in placed_pmos.get((half, side), []):
                                if neighbour.width > finger.width:
                                    model.AddBoolOr([across.Not(), own.Not(), wider.Not()])

        # WIDTH IN SLOTS
        # The width counts the crossing slots as well as the fingers.
        active = [model.NewBoolVar(f"active_{slot}") for slot in range(slots)]
        for slot in range(slots - 1):
            model.AddImplication(active[slot + 1], active[slot])
        for (_, _, slot, _), choice in self.at.items():
            model.AddImplication(choice, active[slot])
        for (_, slot), across in self.across.items():
            model.AddImplication(across, active[slot])
        self.used = sum(active)

        # COLUMNS EACH HALF NEEDS
        # Redundant, for the proofs: a gate net takes as many columns of a half as its more
        # numerous kind has fingers there, and a crossing of a net with no gate in the half
        # takes a column of its own.
        for half in HALVES:
            columns = []
            for gate in gates:
                needed = model.NewIntVar(0, slots, "")
                for kind in KINDS:
                    model.Add(needed >= sum(self.choices(half=half, kind=kind,
                                                         members=[f for f in fingers if f.gate == gate])))
                columns.append(needed)
            gateless = [self.across[(net, slot)] for net in self.nets if net not in gates for slot in range(slots)]
            model.Add(sum(columns) + sum(gateless) <= self.used)
            # A crossing with no gate also keeps the PMOS off at least one slot beside it.
            if gateless:
                beside = model.NewBoolVar("")
                model.AddMaxEquality(beside, gateless)
                for kind in KINDS:
                    model.Add(sum(self.choices(half=half, kind=kind)) + sum(gateless)
                              + (beside if kind == "pmos" else 0) <= self.used)

        # INTERCHANGEABLE FINGERS
        for group in interchangeable(fingers):
            for first, second in zip(group, group[1:]):
                model.Add(self.position[first] + 1 <= self.position[second])

        # ROUTING SPAN
        # A net spans the slots between its first and last terminal in either half, and its
        # crossing slot counts as a terminal.
        spans = []
        for net in sorted({net for finger in fingers for net in (finger.gate, finger.left, finger.right)}):
            members = [finger for finger in fingers if net in (finger.gate, finger.left, finger.right)]
            if len(members) < 2:
                continue
            low = model.NewIntVar(0, slots - 1, "")
            high = model.NewIntVar(0, slots - 1, "")
            for finger in members:
                model.Add(low <= self.slot[finger])
                model.Add(high >= self.slot[finger])
            if net in self.crosses:
                crossing = sum(slot * self.across[(net, slot)] for slot in range(slots))
                model.Add(low <= crossing).OnlyEnforceIf(self.crosses[net])
                model.Add(high >= crossing).OnlyEnforceIf(self.crosses[net])
            spans.append(high - low)
        self.span = sum(spans)

    def choices(self, finger=None, half=None, slot=None, kind=None, members=None):
        return [choice for (owner, where, spot, _), choice in self.at.items()
                if (finger is None or owner is finger) and (half is None or where == half)
                and (slot is None or spot == slot) and (kind is None or owner.kind == kind)
                and (members is None or owner in members)]

    def symmetric(self):
        # The halves may swap and the row may be read from the right, so one finger that has no
        # twin is kept in the lower half and in the left half of the used slots.
        twins = {finger for group in interchangeable(self.fingers) for finger in group}
        single = [finger for finger in self.fingers if finger not in twins]
        if single:
            if not self.split:
                self.model.Add(self.position[single[0]] < self.slots)
            self.model.Add(2 * self.slot[single[0]] <= self.used - 1)

    def forbid(self, earlier):
        chosen = [self.at.get((finger, half, slot, flipped)) for finger, (half, slot, flipped) in earlier.assignment.items()]
        if all(choice is not None for choice in chosen):
            self.model.AddBoolOr([choice.Not() for choice in chosen])

    def halves(self, solver, sites):
        assignment = {finger: (half, slot, flipped) for (finger, half, slot, flipped), choice in self.at.items()
                      if solver.Value(choice)}
        crossings = {slot: net for (net, slot), across in self.across.items() if solver.Value(across)}
        return Halves(sites, int(solver.Value(self.used)), assignment, crossings, int(solver.Value(self.span)))


# SOLVE
def feasible(fingers, template, sites, limit, seed, forbid, fewest=True):
    # The fewest crossing nets over every split on this width, since each crossing breaks the
    # middle tie and takes a slot of its own
    model = Model(fingers, place.slots_in(sites, template))
    for earlier in forbid:
        model.forbid(earlier)
    if not forbid:
        model.symmetric()
    if fewest:
        model.model.Minimize(sum(model.crosses.values()))
    solver = run(model, limit, seed, f"of the double-height {'crossings' if fewest else 'width'} at {sites} sites")
    return model.halves(solver, sites)


def least_width(fingers, template, limit, seed=1, fewest=True):
    # Each width from the lower bound up is a question over every split into halves, and the
    # first that has an answer is the least.
    sites = place.sites_for(least_slots(fingers), template)
    while True:
        try:
            return feasible(fingers, template, sites, limit, seed, (), fewest)
        except PlacementInfeasible:
            sites += 1


def solve(fingers, template, limit, seed=1, sites_fixed=None, forbid=()):
    # The least span on the least width is then sought for the split with the fewest crossings
    # that the width's answer gave, since over every split it is not proven within any limit we
    # can afford.
    if sites_fixed:
        slots = place.slots_in(sites_fixed, template)
        if slots < least_slots(fingers):
            raise PlacementInfeasible(f"placement is infeasible: {sites_fixed} sites hold {slots} slots a half, "
                                      f"and the fingers need at least {least_slots(fingers)}")
        try:
            first = feasible(fingers, template, sites_fixed, limit, seed, forbid)
        except PlacementInfeasible:
            raise PlacementInfeasible(f"placement is infeasible: no split into halves on {sites_fixed} sites "
                                      f"places every finger and gives each crossing net a slot where its poly passes")
    else:
        first = least_width(fingers, template, limit, seed)
    split = {finger: half for finger, (half, _, _) in first.assignment.items()}
    model = Model(fingers, place.slots_in(first.sites, template), split)
    for earlier in forbid:
        model.forbid(earlier)
    if not forbid:
        model.symmetric()
    model.model.Minimize(model.span)
    solver = run(model, limit, seed, f"of the double-height span on {first.sites} sites")
    placed = model.halves(solver, first.sites)
    check(placed)
    return placed


def check(placed):
    # The model's crossing rules, read back from the placement it returned
    rows = [placed.half(index).gates() for index in HALVES]
    for slot, net in placed.crossings.items():
        if not all(can_cross(row, slot, net) for row in rows):
            raise HalvesError(f"the placement crosses {net} at slot {slot}, where the poly cannot pass")
    nets = [terminals(placed.half(index).fingers) for index in HALVES]
    missing = sorted((nets[0] & nets[1]) - set(placed.crossings.values()))
    if missing:
        raise HalvesError(f"the placement has no crossing for {', '.join(missing)}")


# CROSSING ROLES
def members(placement, net, skip):
    found = [slot for slot, fingers in placement.gates().items() if slot != skip
             and any(finger.gate == net for finger in fingers.values())]
    found += [finger for finger in placement.fingers if net in (finger.left, finger.right)]
    return bool(found)


def crossing_roles(halves, crossings, ports):
    # Each half takes a pad at a crossing slot where it has other terminals of the net there, a
    # jumper pad where that slot is empty in the half, and no pad where its only terminal of the
    # net is the gate at that slot. A net whose only terminals are gates at the slot is padded below.
    roles = [{"jumpers": {}, "padless": set(), "crossings": dict(crossings)} for _ in halves]
    for slot, net in crossings.items():
        others = [members(half, net, slot) for half in halves]
        for index, half in enumerate(halves):
            gated = any(finger.gate == net for finger in half.gates().get(slot, {}).values())
            if not gated:
                roles[index]["jumpers"][slot] = net
            elif not others[index] and (index == 1 or any(others)):
                roles[index]["padless"].add(slot)
    routed = [set() for _ in halves]
    for index, half in enumerate(halves):
        for finger in half.fingers:
            routed[index] |= {finger.gate, finger.left, finger.right}
        routed[index] -= {net for slot, net in crossings.items() if slot in roles[index]["padless"]
                          and not members(half, net, slot)}
        routed[index] |= set(roles[index]["jumpers"].values())
    placed = []
    claimed = set()
    for index, half in enumerate(halves):
        own = tuple(port for port in ports if port in routed[index] and port not in claimed)
        claimed |= set(own)
        placed.append(dataclasses.replace(half, jumpers=roles[index]["jumpers"],
                                          padless=frozenset(roles[index]["padless"]),
                                          crossings=roles[index]["crossings"], ports=own))
    return placed
