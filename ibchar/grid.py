import os
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParser

from ibchar import CharacterisationError

KIT = "ihp-sg13g2"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_TEMPLATE = "TIMING_DELAY_7x7ds1"

# Index positions of the kit's 7-point slew and load indices
SUBSETS = {
    7: (0, 1, 2, 3, 4, 5, 6),
    5: (0, 1, 3, 5, 6),
    4: (0, 1, 4, 6),
}

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


@dataclass
class Conventions:
    source: str
    slews: tuple
    loads: tuple
    thresholds: dict

    @property
    def delay_pct(self):
        return self.thresholds["input_threshold_pct_rise"]

    @property
    def slew_pct(self):
        return self.thresholds["slew_lower_threshold_pct_rise"], self.thresholds["slew_upper_threshold_pct_rise"]

    def middle(self):
        return self.slews[len(self.slews) // 2], self.loads[len(self.loads) // 2]


@dataclass(frozen=True)
class Grid:
    size: int
    slews: tuple
    loads: tuple

    @property
    def name(self):
        return f"{self.size}x{self.size}"

    def points(self):
        return [(slew, load) for slew in self.slews for load in self.loads]


def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacterisationError("PDK_ROOT is not set")
    return Path(root) / KIT


def numbers(value, what, source):
    if isinstance(value, list):
        text = ", ".join(str(getattr(item, "value", item)) for item in value)
    else:
        text = str(getattr(value, "value", value))
    try:
        return tuple(float(word) for word in text.replace('"', "").split(",") if word.strip())
    except ValueError:
        raise CharacterisationError(f"{source}: cannot read {what} from {text!r}")


def read_conventions(path=None):
    path = Path(path) if path else kit_path() / KIT_LIBERTY
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacterisationError(f"cannot read the kit's Liberty {path}: {error.strerror}")

    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: False)
    try:
        library = parser.parse_liberty(text)
    except Exception as error:
        raise CharacterisationError(f"{path}: cannot parse Liberty: {error}")

    thresholds = {}
    for name in THRESHOLDS:
        value = library.get(name)
        if value is None:
            raise CharacterisationError(f"{path}: no {name} in the library header")
        thresholds[name] = float(value)
    if len({thresholds[name] for name in THRESHOLDS[:4]}) != 1:
        raise CharacterisationError(f"{path}: delay thresholds differ between edges")

    templates = [group for group in library.get_groups("lu_table_template") if group.args == [KIT_TEMPLATE]]
    if len(templates) != 1:
        raise CharacterisationError(f"{path}: no lu_table_template {KIT_TEMPLATE}")
    template = templates[0]
    if str(template.get("variable_1")) != "input_net_transition" or \
            str(template.get("variable_2")) != "total_output_net_capacitance":
        raise CharacterisationError(f"{path}: {KIT_TEMPLATE} is not indexed by input slew and load")
    slews = numbers(template.get("index_1"), "index_1", path)
    loads = numbers(template.get("index_2"), "index_2", path)
    if len(slews) != 7 or len(loads) != 7:
        raise CharacterisationError(f"{path}: {KIT_TEMPLATE} does not hold 7 slews and 7 loads")
    return Conventions(str(path), slews, loads, thresholds)


def grid(conventions, size):
    if size not in SUBSETS:
        raise CharacterisationError(f"grid {size}x{size} is not one of {', '.join(f'{n}x{n}' for n in SUBSETS)}")
    positions = SUBSETS[size]
    return Grid(size, tuple(conventions.slews[i] for i in positions), tuple(conventions.loads[i] for i in positions))
