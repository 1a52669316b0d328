# ------------------------------------------------------------------
# rules.py   the generator's SG13G2 rule table
# ------------------------------------------------------------------
from pathlib import Path

from tapbank import ROOT
from tapbank.errors import RuleError
from tapbank.files import read_toml

RULE_TABLE = ROOT / "rules" / "rule_table.toml"


class RuleTable:
    def __init__(self, data, path):
        self.path = Path(path)
        try:
            self.grid    = float(data["grid"])
            self.rules   = {name: float(body["value"]) for name, body in data["rule"].items()}
            self.derived = {name: float(body["value"]) for name, body in data.get("derived", {}).items()}
        except (KeyError, TypeError, ValueError) as error:
            raise RuleError(f"{self.path}: malformed rule table ({error})") from None

    def value(self, name):
        """A rule's value in um; a rule missing from the table is an error."""
        try:
            return self.rules[name]
        except KeyError:
            raise RuleError(f"rule {name} is not in {self.path}") from None

    def derived_value(self, name):
        try:
            return self.derived[name]
        except KeyError:
            raise RuleError(f"derived value {name} is not in {self.path}") from None

    def __getitem__(self, name):
        return self.value(name)


def load_rules(path=RULE_TABLE):
    return RuleTable(read_toml(path, RuleError, "rule table"), path)
