"""FILL layout: rails, NWell and pSD on one site."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from erva.cell import Cell, main  # noqa: E402


def build():
    cell = Cell("FILL", 1)
    cell.outline()
    cell.rails()
    cell.well()
    cell.implant()
    return cell


if __name__ == "__main__":
    main(build)
