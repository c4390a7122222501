import bisect
import tomllib
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, LibertyParser, LibertyParserError

COMPARISON = Path(__file__).resolve().parents[1] / "benches" / "comparison.toml"
UNITS = {"time_unit": "1ns"}
NANOSECONDS = 1e9
PICOFARADS = 1e12


class LibertyFileError(Exception):
    pass


def plain(value):
    return str(getattr(value, "value", value)).replace("\\\n", "").strip()


def numbers(value, where):
    result = []
    for item in value if isinstance(value, list) else [value]:
        if isinstance(item, (int, float)):
            result.append(float(item))
            continue
        for token in plain(item).split(","):
            try:
                result.append(float(token))
            except ValueError:
                raise LibertyFileError(f"{where} holds {token.strip()!r}, not a number")
    return result


def read_liberty(path, cell_names, source=None):
    source = path if source is None else source
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LibertyFileError(f"Liberty file {source} does not exist")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyFileError(f"cannot read Liberty file {source}: {error}")
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: plain(name) in cell_names)
    try:
        library = parser.parse_liberty(text)
    except ExceptionWithLineNum as error:
        # The parser counts lines from 0 and stops a token or so past the fault.
        raise LibertyFileError(f"garbled Liberty file {source}: parse stopped near line {error.line_num + 1}: {error.e!r}")
    except LibertyParserError as error:
        raise LibertyFileError(f"garbled Liberty file {source}: {error}")
    if library.group_name != "library":
        raise LibertyFileError(f"{source} holds a {library.group_name} group, not a Liberty library")
    return library


def check_units(library, source, reason, units=UNITS):
    for key, unit in units.items():
        value = library.get(key)
        if value is None or plain(value).replace(" ", "") != unit:
            found = "not given" if value is None else plain(value)
            raise LibertyFileError(f"{source}: {key} is {found}, {reason} {unit}")
    load_unit = library.get("capacitive_load_unit")
    try:
        matches = len(load_unit) == 2 and float(plain(load_unit[0])) == 1 and plain(load_unit[1]).lower() == "pf"
    except (TypeError, ValueError):
        matches = False
    if not matches:
        found = ", ".join(plain(value) for value in load_unit) if isinstance(load_unit, list) else "not given"
        raise LibertyFileError(f"{source}: capacitive_load_unit is ({found}), {reason} (1, pf)")


def read_templates(library, kinds=("lu_table_template",)):
    templates = {}
    for kind in kinds:
        for template in library.get_groups(kind):
            if template.args:
                templates[plain(template.args[0])] = template
    return templates


def read_lookup_table(group, where, template=None):
    indexes = []
    for key in ("index_1", "index_2"):
        value = group.get(key)
        if value is None and template is not None:
            value = template.get(key)
        if value is None:
            raise LibertyFileError(f"{where} has no {key}")
        index = numbers(value, f"{where} {key}")
        if not index:
            raise LibertyFileError(f"{where} {key} is empty")
        if any(lower >= upper for lower, upper in zip(index, index[1:])):
            raise LibertyFileError(f"{where} {key} is not increasing")
        indexes.append(index)
    value = group.get("values")
    if value is None:
        raise LibertyFileError(f"{where} has no values")
    rows = [numbers(row, f"{where} values") for row in (value if isinstance(value, list) else [value])]
    if len(rows) != len(indexes[0]) or any(len(row) != len(indexes[1]) for row in rows):
        lengths = ", ".join(str(len(row)) for row in rows)
        raise LibertyFileError(f"{where} values have rows of {lengths} numbers, "
                               f"index_1 and index_2 call for {len(indexes[0])} rows of {len(indexes[1])}")
    return indexes[0], indexes[1], rows


# COMPARISON POINT

def comparison_point(path=COMPARISON):
    # Rounded, so that the point in ns and pF lands exactly on an index value of the tables
    try:
        with open(path, "rb") as handle:
            point = tomllib.load(handle)["point"]
        return round(float(point["slew"]) * NANOSECONDS, 12), round(float(point["load"]) * PICOFARADS, 12)
    except FileNotFoundError:
        raise LibertyFileError(f"{path} does not exist")
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise LibertyFileError(f"{path}: [point] slew and load are needed ({error})")


# INTERPOLATION

def bracket(index, point):
    if len(index) == 1:
        return 0, 0, 0.0
    lower = min(max(bisect.bisect_right(index, point) - 1, 0), len(index) - 2)
    fraction = (point - index[lower]) / (index[lower + 1] - index[lower])
    return lower, lower + 1, min(max(fraction, 0.0), 1.0)


def interpolate(index_1, index_2, rows, point_1, point_2):
    low_1, high_1, fraction_1 = bracket(index_1, point_1)
    low_2, high_2, fraction_2 = bracket(index_2, point_2)
    return ((1 - fraction_1) * (1 - fraction_2) * rows[low_1][low_2]
            + fraction_1 * (1 - fraction_2) * rows[high_1][low_2]
            + (1 - fraction_1) * fraction_2 * rows[low_1][high_2]
            + fraction_1 * fraction_2 * rows[high_1][high_2])
