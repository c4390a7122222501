import dataclasses
import itertools

from . import place
from .route import SUPPLIES


# crossing slots kept for each net
CANDIDATES = 6


class HalvesError(Exception):
    pass


# SPLIT
def split(cell, fingers):
    upper = [finger for finger in fingers if finger.name.split(".")[0] in cell.upper]
    lower = [finger for finger in fingers if finger not in upper]
    return lower, upper


def terminals(fingers):
    return {net for finger in fingers for net in (finger.gate, finger.left, finger.right)} - set(SUPPLIES)


def crossing_nets(lower, upper):
    return sorted(terminals(lower) & terminals(upper))


# ALIGNMENT
def columns(placement, offset, mirrored):
    # slot -> {kind: finger} of one half, turned end for end when mirrored and moved by offset
    placed = {}
    for finger, (slot, _) in placement.fingers.items():
        if mirrored:
            slot = placement.slots - 1 - slot
        placed.setdefault(offset + slot, {})[finger.kind] = finger
    return placed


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


def spread(halves, net, slot):
    slots = [slot] + [place for half in halves for place, fingers in half.items()
                      if any(net in (finger.gate, finger.left, finger.right) for finger in fingers.values())]
    return max(slots) - min(slots)


def align(lower, upper, nets):
    # The upper half is moved along the lower one, and turned end for end, until every crossing net
    # has a slot of its own where both halves let its poly through. The least width wins, then the
    # least spread of the crossing nets.
    best = None
    extra = len(nets) + 1
    for mirrored in (False, True):
        for offset in range(-upper.slots - extra, lower.slots + extra + 1):
            shift = -min(0, offset)
            halves = (columns(lower, shift, False), columns(upper, offset + shift, mirrored))
            width = max(lower.slots + shift, upper.slots + offset + shift)
            # The slots past the wider half always let a net through, so every net has a slot.
            # Each net keeps its few least spread slots, which bounds the search.
            candidates = [sorted((slot for slot in range(width + extra) if all(can_cross(half, slot, net) for half in halves)),
                                 key=lambda slot: (spread(halves, net, slot), slot))[:CANDIDATES] for net in nets]
            for slots in itertools.product(*candidates):
                if len(set(slots)) < len(slots):
                    continue
                used = max([width] + [slot + 1 for slot in slots])
                cost = (used, sum(spread(halves, net, slot) for net, slot in zip(nets, slots)), mirrored, offset)
                if best is None or cost < best[0]:
                    best = (cost, shift, offset + shift, mirrored, dict(zip(slots, nets)))
    if best is None:
        raise HalvesError("no slot lets a crossing net through both halves")
    (slots, _, _, _), lower_shift, upper_shift, mirrored, crossings = best
    return slots, lower_shift, (upper_shift, mirrored), crossings


# HALVES
def moved(placement, offset, mirrored, slots, sites):
    fingers = {}
    for finger, (slot, flipped) in placement.fingers.items():
        if mirrored:
            slot, flipped = placement.slots - 1 - slot, not flipped
        fingers[finger] = (offset + slot, flipped)
    return dataclasses.replace(placement, sites=sites, slots=slots, fingers=fingers)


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


def place_halves(cell, fingers, template, limit, seed=1):
    lower_fingers, upper_fingers = split(cell, fingers)
    lower = place.solve(lower_fingers, template, limit, seed)
    upper = place.solve(upper_fingers, template, limit, seed)
    nets = crossing_nets(lower_fingers, upper_fingers)
    slots, lower_shift, (upper_shift, mirrored), crossings = align(lower, upper, nets)
    sites = place.sites_for(slots, template)
    halves = [moved(lower, lower_shift, False, slots, sites), moved(upper, upper_shift, mirrored, slots, sites)]
    ports = [pin for pin in cell.pins if pin not in SUPPLIES]
    return crossing_roles(halves, crossings, ports), crossings
