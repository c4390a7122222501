import argparse
import sys
import traceback

from ibcheck.layout import InputError, read_gds
from ibcheck.nets import compare, read_cdl
from ibcheck.rules import check_geometry, read_rules


def check(gds_path, cdl_path, rules_path):
    rules = read_rules(rules_path)
    cell_layout = read_gds(gds_path)
    schematic = read_cdl(cdl_path, cell_layout.name)
    lines = [violation.line(cell_layout.name) for violation in check_geometry(cell_layout, rules)]
    lines += [finding.line(cell_layout.name) for finding in compare(cell_layout, schematic)]
    return cell_layout.name, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibcheck",
                                     description="Check one standard cell GDS against the rule table and its CDL.")
    parser.add_argument("--rules", required=True, help="rule table (rules/sg13g2_rules.json)")
    parser.add_argument("--cdl", required=True, help="the cell's CDL (cells/NAME.cdl)")
    parser.add_argument("gds", help="the cell's GDS (build/gds/NAME.gds)")
    arguments = parser.parse_args(argv)

    try:
        name, lines = check(arguments.gds, arguments.cdl, arguments.rules)
    except InputError as error:
        print(f"ibcheck: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        print("ibcheck: internal error, the cell was not checked:", file=sys.stderr)
        traceback.print_exc(file=sys.stderr)
        return 2

    for line in lines:
        print(line)
    if lines:
        print(f"ibcheck {name}: {len(lines)} violations")
        return 1
    print(f"ibcheck {name}: clean")
    return 0
