"""INV_X1 layout: Y = !A on three sites, sizes from INV_X1.spice."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from erva import layers, spice  # noqa: E402
from erva.cell import Cell, main  # noqa: E402
from erva.pcells import geometry  # noqa: E402
from erva.pcells.geometry import CONT, ENDCAP, FLARE_GATE, snap  # noqa: E402

SCHEMATIC = Path(__file__).with_suffix(".spice")
NMOS_Y = 0.66
PMOS_Y = 2.45
GATE_X = 0.475
INPUT = (0.72, 1.68)
OUTPUT_X = (0.135, 0.345)


def build():
    ports, devices = spice.subckt(SCHEMATIC, "INV_X1")
    n, p = devices["XN0"], devices["XP0"]
    cell = Cell("INV_X1", 3)
    cell.outline()
    cell.rails()
    cell.well()
    cell.implant()

    # devices, drains on the left and gates lined up
    nrow = geometry.mos_row("nmos", 1, n["w"], n["l"], 1, "co")
    prow = geometry.mos_row("pmos", 1, p["w"], p["l"], 1, "co")
    nmos = cell.mos(snap(GATE_X - nrow["gates"][0][0]), NMOS_Y, type="nmos", w=n["w"], l=n["l"], diffusion="co")
    pmos = cell.mos(snap(GATE_X - prow["gates"][0][0]), cell.pmos_y(prow, PMOS_Y), type="pmos", w=p["w"], l=p["l"],
                    diffusion="co")

    # sources strapped in diffusion to the rail contacts
    strap = snap(nmos["gates"][0][1] + FLARE_GATE)
    top = cell.vss_tie(snap(strap + CONT / 2))
    cell.rect(layers.ACTIV, strap, top, strap + CONT, nmos["y0"])
    strap = snap(pmos["gates"][0][1] + FLARE_GATE)
    bottom = cell.vdd_tie(snap(strap + CONT / 2))
    cell.rect(layers.ACTIV, strap, pmos["y1"], strap + CONT, bottom)

    # gate and input
    ngate = nmos["gates"][0]
    cell.rect(layers.GATPOLY, ngate[0], nmos["poly_top"] - ENDCAP, ngate[1], pmos["poly_bottom"] + ENDCAP)
    cell.contact("cont_poly", *INPUT)
    cell.rect(layers.GATPOLY, ngate[0], INPUT[1] - 0.15, INPUT[0] + 0.15, INPUT[1] + 0.15)
    cell.pin("A", INPUT[0] - 0.105, 1.40, INPUT[0] + 0.105, 1.96)

    # output
    ndrain, pdrain = nmos["columns"][0], pmos["columns"][0]
    x0 = min(ndrain["cut_x0"], pdrain["cut_x0"], OUTPUT_X[0])
    x1 = max(ndrain["cut_x1"], pdrain["cut_x1"], OUTPUT_X[1])
    cell.pin("Y", x0, ndrain["cut_y0"] - 0.05, x1, pdrain["cut_y1"] + 0.05)
    return cell


if __name__ == "__main__":
    main(build)
