import importlib.util
from pathlib import Path

TABLE = Path(__file__).resolve().parents[2] / "rules" / "sg13g2.py"


class RuleError(Exception):
    pass


def load_table(path=TABLE):
    spec = importlib.util.spec_from_file_location("kuplace_rule_table", path)
    if spec is None or not Path(path).is_file():
        raise RuleError(f"{path}: rule table not found (run rules/read_deck.py)")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Rules:
    """Rule values by the deck's names, such as rules["M1.b"]."""

    def __init__(self, table=None):
        self.table = table or load_table()

    def __getitem__(self, name):
        try:
            return self.table.RULES[name]["value"]
        except KeyError:
            raise RuleError(f"{TABLE}: no rule {name}") from None
