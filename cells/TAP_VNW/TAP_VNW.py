"""TAP_VNW layout: NWell tied to the VNW rail, substrate tied to VSS, on two sites."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from erva import layers  # noqa: E402
from erva.cell import Cell, main  # noqa: E402
from erva.pcells.geometry import CONT, PTAP_PSD  # noqa: E402

STRIP = 0.30
PTAP = (0.59, 0.33)


def build():
    cell = Cell("TAP_VNW", 2)
    table = cell.table
    cell.outline()
    cell.rails()
    cell.well()
    edge = table["contacts"]["edge_activ"]
    length = cell.width - 2 * edge

    # ntap under the VNW rail, whose Metal1 covers the contacts
    vnw = table["rails"]["VNW"]["center"]
    cell.place("WellTapStrip", edge, vnw - STRIP / 2, type="ntap", length=length, width=STRIP,
               contacts=2, well=False)

    # ptap above the VSS rail, its pSD kept half pSD.b from every edge
    inset = table["psd"]["tap_inset"] + PTAP_PSD
    length, width = PTAP
    cell.place("WellTapStrip", inset, inset, type="ptap", length=length, width=width, contacts=1)
    rail = table["rails"]["VSS"]
    centre = cell.width / 2
    cut_top = inset + (width + CONT) / 2
    half = CONT / 2 + 0.05
    cell.rect(layers.METAL1, centre - half, rail["center"] + rail["width"] / 2 - 0.01, centre + half, cut_top + 0.05)

    # pSD band along the top edge, joining the neighbours' pSD across VDD
    psd = table["psd"]
    top = cell.height + psd["top_overhang"]
    cell.rect(layers.PSD, -psd["side_overhang"], top - psd["tap_band"], cell.width + psd["side_overhang"], top)
    return cell


if __name__ == "__main__":
    main(build)
