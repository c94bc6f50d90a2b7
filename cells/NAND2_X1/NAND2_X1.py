"""NAND2_X1 layout: Y = !(A & B) on four sites, sizes from NAND2_X1.spice."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from erva import layers, spice  # noqa: E402
from erva.cell import Cell, main  # noqa: E402
from erva.pcells import geometry  # noqa: E402
from erva.pcells.geometry import CONT, ENDCAP, FLARE_GATE, snap  # noqa: E402

SCHEMATIC = Path(__file__).with_suffix(".spice")
ROW_X = 0.31
NMOS_Y = 0.66
PMOS_Y = 2.45
INPUT_A = (1.68, 1.68)
INPUT_B = (0.72, 1.68)
JOG = 0.15


def same(devices, first, second):
    if (devices[first]["w"], devices[first]["l"]) != (devices[second]["w"], devices[second]["l"]):
        raise SystemExit(f"NAND2_X1: {first} and {second} share one MosRow, so they must have one size")
    return devices[first]


def build():
    ports, devices = spice.subckt(SCHEMATIC, "NAND2_X1")
    n = same(devices, "XN0", "XN1")
    p = same(devices, "XP0", "XP1")
    cell = Cell("NAND2_X1", 4)
    cell.outline()
    cell.rails()
    cell.well()
    cell.implant()

    # series NMOS VSS-B-n1-A-Y, parallel PMOS VDD-B-Y-A-VDD
    nmos = cell.mos(ROW_X, NMOS_Y, type="nmos", fingers=2, w=n["w"], l=n["l"], diffusion="ooc")
    prow = geometry.mos_row("pmos", 2, p["w"], p["l"], 1, "oco")
    pmos = cell.mos(ROW_X, cell.pmos_y(prow, PMOS_Y), type="pmos", fingers=2, w=p["w"], l=p["l"], diffusion="oco")

    # sources strapped in diffusion to the rail contacts
    strap = snap(nmos["gates"][0][0] - FLARE_GATE - CONT)
    top = cell.vss_tie(snap(strap + CONT / 2))
    cell.rect(layers.ACTIV, strap, top, strap + CONT, nmos["y0"])
    strap = snap(pmos["gates"][0][0] - FLARE_GATE - CONT)
    bottom = cell.vdd_tie(snap(strap + CONT / 2))
    cell.rect(layers.ACTIV, strap, pmos["y1"], strap + CONT, bottom)
    strap = snap(pmos["gates"][1][1] + FLARE_GATE)
    cell.vdd_tie(snap(strap + CONT - 0.15))
    cell.rect(layers.ACTIV, strap, pmos["y1"], strap + CONT, bottom)

    # gate B runs straight up; gate A jogs right between the rows
    nb, na = nmos["gates"]
    pb, pa = pmos["gates"]
    low, high = nmos["poly_top"] - ENDCAP, pmos["poly_bottom"] + ENDCAP
    cell.rect(layers.GATPOLY, nb[0], low, nb[1], high)
    jog = nmos["poly_top"]
    cell.rect(layers.GATPOLY, na[0], low, na[1], jog + JOG)
    cell.rect(layers.GATPOLY, na[0], jog, pa[1], jog + JOG)
    cell.rect(layers.GATPOLY, pa[0], jog, pa[1], high)

    cell.contact("cont_poly", *INPUT_B)
    cell.rect(layers.GATPOLY, nb[0], INPUT_B[1] - 0.15, INPUT_B[0] + 0.15, INPUT_B[1] + 0.15)
    cell.contact("cont_poly", *INPUT_A)
    cell.rect(layers.GATPOLY, pa[0], INPUT_A[1] - 0.15, INPUT_A[0] + 0.15, INPUT_A[1] + 0.15)
    for name, (x, y) in (("A", INPUT_A), ("B", INPUT_B)):
        cell.pin(name, x - 0.105, 1.40, x + 0.105, 1.96)

    # output: NMOS drain on track x = 1.20, PMOS drain joined at the top
    ndrain, pdrain = nmos["columns"][2], pmos["columns"][1]
    centre = snap((ndrain["cut_x0"] + ndrain["cut_x1"]) / 2)
    x0, x1 = snap(centre - 0.105), snap(centre + 0.105)
    cell.pin("Y", x0, ndrain["cut_y0"] - 0.05, x1, pdrain["cut_y1"] + 0.05)
    cell.rect(layers.METAL1, pdrain["cut_x0"], pdrain["cut_y0"] - 0.05, x1, pdrain["cut_y1"] + 0.05)
    cell.rect(layers.METAL1_PIN, pdrain["cut_x0"], pdrain["cut_y0"] - 0.05, x1, pdrain["cut_y1"] + 0.05)
    return cell


if __name__ == "__main__":
    main(build)
