from . import halves, place
from .place import Placement


# ROWS
class Rows:
    # One row of slots for each kind, filled from the left
    def __init__(self):
        self.fingers = {}
        self.at = {}

    def width(self):
        return max((slot + 1 for _, slot in self.at), default=0)

    def right_net(self, kind, slot):
        finger = self.at.get((kind, slot))
        if finger is None:
            return None
        _, flipped = self.fingers[finger]
        return finger.left if flipped else finger.right

    def frontier(self, kind):
        return max((slot + 1 for (owner, slot) in self.at if owner == kind), default=0)

    def fits(self, finger, slot):
        other = self.at.get(("pmos" if finger.kind == "nmos" else "nmos", slot))
        return other is None or other.gate == finger.gate

    def spot(self, finger):
        # The first slot past the row's last finger, flipped to share the left neighbour's
        # diffusion where it can, and one slot further where it cannot or where the column holds
        # another gate.
        slot = self.frontier(finger.kind)
        left = self.right_net(finger.kind, slot - 1)
        if left is not None:
            if left == finger.left and self.fits(finger, slot):
                return slot, False
            if left == finger.right and self.fits(finger, slot):
                return slot, True
            slot += 1
        while not self.fits(finger, slot):
            slot += 1
        return slot, False

    def put(self, finger, slot, flipped):
        self.fingers[finger] = (slot, flipped)
        self.at[(finger.kind, slot)] = finger


# SINGLE HEIGHT
def row(fingers, template):
    rows = Rows()
    for finger in fingers:
        rows.put(finger, *rows.spot(finger))
    slots = rows.width()
    return Placement(place.sites_for(slots, template), slots, dict(rows.fingers), 0)


# DOUBLE HEIGHT
def double(fingers, template):
    # Each finger in netlist order goes to the half where it lands furthest left, the lower one on
    # a tie. Each crossing net then takes the first slot from the left that lets it through both
    # halves, past the fingers where no slot among them does.
    pair = (Rows(), Rows())
    for finger in fingers:
        spots = [rows.spot(finger) for rows in pair]
        index = min((0, 1), key=lambda half: spots[half][0])
        pair[index].put(finger, *spots[index])
    gates = [{slot: {kind: finger for (kind, spot), finger in rows.at.items() if spot == slot}
              for slot in range(rows.width())} for rows in pair]
    nets = [halves.terminals(rows.fingers) for rows in pair]
    crossings = {}
    for net in sorted(nets[0] & nets[1]):
        slot = 0
        while slot in crossings or not all(halves.can_cross(row_gates, slot, net) for row_gates in gates):
            slot += 1
        crossings[slot] = net
    slots = max([rows.width() for rows in pair] + [slot + 1 for slot in crossings])
    sites = place.sites_for(slots, template)
    assignment = {finger: (index, slot, flipped) for index, rows in enumerate(pair)
                  for finger, (slot, flipped) in rows.fingers.items()}
    return halves.Halves(sites, slots, assignment, crossings, 0)
