import argparse
import json
import sys
from pathlib import Path

from ibchar import CharacterisationError
from ibchar.characterise import Characteriser
from ibchar.deck import Corner
from ibchar.function import read_cell
from ibchar.grid import grid, kit_path, read_conventions
from ibchar.liberty import library, write

CORNERS = {
    "typ_1p20V_27C": Corner("typ_1p20V_27C", "mos_tt", 1.20, 27),
    "slow_1p08V_125C": Corner("slow_1p08V_125C", "mos_ss", 1.08, 125),
    "fast_1p32V_m40C": Corner("fast_1p32V_m40C", "mos_ff", 1.32, -40),
    "slow_1p08V_150C": Corner("slow_1p08V_150C", "mos_ss", 1.08, 150),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ibchar", description="Characterise cells into one Liberty file for one corner.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--output", required=True, type=Path, help="Liberty file to write")
    parser.add_argument("--library", help="library name (default: ibcells_CORNER)")
    parser.add_argument("--grid", type=int, default=5, help="points of slew and of load in the unconditional tables")
    parser.add_argument("--fast-grid", type=int, default=4, help="points in the fastest-state tables")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--descriptions", type=Path, default=Path("cells"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--lef", type=Path, default=Path("build/lef"))
    parser.add_argument("--work", type=Path, default=Path("build/char"))
    args = parser.parse_args(argv)

    corner = CORNERS[args.corner]
    name = args.library or f"ibcells_{corner.name}"
    try:
        kit = kit_path()
        conventions = read_conventions()
        unconditional = grid(conventions, args.grid)
        fastest = grid(conventions, args.fast_grid)
        cells = [read_cell(args.descriptions / f"{cell}.toml") for cell in args.cells]
        characteriser = Characteriser(corner, conventions, unconditional, fastest, kit, args.work, args.jobs)
        results = characteriser.characterise(
            cells,
            {cell.name: args.extracted / f"{cell.name}.spice" for cell in cells},
            {cell.name: args.lef / f"{cell.name}.lef" for cell in cells},
        )
    except CharacterisationError as error:
        print(f"ibchar: error: {error}", file=sys.stderr)
        return 1

    comment = (f"Written by ibchar from the extracted netlists at {corner.section[4:]}, {corner.vdd:g} V and "
               f"{corner.temp:g} C, {unconditional.name} unconditional and {fastest.name} fastest-state tables")
    write(args.output, library(name, corner, conventions, unconditional, fastest, results, comment))

    counter = characteriser.counter
    summary = {
        "corner": corner.name, "grid": unconditional.name, "fast_grid": fastest.name, "jobs": args.jobs,
        "processes": counter.processes, "transients": counter.transients,
        "operating_points": counter.operating_points, "seconds": round(counter.seconds, 1),
    }
    (args.work / corner.name).mkdir(parents=True, exist_ok=True)
    (args.work / corner.name / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"ibchar {corner.name}: {len(cells)} cells, {counter.processes} ngspice runs, "
          f"{counter.transients} transients, {counter.operating_points} operating points "
          f"in {counter.seconds:.0f} s on {args.jobs} workers, written to {args.output}")
    return 0
