from dataclasses import dataclass, replace

from . import fold, halves, place, route


class GenerationError(Exception):
    pass


@dataclass
class Limits:
    placement: float = 20.0
    routing: float = 200.0
    attempts: int = 12
    widening: int = 2


def generate(cell, template, rules, limits, seed=1, log=print):
    fingers = fold.fold(cell.devices, template)
    first = place.solve(fingers, template, limits.placement, seed)
    tried = []
    for sites in range(first.sites, first.sites + limits.widening + 1):
        for _ in range(limits.attempts):
            try:
                placement = place.solve(fingers, template, limits.placement, seed, sites_fixed=sites, forbid=tried)
            except place.PlacementInfeasible:
                break
            tried.append(placement)
            try:
                routing = route.solve(cell, placement, template, rules, limits.routing, seed)
            except route.RoutingInfeasible:
                log(f"{cell.name}: placement {len(tried)} at {sites} sites does not route")
                continue
            return placement, routing
    raise GenerationError(f"no placement of up to {first.sites + limits.widening} sites routes "
                          f"({len(tried)} placements tried)")


def generate_double(cell, template, rules, limits, seed=1, log=print):
    # Each half is placed and routed as a row of its own, the upper one in its mirrored frame
    fingers = fold.fold(cell.devices, template)
    try:
        placed, crossings = halves.place_halves(cell, fingers, template, limits.placement, seed)
    except halves.HalvesError as error:
        raise GenerationError(str(error))
    upper = replace(template, track_rows=template.upper_track_rows)
    routings = []
    for name, placement, frame in (("lower", placed[0], template), ("upper", placed[1], upper)):
        try:
            routings.append(route.solve(cell, placement, frame, rules, limits.routing, seed))
        except route.RoutingInfeasible:
            raise GenerationError(f"the {name} half does not route on {placement.sites} sites")
    return list(zip(placed, routings)), crossings
