"""Liberty corners, from corners.toml at the project's root."""

import tomllib

from erva import template
from erva.char.measure import Corner

PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def load(path=None):
    path = path or template.ROOT / "corners.toml"
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise SystemExit(f"corners: {path} not found")
    except tomllib.TOMLDecodeError as error:
        raise SystemExit(f"corners: {path} is not valid TOML: {error}")
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except KeyError as error:
            raise SystemExit(f"corners: a corner in {path} has no {error.args[0]}")
        except (TypeError, ValueError):
            raise SystemExit(f"corners: corner {entry.get('name')} in {path} has a vdd or temp that is not a number")
        if corner.name in found:
            raise SystemExit(f"corners: {corner.name} is listed twice in {path}")
        if corner.process not in PROCESSES:
            raise SystemExit(f"corners: {corner.name} has an unknown process {corner.process}")
        found[corner.name] = (corner, bool(entry.get("ci", False)))
    if not found:
        raise SystemExit(f"corners: {path} lists no corner")
    return found


def get(name, path=None):
    corners = load(path)
    if name not in corners:
        raise SystemExit(f"corners: no corner {name}; known: {', '.join(corners)}")
    return corners[name][0]
