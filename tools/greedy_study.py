import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY))

from ibgen import cell, fold, generate, greedy, rules, template  # noqa: E402

SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
SIZE_LINE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)
CLEAN_LINE = re.compile(r"^ibcheck (\S+): clean$", re.MULTILINE)


class StudyError(Exception):
    pass


# AREAS
def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise StudyError(f"{what}: {value!r} is not a positive area")
    return value


def smaller(solver, baseline):
    # The placer with the smaller area, or equal; a baseline of None did not route at all
    positive(solver, "solver area")
    if baseline is None:
        return "solver"
    positive(baseline, "greedy area")
    if solver < baseline:
        return "solver"
    if baseline < solver:
        return "greedy"
    return "equal"


def lef_area(text, name, source):
    sizes = SIZE_LINE.findall(text)
    if len(sizes) != 1:
        raise StudyError(f"{source}: expected one SIZE line for {name}, found {len(sizes)}")
    try:
        width, height = (float(value) for value in sizes[0])
    except ValueError:
        raise StudyError(f"{source}: garbled SIZE line {sizes[0]!r}")
    return positive(round(width * height, 4), f"{source} size")


# GREEDY RUN
def greedy_width(name, folder):
    # Sites of the greedy placement before routing, for a cell whose placement does not route
    table = rules.load(REPOSITORY / "rules" / "sg13g2_rules.json")
    description = cell.load(name, folder)
    frame = template.build(table, template.check_lengths(description.devices, table))
    fingers = fold.fold(description.devices, frame)
    placed = greedy.row(fingers, frame) if description.height == 1 else greedy.double(fingers, frame)
    return placed.sites, description.height


def run_greedy(names, folder, output, jobs):
    gds, lef = output / "gds", output / "lef"
    result = subprocess.run([sys.executable, "-m", "ibgen", *names, "--placer", "greedy", "--cells", str(folder),
                             "--gds", str(gds), "--lef", str(lef), "--jobs", str(jobs)],
                            cwd=REPOSITORY, capture_output=True, text=True)
    (output / "ibgen.txt").write_text(result.stdout + result.stderr)
    rows = {}
    limits = generate.Limits()
    for name in names:
        sites, height = greedy_width(name, folder)
        path = lef / f"{name}.lef"
        row = {"placed_sites": sites, "height": height, "routed_area": None,
               "note": f"does not route on up to {sites + limits.widening} sites"}
        if f"{name}: the greedy placement does not route" not in result.stdout:
            if not path.is_file():
                raise StudyError(f"{name}: the greedy run wrote no LEF and gave no reason (see {output / 'ibgen.txt'})")
            check = subprocess.run([sys.executable, "-m", "ibcheck", "--rules", "rules/sg13g2_rules.json",
                                    "--cdl", str(Path(folder) / f"{name}.cdl"), str(gds / f"{name}.gds")],
                                   cwd=REPOSITORY, capture_output=True, text=True)
            if CLEAN_LINE.search(check.stdout) is None:
                raise StudyError(f"{name}: the greedy layout is not clean in ibcheck:\n{check.stdout}{check.stderr}")
            row["routed_area"] = lef_area(path.read_text(), name, str(path))
            row["note"] = "routed and clean"
        rows[name] = row
    return rows


# STUDY
def study(names, folder, solver_lef, output, jobs):
    output.mkdir(parents=True, exist_ok=True)
    baseline = run_greedy(names, folder, output, jobs)
    results = {}
    for name in names:
        path = Path(solver_lef) / f"{name}.lef"
        if not path.is_file():
            raise StudyError(f"{path} not found: build the library first")
        solver = lef_area(path.read_text(), name, str(path))
        row = dict(baseline[name], solver_area=solver, smaller=smaller(solver, baseline[name]["routed_area"]))
        results[name] = row
    return results


def table(results):
    lines = ["cell          solver um2  greedy placed  greedy routed um2  smaller  note"]
    for name, row in results.items():
        routed = f"{row['routed_area']:.3f}" if row["routed_area"] else "none"
        area = row["placed_sites"] * SITE_WIDTH * ROW_HEIGHT * row["height"]
        lines.append(f"{name:13} {row['solver_area']:10.3f}  {area:8.3f} um2   {routed:>17}  "
                     f"{row['smaller']:7}  {row['note']}")
    won = sum(1 for row in results.values() if row["smaller"] == "solver")
    lines.append(f"solver smaller on {won} of {len(results)} cells")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Area of the solver's placements against the greedy baseline.")
    parser.add_argument("names", nargs="+", metavar="CELL")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--solver-lef", default="lef", help="folder of the solver's LEF")
    parser.add_argument("--output", default="build/greedy")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        results = study(arguments.names, arguments.cells, arguments.solver_lef, Path(arguments.output), arguments.jobs)
    except (StudyError, cell.CellError, rules.RuleTableError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (Path(arguments.output) / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    text = table(results)
    (Path(arguments.output) / "greedy.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
