"""The cell template, read from template.toml at the project's root."""

import tomllib
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


@lru_cache(maxsize=None)
def load(path=None):
    path = Path(path) if path else ROOT / "template.toml"
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise SystemExit(f"template: {path} not found")
    except tomllib.TOMLDecodeError as error:
        raise SystemExit(f"template: {path} is not valid TOML: {error}")
    for key in ("site", "tracks", "rails", "nwell", "psd", "contacts", "pins", "edges", "taps"):
        if key not in table:
            raise SystemExit(f"template: {path} has no [{key}] table")
    return table


def horizontal_track(index, table=None):
    table = table or load()
    return round(table["tracks"]["horizontal_offset"] + index * table["tracks"]["horizontal_pitch"], 4)


def vertical_track(index, table=None):
    table = table or load()
    return round(table["tracks"]["vertical_offset"] + index * table["tracks"]["vertical_pitch"], 4)
