"""DFF_PG layout: Q = D at the rising CK on twenty sites, sizes from DFF_PG.spice."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from erva import layers, spice  # noqa: E402
from erva.cell import Cell, main  # noqa: E402
from erva.pcells import geometry  # noqa: E402
from erva.pcells.geometry import CONT, ENDCAP, snap  # noqa: E402

SCHEMATIC = ROOT / "cells" / "DFF_PG" / "DFF_PG.spice"
SITES = 20
NMOS_CENTRE = 0.80
PMOS_CENTRE = 2.62
PAD = 0.15                # half a poly contact pad
VIA_PAD = 0.155           # half the Metal1 under a Via1 on a poly contact, for M1.d
SLOT = (0.105, 0.215)     # half the Metal1 under a Via1 on a poly contact in a narrow gap, for M1.b and M1.d
TRUNK = 0.10              # half a Metal2 trunk
BAR = (0.14, 0.30)        # CK poly bar under the NMOS row
LINK = (2.10, 2.30)       # poly bar between the rows from a pass gate to a PMOS gate on the same clock phase
FIRST_CUT = 0.175         # D column, its Activ at the side edge keep-off
BREAK = 0.51              # cut to cut across the Activ break between master and slave
D_TRACK = 0.24            # vertical tracks that the pins cover
CK_TRACK = 5.04
Q_TRACK = 8.88

# NMOS rows, left to right, each device sharing its left contact column with the one before
MASTER = ("XN1", "XN4", "XN3", "XN2", "XN10", "XN9", "XN0")
SLAVE = ("XN5", "XN8", "XN7", "XN6")

# Metal2 trunk heights
M1_LEVEL = 1.26
M2_LEVEL = 1.68
D_LEVEL = 2.10
CN_LEVEL = 2.62
Q_LEVEL = 2.10            # Q's Metal1 bar
SLAVE_FEEDBACK = 1.75     # XN8's contact, high enough to keep M1.b to the s1 via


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


def chain(cell, devices, names, cut):
    """NMOS in a row from the contact column at cut, each sharing a contact column with the next."""
    placed = {}
    for name in names:
        placed[name] = device(cell, devices, name, "cc", "left", cut, "nmos")
        cut = placed[name]["columns"][1]["cut_x0"]
    return placed


def fill(cell, left, right, middle):
    """Activ joining two rows across a rail node, as tall as the narrower one."""
    half = min(left["w"], right["w"]) / 2
    cell.rect(layers.ACTIV, left["gates"][0][1], middle - half, right["gates"][0][0], middle + half)


def vss_column(cell, column):
    rail = cell.table["rails"]["VSS"]
    cell.rect(layers.METAL1, column["cut_x0"], rail["center"], column["cut_x1"], column["cut_y1"])


def vdd(cell, left, right):
    fill(cell, left, right, PMOS_CENTRE)
    x = snap((left["gates"][0][1] + right["gates"][0][0]) / 2)
    lowest = snap(PMOS_CENTRE - min(left["w"], right["w"]) / 2)
    bottom = cell.vdd_tie(x)
    cell.rect(layers.ACTIV, x - geometry.STRAP / 2, lowest, x + geometry.STRAP / 2, bottom)


def gate_contact(cell, x, y, via=False, slot=False):
    cell.rect(layers.GATPOLY, x - PAD, y - PAD, x + PAD, y + PAD)
    cell.contact("cont_poly", x, y)
    if slot:
        cell.rect(layers.METAL1, x - SLOT[0], y - SLOT[1], x + SLOT[0], y + SLOT[1])
    elif via:
        cell.rect(layers.METAL1, x - VIA_PAD, y - VIA_PAD, x + VIA_PAD, y + VIA_PAD)
    if via or slot:
        cell.contact("via1", x, y)


def inverter_gate(cell, nmos, pmos, x, y, via=True):
    """Join an NMOS gate to the PMOS gate above it through a contact at (x, y)."""
    (n0, n1), (p0, p1) = nmos["gates"][0], pmos["gates"][0]
    cell.rect(layers.GATPOLY, n0, nmos["poly_top"] - ENDCAP, n1, y)
    cell.rect(layers.GATPOLY, p0, y, p1, pmos["poly_bottom"] + ENDCAP)
    cell.rect(layers.GATPOLY, min(n0, p0, x - PAD), y - PAD, max(n1, p1, x + PAD), y + PAD)
    gate_contact(cell, x, y, via)


def pass_gate(cell, nmos, x, y, slot=False):
    """Take a pass device's gate up to a contact at (x, y)."""
    g0, g1 = nmos["gates"][0]
    cell.rect(layers.GATPOLY, g0, nmos["poly_top"] - ENDCAP, g1, y + PAD)
    cell.rect(layers.GATPOLY, min(g0, x - PAD), y - PAD, max(g1, x + PAD), y + PAD)
    gate_contact(cell, x, y, via=True, slot=slot)


