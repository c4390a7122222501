import argparse
import multiprocessing
import sys
import time
from pathlib import Path

from . import cdl, cell, fold, generate, halves, layout, lef, place, route, rules, template


def build(job):
    name, arguments = job
    started = time.process_time()
    messages = []
    try:
        table = rules.load(arguments.rules)
        description = cell.load(name, arguments.cells)
        frame = template.build(table, template.check_lengths(description.devices, table))
        limits = generate.Limits(placement=arguments.placement_limit, routing=arguments.routing_limit)
        def log(text):
            messages.append(text)
            print(text, file=sys.stderr, flush=True)

        if arguments.width_only:
            fingers = fold.fold(description.devices, frame)
            if description.height == 2:
                sites = halves.least_width(fingers, frame, limits.placement, arguments.seed, fewest=False).sites
            else:
                sites = place.solve(fingers, frame, limits.placement, arguments.seed).sites
            seconds = time.process_time() - started
            return name, True, messages + [f"{name}: {sites} sites, the least width proven and not routed, {seconds:.0f} s"]

        if arguments.placer == "greedy":
            pair, crossings = generate.generate_greedy(description, frame, table, limits, seed=arguments.seed, log=log)
        elif description.height == 2:
            pair, crossings = generate.generate_double(description, frame, table, limits, seed=arguments.seed, log=log)
        else:
            pair, crossings = [generate.generate(description, frame, table, limits, seed=arguments.seed, log=log)], {}
        if description.height == 2:
            shapes = layout.draw_double(description, pair, crossings, frame, table)
        else:
            shapes = layout.draw(description, *pair[0], frame, table)
        sites, wire = pair[0][0].sites, sum(routing.cost for _, routing in pair)
        Path(arguments.gds).mkdir(parents=True, exist_ok=True)
        layout.write_gds(shapes, Path(arguments.gds) / f"{name}.gds")
        if arguments.lef:
            Path(arguments.lef).mkdir(parents=True, exist_ok=True)
            site = "ib_DoubleHeightSite" if description.height == 2 else "CoreSite"
            lef.write(shapes, description, Path(arguments.lef) / f"{name}.lef", site)
    except (rules.RuleTableError, cdl.CdlError, cell.CellError, fold.FoldError, place.PlacementError,
            route.RoutingError, generate.GenerationError, halves.HalvesError, ValueError) as error:
        return name, False, messages + [f"{name}: {error}"]
    seconds = time.process_time() - started
    messages.append(f"{name}: {sites} sites, {wire} nm of grid wire, {seconds:.0f} s")
    return name, True, messages


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ibgen", description="Generate cell layouts and abstracts.")
    parser.add_argument("names", nargs="+", metavar="CELL")
    parser.add_argument("--cells", default="cells", help="folder of the CDL and cell descriptions")
    parser.add_argument("--rules", default="rules/sg13g2_rules.json")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="lef", help="folder for the LEF; empty for none")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--placer", choices=("solver", "greedy"), default="solver",
                        help="greedy is the baseline of the area study")
    parser.add_argument("--width-only", action="store_true",
                        help="prove the least width of each cell and stop, writing no layout")
    parser.add_argument("--placement-limit", type=float, default=60.0)
    parser.add_argument("--routing-limit", type=float, default=300.0)
    arguments = parser.parse_args(argv)

    jobs = [(name, arguments) for name in arguments.names]
    with multiprocessing.Pool(max(1, min(arguments.jobs, len(jobs)))) as pool:
        results = pool.map(build, jobs, chunksize=1)
    failed = []
    for name, passed, messages in results:
        for message in messages:
            print(message)
        if not passed:
            failed.append(name)
    if failed:
        print(f"ibgen: {len(failed)} of {len(results)} cells failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
