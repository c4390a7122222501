from dataclasses import dataclass

from . import fold, place, route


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
