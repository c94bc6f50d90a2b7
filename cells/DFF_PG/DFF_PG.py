"""DFF_PG layout: Q = D at the rising CK on seventeen sites, sizes from DFF_PG.spice."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from erva import layers, spice  # noqa: E402
from erva.cell import Cell, main  # noqa: E402
from erva.pcells import geometry  # noqa: E402
from erva.pcells.geometry import CONT, ENDCAP, snap  # noqa: E402

SCHEMATIC = ROOT / "cells" / "DFF_PG" / "DFF_PG.spice"
SITES = 17
NMOS_CENTRE = 0.80
PMOS_CENTRE = 2.62
PAD = 0.15                # half a poly contact pad
VIA_PAD = 0.155           # half the Metal1 under a Via1 on a poly contact, for M1.d
TRUNK = 0.10              # half a Metal2 trunk
BAR = (0.14, 0.30)        # CK poly bar under the NMOS row

# drain contact columns, left edge of the cut
D_CUT = 0.175
M1_CUT = 1.115
MF_CUT = 1.685
CN_CUT = 3.025
VSS_LEFT_CUT = 3.535
M2_CUT = 4.475
S1_CUT = 5.415
SF_CUT = 5.985
Q_CUT = 7.495

# Metal2 trunk heights
M1_LEVEL = 0.80
S1_LEVEL = 1.26
M2_LEVEL = 1.68
CN_LEVEL = 2.14
CK_CONTACT = 1.26
Q_LEVEL = 2.10
Q_TRACK = 7.44


def centre(column):
    return snap((column["cut_x0"] + column["cut_x1"]) / 2)


def device(cell, devices, name, diffusion, side, cut, kind):
    """One transistor as a MosRow, its side ('left' or 'right') contact column at cut."""
    spec = devices[name]
    row = geometry.mos_row(kind, 1, spec["w"], spec["l"], 1, diffusion)
    column = row["columns"][0 if side == "left" else 1]
    x = snap(cut - column["cut_x0"])
    middle = NMOS_CENTRE if kind == "nmos" else PMOS_CENTRE
    y = snap(middle - row["w"] / 2)
    return cell.mos(x, y, type=kind, w=spec["w"], l=spec["l"], diffusion=diffusion)


def fill(cell, left, right, middle):
    """Activ joining two rows across a rail node, as tall as the narrower one."""
    half = min(left["w"], right["w"]) / 2
    cell.rect(layers.ACTIV, left["gates"][0][1], middle - half, right["gates"][0][0], middle + half)


def vss(cell, x):
    cell.contact("cont_activ", x, NMOS_CENTRE)
    rail = cell.table["rails"]["VSS"]
    cell.rect(layers.METAL1, x - CONT / 2, rail["center"], x + CONT / 2, NMOS_CENTRE)


def vss_column(cell, row, index):
    column = row["columns"][index]
    rail = cell.table["rails"]["VSS"]
    cell.rect(layers.METAL1, column["cut_x0"], rail["center"], column["cut_x1"], column["cut_y1"])


def vdd(cell, x, lowest):
    bottom = cell.vdd_tie(x)
    cell.rect(layers.ACTIV, x - geometry.STRAP / 2, lowest, x + geometry.STRAP / 2, bottom)


def gate_contact(cell, x, y, via=False):
    cell.rect(layers.GATPOLY, x - PAD, y - PAD, x + PAD, y + PAD)
    cell.contact("cont_poly", x, y)
    if via:
        cell.rect(layers.METAL1, x - VIA_PAD, y - VIA_PAD, x + VIA_PAD, y + VIA_PAD)
        cell.contact("via1", x, y)


def inverter_gate(cell, nmos, pmos, x, y, via=True):
    """Join an NMOS gate to the PMOS gate above it through a contact at (x, y)."""
    (n0, n1), (p0, p1) = nmos["gates"][0], pmos["gates"][0]
    cell.rect(layers.GATPOLY, n0, nmos["poly_top"] - ENDCAP, n1, y)
    cell.rect(layers.GATPOLY, p0, y, p1, pmos["poly_bottom"] + ENDCAP)
    cell.rect(layers.GATPOLY, min(n0, p0, x - PAD), y - PAD, max(n1, p1, x + PAD), y + PAD)
    gate_contact(cell, x, y, via)


def pass_gate(cell, nmos, x, y):
    """Take a pass device's gate up to a contact at (x, y)."""
    g0, g1 = nmos["gates"][0]
    cell.rect(layers.GATPOLY, g0, nmos["poly_top"] - ENDCAP, g1, y + PAD)
    cell.rect(layers.GATPOLY, min(g0, x - PAD), y - PAD, max(g1, x + PAD), y + PAD)
    gate_contact(cell, x, y, via=True)


