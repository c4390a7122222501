from dataclasses import dataclass, replace

from . import fold, greedy, halves, place, route


class GenerationError(Exception):
    pass


@dataclass
class Limits:
    placement: float = 60.0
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
    # The placer splits the fingers between the halves, and each half is routed as a row of its
    # own, the upper one in its mirrored frame.
    fingers = fold.fold(cell.devices, template)
    upper = replace(template, track_rows=template.upper_track_rows)
    ports = [pin for pin in cell.pins if pin not in route.SUPPLIES]
    tried = []
    try:
        placed = halves.solve(fingers, template, limits.placement, seed)
        least = placed.sites
        for sites in range(least, least + limits.widening + 1):
            for _ in range(limits.attempts):
                if tried:
                    try:
                        placed = halves.solve(fingers, template, limits.placement, seed, sites_fixed=sites, forbid=tried)
                    except place.PlacementInfeasible:
                        break
                tried.append(placed)
                rows = halves.crossing_roles([placed.half(index) for index in halves.HALVES], placed.crossings, ports)
                try:
                    routings = [route.solve(cell, row, frame, rules, limits.routing, seed)
                                for row, frame in zip(rows, (template, upper))]
                except route.RoutingInfeasible:
                    log(f"{cell.name}: placement {len(tried)} at {sites} sites does not route in both halves")
                    continue
                return list(zip(rows, routings)), placed.crossings
    except halves.HalvesError as error:
        raise GenerationError(str(error))
    raise GenerationError(f"no placement of up to {least + limits.widening} sites routes "
                          f"in both halves ({len(tried)} placements tried)")


def generate_greedy(cell, template, rules, limits, seed=1, log=print):
    # The baseline of the area study: one greedy placement, routed as the solver's are and given
    # the same free sites on the right where it does not route at its own width.
    fingers = fold.fold(cell.devices, template)
    ports = [pin for pin in cell.pins if pin not in route.SUPPLIES]
    upper = replace(template, track_rows=template.upper_track_rows)
    if cell.height == 1:
        first = greedy.row(fingers, template)
    else:
        first = greedy.double(fingers, template)
    for sites in range(first.sites, first.sites + limits.widening + 1):
        placed = replace(first, sites=sites)
        try:
            if cell.height == 1:
                return [(placed, route.solve(cell, placed, template, rules, limits.routing, seed))], {}
            rows = halves.crossing_roles([placed.half(index) for index in halves.HALVES], placed.crossings, ports)
            routings = [route.solve(cell, row, frame, rules, limits.routing, seed) for row, frame in zip(rows, (template, upper))]
            return list(zip(rows, routings)), placed.crossings
        except route.RoutingInfeasible:
            log(f"{cell.name}: the greedy placement does not route at {sites} sites")
    raise GenerationError(f"the greedy placement does not route on up to {first.sites + limits.widening} sites")
