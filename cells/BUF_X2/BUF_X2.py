"""BUF_X2 layout: Y = A on five sites, sizes from BUF_X2.spice."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from erva import layers, spice  # noqa: E402
from erva.cell import Cell, main  # noqa: E402
from erva.pcells.geometry import CONT, ENDCAP, FLARE_GATE, snap  # noqa: E402

SCHEMATIC = Path(__file__).with_suffix(".spice")
ROW_X = 0.105
NMOS_Y = 0.66
PMOS_Y = 2.45
INPUT = (0.72, 1.68)
BAR = 0.15
POLY = 0.13
INNER = (2.12, 2.28)     # cut of the poly contact that joins the first stage's drain to the second stage
OUTPUT_X = 2.16


def one_size(devices, names):
    sizes = {(devices[name]["w"], devices[name]["l"]) for name in names}
    if len(sizes) != 1:
        raise SystemExit(f"BUF_X2: {', '.join(names)} share one MosRow, so they must have one size")
    return devices[names[0]]


def build():
    ports, devices = spice.subckt(SCHEMATIC, "BUF_X2")
    n = one_size(devices, ["XN0", "XN1", "XN2"])
    p = one_size(devices, ["XP0", "XP1", "XP2"])
    cell = Cell("BUF_X2", 5)
    cell.outline()
    cell.rails()
    cell.well()
    cell.implant()

    # both stages in one row each: n1 drain, gate A, strapped source, gate n1, Y drain, gate n1, strapped source
    nmos = cell.mos(ROW_X, NMOS_Y, type="nmos", fingers=3, w=n["w"], l=n["l"], diffusion="cscs")
    pmos = cell.mos(ROW_X, PMOS_Y, type="pmos", fingers=3, w=p["w"], l=p["l"], diffusion="cscs")

    # sources strapped in diffusion to the rail contacts
    for index in (1, 3):
        strap = snap(nmos["gates"][index - 1][1] + FLARE_GATE)
        top = cell.vss_tie(snap(strap + CONT / 2))
        cell.rect(layers.ACTIV, strap, top, strap + CONT, nmos["y0"])
        strap = snap(pmos["gates"][index - 1][1] + FLARE_GATE)
        centre = snap(strap + CONT / 2) if index == 1 else snap(strap + CONT - 0.15)
        bottom = cell.vdd_tie(centre)
        cell.rect(layers.ACTIV, strap, pmos["y1"], strap + CONT, bottom)

    # first gate and input
    n_first, n_second, n_third = nmos["gates"]
    p_first, p_second, p_third = pmos["gates"]
    low, high = nmos["poly_top"] - ENDCAP, pmos["poly_bottom"] + ENDCAP
    cell.rect(layers.GATPOLY, n_first[0], low, n_first[1], high)
    cell.contact("cont_poly", *INPUT)
    cell.rect(layers.GATPOLY, n_first[0], INPUT[1] - 0.15, INPUT[0] + 0.15, INPUT[1] + 0.15)
    cell.pin("A", INPUT[0] - 0.105, 1.40, INPUT[0] + 0.105, 1.92)

    # second-stage gates: a bar above the NMOS, a leg up to each PMOS gate
    bar = nmos["poly_top"]
    cell.rect(layers.GATPOLY, n_second[0], bar, p_third[0] + POLY, bar + BAR)
    for gate in (p_second, p_third):
        leg = p_third[0] if gate is p_third else gate[1] - POLY
        cell.rect(layers.GATPOLY, leg, bar, leg + POLY, pmos["poly_bottom"])

    # first-stage drain to the second-stage gates
    ndrain, pdrain = nmos["columns"][0], pmos["columns"][0]
    x0 = min(ndrain["cut_x0"], pdrain["cut_x0"], 0.135)
    x1 = max(ndrain["cut_x1"], pdrain["cut_x1"], 0.345)
    cell.rect(layers.METAL1, x0, ndrain["cut_y0"] - 0.05, x1, pdrain["cut_y1"] + 0.05)
    centre = snap((p_second[0] + p_second[1]) / 2)
    cell.contact("cont_poly", centre, (INNER[0] + INNER[1]) / 2)
    cell.rect(layers.METAL1, x1 - 0.01, INNER[0], centre + CONT / 2 + 0.05, INNER[1])

    # output: NMOS drain to the right-hand track, up and back to the PMOS drain
    ny, py = nmos["columns"][2], pmos["columns"][2]
    right = snap(OUTPUT_X + 0.105)
    cell.pin("Y", snap(OUTPUT_X - 0.105), ny["cut_y0"] - 0.05, right, py["cut_y1"] + 0.05)
    cell.pin("Y", ny["cut_x0"], ny["cut_y0"] - 0.05, right, ny["cut_y1"] + 0.05)
    cell.pin("Y", py["cut_x0"], py["cut_y0"] - 0.05, right, py["cut_y1"] + 0.05)
    return cell


if __name__ == "__main__":
    main(build)