def drain_line(cell, nmos_column, pmos_column):
    cell.rect(layers.METAL1, nmos_column["cut_x0"], nmos_column["cut_y0"] - 0.05,
              nmos_column["cut_x1"], pmos_column["cut_y1"] + 0.05)


def trunk(cell, x0, x1, y):
    cell.rect(layers.METAL2, x0 - 0.145, y - TRUNK, x1 + 0.145, y + TRUNK)


def via(cell, x, y):
    cell.contact("via1", x, y)


def build():
    ports, devices = spice.subckt(SCHEMATIC, "DFF_PG")
    cell = Cell("DFF_PG", SITES)
    cell.outline()
    cell.rails()
    cell.well()
    cell.implant()

    # master: D, XN1, m1, XN4, mf, XN3, VSS, XN0, cn
    xn1 = device(cell, devices, "XN1", "cc", "left", D_CUT, "nmos")
    xn4 = device(cell, devices, "XN4", "cc", "left", M1_CUT, "nmos")
    xn3 = device(cell, devices, "XN3", "co", "left", MF_CUT, "nmos")
    xn0 = device(cell, devices, "XN0", "oc", "right", CN_CUT, "nmos")
    xp2 = device(cell, devices, "XP2", "co", "left", MF_CUT, "pmos")
    xp0 = device(cell, devices, "XP0", "oc", "right", CN_CUT, "pmos")

    # slave: VSS, XN2, m2, XN5, s1, XN8, sf, XN7, VSS, XN6, Q
    xn2 = device(cell, devices, "XN2", "cc", "left", VSS_LEFT_CUT, "nmos")
    xn5 = device(cell, devices, "XN5", "cc", "left", M2_CUT, "nmos")
    xn8 = device(cell, devices, "XN8", "cc", "left", S1_CUT, "nmos")
    xn7 = device(cell, devices, "XN7", "co", "left", SF_CUT, "nmos")
    xn6 = device(cell, devices, "XN6", "oc", "right", Q_CUT, "nmos")
    xp1 = device(cell, devices, "XP1", "oc", "right", M2_CUT, "pmos")
    xp4 = device(cell, devices, "XP4", "co", "left", SF_CUT, "pmos")
    xp3 = device(cell, devices, "XP3", "oc", "right", Q_CUT, "pmos")

    # rail nodes
    for left, right in ((xn3, xn0), (xn7, xn6)):
        fill(cell, left, right, NMOS_CENTRE)
        vss(cell, snap((left["gates"][0][1] + right["gates"][0][0]) / 2))
    vss_column(cell, xn2, 0)
    for left, right in ((xp2, xp0), (xp4, xp3)):
        fill(cell, left, right, PMOS_CENTRE)
        lowest = snap(PMOS_CENTRE - min(left["w"], right["w"]) / 2)
        vdd(cell, snap((left["gates"][0][1] + right["gates"][0][0]) / 2), lowest)
    gate = xp1["gates"][0][0]
    vdd(cell, snap(gate - geometry.FLARE_GATE - geometry.STRAP / 2), xp1["y0"])

    # drains joined across the rows
    for nmos, pmos in ((xn3, xp2), (xn0, xp0), (xn5, xp1), (xn7, xp4), (xn6, xp3)):
        ndrain = next(column for column in nmos["columns"] if column["letter"] == "c")
        pdrain = next(column for column in pmos["columns"] if column["letter"] == "c")
        drain_line(cell, ndrain, pdrain)

    # CK: pin on the clock inverter, poly bar under the row to XN4 and XN5
    ck_x = snap(xn0["gates"][0][1] - 0.19)
    inverter_gate(cell, xn0, xp0, ck_x, CK_CONTACT, via=False)
    for nmos in (xn4, xn0, xn5):
        g0, g1 = nmos["gates"][0]
        cell.rect(layers.GATPOLY, g0, BAR[0], g1, nmos["poly_bottom"] + ENDCAP)
    cell.rect(layers.GATPOLY, xn4["gates"][0][0], BAR[0], xn5["gates"][0][1], BAR[1])
    cell.pin("CK", ck_x - 0.105, 1.11, ck_x + 0.105, 1.55)

    # D
    column = xn1["columns"][0]
    x = centre(column)
    cell.pin("D", x - 0.105, column["cut_y0"] - 0.05, x + 0.105, 1.55)

    # m1: shared diffusion of XN1 and XN4 over the NMOS row to the master reader's gate
    m1_x = centre(xn4["columns"][0])
    reader_x = snap(sum(xn2["gates"][0]) / 2)
    via(cell, m1_x, M1_LEVEL)
    cell.rect(layers.METAL1, m1_x - 0.105, M1_LEVEL - 0.225, m1_x + 0.105, M1_LEVEL + 0.225)
    inverter_gate(cell, xn2, xp1, reader_x, S1_LEVEL)
    trunk(cell, m1_x, reader_x, M1_LEVEL)
    cell.rect(layers.METAL2, reader_x - 0.145, M1_LEVEL - TRUNK, reader_x + 0.145, S1_LEVEL + TRUNK)

    # m2: master reader output to the master feedback gate and the slave pass gate
    m2_x = centre(xn5["columns"][0])
    feedback_x = snap(xn3["gates"][0][0] + 0.20)
    inverter_gate(cell, xn3, xp2, feedback_x, M2_LEVEL)
    via(cell, m2_x, M2_LEVEL)
    trunk(cell, feedback_x, m2_x, M2_LEVEL)

    # cn: clock inverter output to the master pass gate and the slave feedback gate
    cn_x = centre(xn0["columns"][1])
    master_x = snap(sum(xn1["gates"][0]) / 2)
    slave_x = snap(S1_CUT + 0.085)
    pass_gate(cell, xn1, master_x, CN_LEVEL)
    pass_gate(cell, xn8, slave_x, CN_LEVEL)
    via(cell, cn_x, CN_LEVEL)
    trunk(cell, master_x, slave_x, CN_LEVEL)

    # s1: slave pass gate output to the slave reader
    s1_x = centre(xn8["columns"][0])
    slave_reader_x = snap(sum(xn6["gates"][0]) / 2)
    cell.rect(layers.METAL1, s1_x - CONT / 2, NMOS_CENTRE, s1_x + CONT / 2, S1_LEVEL)
    via(cell, s1_x, S1_LEVEL)
    inverter_gate(cell, xn6, xp3, slave_reader_x, S1_LEVEL)
    trunk(cell, s1_x, slave_reader_x, S1_LEVEL)

    # Q: output line and the slave feedback gate
    q_column = xn6["columns"][1]
    q_gate_x = snap(xn7["gates"][0][0] + 0.19)
    inverter_gate(cell, xn7, xp4, q_gate_x, Q_LEVEL, via=False)
    top = xp3["columns"][1]["cut_y1"] + 0.05
    for box in ((q_column["cut_x0"], q_column["cut_y0"] - 0.05, q_column["cut_x1"], top),
                (q_gate_x - CONT / 2, Q_LEVEL - 0.08, q_column["cut_x1"], Q_LEVEL + 0.08)):
        cell.rect(layers.METAL1, *box)
        cell.rect(layers.METAL1_PIN, *box)

    # the drain line misses the track at x = 7.44, so the pin widens to it above the reader's contact and
    # the label sits on the crossing, where Magic takes the pin's rectangle from
    cell.rect(layers.METAL1, Q_TRACK - 0.05, Q_LEVEL - 0.15, q_column["cut_x1"], top)
    cell.rect(layers.METAL1_PIN, Q_TRACK - 0.05, Q_LEVEL - 0.15, q_column["cut_x1"], top)
    cell.text(layers.METAL1_TEXT, "Q", Q_TRACK, Q_LEVEL)
    return cell


if __name__ == "__main__":
    main(build)
