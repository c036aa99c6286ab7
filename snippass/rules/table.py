"""Load the rule table (sg13g2.json). All layout figures come from here, in um."""
from __future__ import annotations

import json
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

TABLE = Path(__file__).with_name("sg13g2.json")


@dataclass(frozen=True)
class Rules:
    raw: dict

    def __getattr__(self, key: str):
        # r.Act_b, r.height_um ...: DRC values first, then template figures.
        raw = object.__getattribute__(self, "raw")
        if key in raw["drc"]:
            return raw["drc"][key]
        if key in raw["template"]:
            return raw["template"][key]
        raise AttributeError(key)

    def layer(self, name: str) -> tuple[int, int]:
        return tuple(self.raw["layers"][name])

    def dbu(self, v_um: float) -> int:
        return int(round(v_um / self.dbu_um))


@lru_cache(maxsize=None)
def load_rules(path: str | None = None) -> Rules:
    return Rules(json.loads(Path(path or TABLE).read_text()))
