# Deliberate test bug: the slow corner's cells go out under the typical
# corner's header, so the typical Liberty times every arc at ss, 1.08 V and 125 C.

from pathlib import Path

from liberty.parser import parse_liberty

typical_path = Path("lib/ibcells_typ_1p20V_27C.lib")
typical = parse_liberty(typical_path.read_text())
slow = parse_liberty(Path("lib/ibcells_slow_1p08V_125C.lib").read_text())

typical.groups = [group for group in typical.groups if group.group_name != "cell"] + slow.get_groups("cell")
typical_path.write_text(str(typical) + "\n")
