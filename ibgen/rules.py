import json
from pathlib import Path


class RuleTableError(Exception):
    pass


class Rules:
    def __init__(self, table, source):
        self.source = source
        self.table = table

    def nm(self, name):
        if name not in self.table:
            raise RuleTableError(f"{self.source}: rule {name} is not in the rule table")
        return round(self.table[name]["value"] * 1000)

    def area_nm2(self, name):
        if name not in self.table:
            raise RuleTableError(f"{self.source}: rule {name} is not in the rule table")
        return round(self.table[name]["value"] * 1e6)


def load(path="rules/sg13g2_rules.json"):
    try:
        data = json.loads(Path(path).read_text())
        table = data["rules"]
    except FileNotFoundError:
        raise RuleTableError(f"rule table not found: {path}")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RuleTableError(f"{path}: not a rule table ({error})")
    return Rules(table, path)