def link(cell, nmos, pmos):
    """Join an NMOS gate to a PMOS gate off to its side through a poly bar between the rows."""
    (n0, n1), (p0, p1) = nmos["gates"][0], pmos["gates"][0]
    cell.rect(layers.GATPOLY, n0, nmos["poly_top"] - ENDCAP, n1, LINK[1])
    cell.rect(layers.GATPOLY, p0, LINK[0], p1, pmos["poly_bottom"] + ENDCAP)
    cell.rect(layers.GATPOLY, min(n0, p0), LINK[0], max(n1, p1), LINK[1])


def bar_gates(cell, gates):
    """Take gates down to one poly bar under the NMOS row."""
    for nmos in gates:
        g0, g1 = nmos["gates"][0]
        cell.rect(layers.GATPOLY, g0, BAR[0], g1, nmos["poly_bottom"] + ENDCAP)
    cell.rect(layers.GATPOLY, gates[0]["gates"][0][0], BAR[0], gates[-1]["gates"][0][1], BAR[1])


def drain_line(cell, nmos_column, pmos_column):
    cell.rect(layers.METAL1, nmos_column["cut_x0"], nmos_column["cut_y0"] - 0.05,
              nmos_column["cut_x1"], pmos_column["cut_y1"] + 0.05)


def riser(cell, column, y):
    """Metal1 from an NMOS contact up to a Via1 at height y."""
    x = centre(column)
    cell.rect(layers.METAL1, column["cut_x0"], column["cut_y1"], column["cut_x1"], y)
    cell.contact("via1", x, y)
    return x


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

    # NMOS: D, XN1, m1, XN4, mf, XN3, VSS, XN2, m2, XN10, db, XN9, VSS, XN0, cn,
    # then past a break m2, XN5, s1, XN8, sf, XN7, VSS, XN6, Q
    nmos = chain(cell, devices, MASTER, FIRST_CUT)
    nmos |= chain(cell, devices, SLAVE, snap(nmos["XN0"]["columns"][1]["cut_x0"] + BREAK))
    xn0, xn1, xn2, xn3, xn4, xn5 = (nmos[f"XN{index}"] for index in range(6))
    xn6, xn7, xn8, xn9, xn10 = (nmos[f"XN{index}"] for index in range(6, 11))

    # PMOS in three pairs over their NMOS, drains on the outer columns
    xp2 = device(cell, devices, "XP2", "co", "left", xn3["columns"][0]["cut_x0"], "pmos")
    xp1 = device(cell, devices, "XP1", "oc", "right", xn2["columns"][1]["cut_x0"], "pmos")
    xp5 = device(cell, devices, "XP5", "co", "left", xn9["columns"][0]["cut_x0"], "pmos")
    xp0 = device(cell, devices, "XP0", "oc", "right", xn0["columns"][1]["cut_x0"], "pmos")
    xp4 = device(cell, devices, "XP4", "co", "left", xn7["columns"][0]["cut_x0"], "pmos")
    xp3 = device(cell, devices, "XP3", "oc", "right", xn6["columns"][1]["cut_x0"], "pmos")

    # transmission gate PMOS on the feedback inverters' drain columns
    xp6 = device(cell, devices, "XP6", "cc", "right", xp2["columns"][0]["cut_x0"], "pmos")
    xp7 = device(cell, devices, "XP7", "cc", "right", xp4["columns"][0]["cut_x0"], "pmos")

    # rail nodes
    for nmos_device in (xn3, xn9, xn7):
        vss_column(cell, nmos_device["columns"][1])
    for left, right in ((xp2, xp1), (xp5, xp0), (xp4, xp3)):
        vdd(cell, left, right)

    # drains joined across the rows
    for pmos in (xp2, xp1, xp5, xp0, xp4, xp3):
        pdrain = next(column for column in pmos["columns"] if column["letter"] == "c")
        ndrain = next(column for device_row in nmos.values() for column in device_row["columns"]
                      if column["cut_x0"] == pdrain["cut_x0"])
        drain_line(cell, ndrain, pdrain)

    # CK: pin on the clock inverter, poly bar under the row to XN4 and XN5, and XN5's gate up to XP7
    ck_x = snap(xn0["gates"][0][0] - 0.11)
    inverter_gate(cell, xn0, xp0, ck_x, M1_LEVEL, via=False)
    bar_gates(cell, [xn4, xn0, xn5])
    link(cell, xn5, xp7)
    cell.pin("CK", CK_TRACK - 0.11, M1_LEVEL - 0.15, ck_x + CONT / 2, M1_LEVEL + 0.15)

    # D: pin on the master pass gate's source, up to the D inverter
    column = xn1["columns"][0]
    d_x = centre(column)
    cell.pin("D", D_TRACK - 0.105, column["cut_y0"] - 0.05, d_x + 0.105, D_LEVEL + 0.145)
    via(cell, d_x, D_LEVEL)
    inverter_x = snap(xn9["columns"][0]["cut_x1"] + 0.18 + VIA_PAD)
    inverter_gate(cell, xn9, xp5, inverter_x, D_LEVEL)
    trunk(cell, d_x, inverter_x, D_LEVEL)

    # m1: shared diffusion of XN1 and XN4 up to XP6's source, and over to the master reader's gate
    column, source = xn4["columns"][0], xp6["columns"][0]
    source_top = source["cut_y1"] + 0.05
    cell.rect(layers.METAL1, column["cut_x0"], column["cut_y1"], column["cut_x1"], source_top)
    cell.rect(layers.METAL1, source["cut_x0"], source["cut_y0"] - 0.05, column["cut_x1"], source_top)
    m1_x = centre(column)
    via(cell, m1_x, M1_LEVEL)
    reader_x = snap(sum(xn2["gates"][0]) / 2)
    inverter_gate(cell, xn2, xp1, reader_x, M1_LEVEL)
    trunk(cell, m1_x, reader_x, M1_LEVEL)

    # m2: master reader output to the master feedback gate and the slave pass gate
    m2_x = centre(xn2["columns"][1])
    feedback_x = snap(xn3["gates"][0][0] + 0.20)
    inverter_gate(cell, xn3, xp2, feedback_x, M2_LEVEL)
    via(cell, m2_x, M2_LEVEL)
    slave_input_x = riser(cell, xn5["columns"][0], M2_LEVEL)
    trunk(cell, feedback_x, slave_input_x, M2_LEVEL)

    # cn: clock inverter output to XN1 and XP6 over their poly bar, to XN10, and down to XN8 between s1 and
    # sf. The contacts beside XP6's source and between s1 and sf take the narrow Metal1 slot for M1.b.
    cn_x = centre(xn0["columns"][1])
    master_x = snap(xp6["columns"][0]["pad_x0"] - 0.07 - PAD)
    second_x = snap(sum(xn10["gates"][0]) / 2)
    slave_x = snap((xp7["columns"][0]["cut_x1"] + xn7["columns"][0]["cut_x0"]) / 2)
    link(cell, xn1, xp6)
    cell.rect(layers.GATPOLY, master_x - PAD, LINK[0], master_x + PAD, CN_LEVEL)
    gate_contact(cell, master_x, CN_LEVEL, slot=True)
    pass_gate(cell, xn10, second_x, CN_LEVEL)
    pass_gate(cell, xn8, slave_x, SLAVE_FEEDBACK, slot=True)
    via(cell, cn_x, CN_LEVEL)
    trunk(cell, master_x, slave_x, CN_LEVEL)
    cell.rect(layers.METAL2, slave_x - TRUNK, SLAVE_FEEDBACK, slave_x + TRUNK, CN_LEVEL)

    # s1: along XN5 and XN8's shared contact to a line under XP7's source, which leaves room beside the sf
    # drain for XN8's gate contact, and over to the slave reader's gate
    column, source = xn8["columns"][0], xp7["columns"][0]
    low = column["cut_y0"] - 0.05
    cell.rect(layers.METAL1, source["cut_x0"], low, column["cut_x1"], column["cut_y1"] + 0.05)
    cell.rect(layers.METAL1, source["cut_x0"], low, source["cut_x1"], source["cut_y1"] + 0.05)
    s1_x = centre(source)
    via(cell, s1_x, M1_LEVEL)
    slave_reader_x = snap(sum(xn6["gates"][0]) / 2)
    inverter_gate(cell, xn6, xp3, slave_reader_x, M1_LEVEL)
    trunk(cell, s1_x, slave_reader_x, M1_LEVEL)

    # Q: output line and the slave feedback inverter
    q_column = xn6["columns"][1]
    q_gate_x = snap(xn7["gates"][0][0] + 0.19)
    inverter_gate(cell, xn7, xp4, q_gate_x, Q_LEVEL, via=False)
    top = xp3["columns"][1]["cut_y1"] + 0.05
    for box in ((q_column["cut_x0"], q_column["cut_y0"] - 0.05, q_column["cut_x1"], top),
                (q_gate_x - CONT / 2, Q_LEVEL - 0.105, q_column["cut_x1"], Q_LEVEL + 0.105)):
        cell.rect(layers.METAL1, *box)
        cell.rect(layers.METAL1_PIN, *box)

    # Magic takes the pin's rectangle from the tile under the label, so the label sits on a track crossing
    cell.text(layers.METAL1_TEXT, "Q", Q_TRACK, Q_LEVEL)
    return cell


if __name__ == "__main__":
    main(build)
