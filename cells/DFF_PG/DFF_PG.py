"""DFF_PG layout: Q = D at the rising CK on twenty-three sites, sizes from DFF_PG.spice."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from erva import layers, spice  # noqa: E402
from erva.cell import Cell, main  # noqa: E402
from erva.pcells import geometry  # noqa: E402
from erva.pcells.geometry import CONT, CONT_ACTIV, ENDCAP, FLARE_GATE, snap  # noqa: E402

SCHEMATIC = ROOT / "cells" / "DFF_PG" / "DFF_PG.spice"
SITES = 23
NMOS_CENTRE = 0.80
PMOS_CENTRE = 2.62
PAD = 0.15                # half a poly contact pad
VIA_PAD = 0.155           # half the Metal1 under a Via1 on a poly contact, for M1.d
SLOT = (0.105, 0.215)     # half the Metal1 under a Via1 on a poly contact in a narrow gap, for M1.b and M1.d
TRUNK = 0.10              # half a Metal2 trunk
NECK = 0.16               # poly from a gate's endcap to its contact or bar, narrowed to cut the net's capacitance
GRIP = 0.05               # overlap of that poly into the endcap
NOTCH = 0.20              # shortest narrowed run, Gat.b across the notch it leaves
BAR = (0.14, 0.30)        # CK poly bar under the NMOS row
LINK = (2.10, 2.30)       # poly bar between the rows from a pass gate to a PMOS gate on the same clock phase
UPRIGHT = (0.27, 1.485)   # left edges of the D inverter's and the first buffer's NMOS strips, turned on their side
LEG = 0.13                # poly from a turned gate up past its drain pad
ACTIV_SPACE = 0.21        # Act.b
STRAPPED = snap(2 * FLARE_GATE + geometry.STRAP)   # gate to gate across a VSS node strapped to the rail
D_TRACK = 0.72            # vertical tracks that the pins cover
CK_TRACK = 6.96
Q_TRACK = 10.32

# NMOS rows, left to right; each group shares a contact column with the one before, and the two devices
# of a pair share a VSS node strapped down to the rail
MASTER = (("XN1",), ("XN4",), ("XN3", "XN2"), ("XN10",))
SLAVE = (("XN5",), ("XN8",), ("XN7", "XN6"))

# Metal2 trunk heights
CK_LEVEL = 1.26           # CK pin
CK_DROP = 0.84            # the pin's Via1 down to the trunk under the NMOS row, clear of the router's Via1 at CK_LEVEL
CK_LOW = 0.415            # that trunk
M1_LEVEL = 1.20           # low enough to keep Gat.b from the master feedback gate's contact
M2_LEVEL = 1.68
D_LEVEL = 2.10            # D's poly contact, and db's trunk across the master
DB_LOW = 1.21             # db's Via1 on the D inverter's drain, clear of D's track crossings
DX_LEVEL = 1.35           # dx contact on the second buffer gate
CN_LEVEL = 2.62
S1_LEVEL = 1.26
Q_LEVEL = 2.10            # Q's Metal1 bar
SLAVE_FEEDBACK = 1.75     # XN8's contact, high enough to keep M1.b to the s1 via


def centre(column):
    return snap((column["cut_x0"] + column["cut_x1"]) / 2)


def device(cell, devices, name, diffusion, kind, cut=None, side="left", gate=None):
    """One transistor as a MosRow, placed by its side ('left' or 'right') contact column or its gate's left edge."""
    spec = devices[name]
    row = geometry.mos_row(kind, 1, spec["w"], spec["l"], 1, diffusion)
    if gate is None:
        column = row["columns"][0 if side == "left" else 1]
        x = snap(cut - column["cut_x0"])
    else:
        x = snap(gate - row["gates"][0][0])
    middle = NMOS_CENTRE if kind == "nmos" else PMOS_CENTRE
    y = snap(middle - row["w"] / 2)
    return cell.mos(x, y, type=kind, w=spec["w"], l=spec["l"], diffusion=diffusion)


def chain(cell, devices, groups, cut):
    """NMOS in a row from the contact column at cut."""
    placed = {}
    for group in groups:
        if len(group) == 1:
            name, = group
            placed[name] = device(cell, devices, name, "cc", "nmos", cut)
        else:
            left, right = group
            placed[left] = device(cell, devices, left, "co", "nmos", cut)
            gate = snap(placed[left]["gates"][0][1] + STRAPPED)
            placed[right] = device(cell, devices, right, "oc", "nmos", gate=gate)
        cut = placed[group[-1]]["columns"][1]["cut_x0"]
    return placed


def upright(cell, spec, x, side):
    """An NMOS on its side: source tied in the VSS band, gate across the strip, drain contact above.

    The strip starts at x, and its contact pads stand out to the given side ('left' or 'right').
    """
    w, l = spec["w"], spec["l"]
    half = CONT / 2 + CONT_ACTIV
    pad_x = snap(x + w - half if side == "left" else x + half)
    top = cell.vss_tie(pad_x)
    gate = (snap(top + FLARE_GATE), snap(top + FLARE_GATE + l))
    cut = snap(gate[1] + FLARE_GATE + CONT_ACTIV)
    pad_top = snap(cut + CONT + CONT_ACTIV)
    cell.rect(layers.ACTIV, x, top, x + w, pad_top)
    cell.rect(layers.ACTIV, pad_x - half, cut - CONT_ACTIV, pad_x + half, pad_top)
    cell.rect(layers.GATPOLY, x - ENDCAP, gate[0], x + w + ENDCAP, gate[1])
    cell.rect(layers.CONT, pad_x - CONT / 2, cut, pad_x + CONT / 2, cut + CONT)
    drain = dict(cut_x0=snap(pad_x - CONT / 2), cut_x1=snap(pad_x + CONT / 2), cut_y0=cut, cut_y1=snap(cut + CONT))
    return dict(x0=x, x1=snap(x + w), gate=gate, drain=drain)


def fill(cell, left, right, middle):
    """Activ joining two rows across a rail node, as tall as the narrower one."""
    half = min(left["w"], right["w"]) / 2
    cell.rect(layers.ACTIV, left["gates"][0][1], middle - half, right["gates"][0][0], middle + half)


def vss(cell, left, right, shift=0.0):
    fill(cell, left, right, NMOS_CENTRE)
    x = snap((left["gates"][0][1] + right["gates"][0][0]) / 2)
    highest = snap(NMOS_CENTRE - min(left["w"], right["w"]) / 2)
    top = cell.vss_tie(snap(x + shift))
    cell.rect(layers.ACTIV, x - geometry.STRAP / 2, top, x + geometry.STRAP / 2, highest)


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


def neck(cell, gate, y0, y1):
    """Poly along a gate from y0 to y1, narrowed where it is long enough to keep Gat.b in the notches."""
    g0, g1 = gate
    if y1 - y0 >= NOTCH:
        middle, half = snap((g0 + g1) / 2), min(NECK, g1 - g0) / 2
        g0, g1 = snap(middle - half), snap(middle + half)
    cell.rect(layers.GATPOLY, g0, y0, g1, y1)
    return g0, g1


def inverter_gate(cell, nmos, pmos, x, y, via=True):
    """Join an NMOS gate to the PMOS gate above it through a contact at (x, y)."""
    n0, n1 = neck(cell, nmos["gates"][0], nmos["poly_top"] - GRIP, y - PAD)
    p0, p1 = neck(cell, pmos["gates"][0], y + PAD, pmos["poly_bottom"] + GRIP)
    cell.rect(layers.GATPOLY, min(n0, p0, x - PAD), y - PAD, max(n1, p1, x + PAD), y + PAD)
    gate_contact(cell, x, y, via)


def pass_gate(cell, nmos, x, y, slot=False):
    """Take a pass device's gate up to a contact at (x, y)."""
    g0, g1 = neck(cell, nmos["gates"][0], nmos["poly_top"] - GRIP, y - PAD)
    cell.rect(layers.GATPOLY, min(g0, x - PAD), y - PAD, max(g1, x + PAD), y + PAD)
    gate_contact(cell, x, y, via=True, slot=slot)


def link(cell, nmos, pmos):
    """Join an NMOS gate to a PMOS gate off to its side through a poly bar between the rows."""
    n0, n1 = neck(cell, nmos["gates"][0], nmos["poly_top"] - GRIP, LINK[0])
    p0, p1 = neck(cell, pmos["gates"][0], LINK[1], pmos["poly_bottom"] + GRIP)
    cell.rect(layers.GATPOLY, min(n0, p0), LINK[0], max(n1, p1), LINK[1])


def drain_line(cell, nmos_column, pmos_column):
    cell.rect(layers.METAL1, min(nmos_column["cut_x0"], pmos_column["cut_x0"]), nmos_column["cut_y0"] - 0.05,
              max(nmos_column["cut_x1"], pmos_column["cut_x1"]), pmos_column["cut_y1"] + 0.05)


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


def low_via(cell, x, y):
    """A Via1 lying flat, its Metal1 endcaps to the sides, where the VSS rail leaves no room for a square pad."""
    half = layers.CUTS["via1"]["size"] / 2
    cell.rect(layers.VIA1, x - half, y - half, x + half, y + half)
    cell.rect(layers.METAL1, x - half - 0.05, y - half - 0.01, x + half + 0.05, y + half + 0.01)
    cell.rect(layers.METAL2, x - half - 0.05, y - TRUNK, x + half + 0.05, y + TRUNK)


def strap_end(cell, device, side, rail):
    """Tie the open end of a single device to its rail through a strap at the Activ edge on the given side."""
    (g0, g1), half = device["gates"][0], geometry.STRAP / 2
    x = snap(g0 - FLARE_GATE - half if side == "left" else g1 + FLARE_GATE + half)
    if rail == "VSS":
        top = cell.vss_tie(x)
        cell.rect(layers.ACTIV, x - half, top, x + half, device["y0"])
    else:
        bottom = cell.vdd_tie(x)
        cell.rect(layers.ACTIV, x - half, device["y1"], x + half, bottom)


def build():
    ports, devices = spice.subckt(SCHEMATIC, "DFF_PG")
    cell = Cell("DFF_PG", SITES)
    cell.outline()
    cell.rails()
    cell.well()
    cell.implant()

    # input PMOS: db, XP5, VDD, XP8, dx, then XP9 alone with its VDD strap, its dd column above XN1's
    first = snap(cell.table["edges"]["activ"] + CONT_ACTIV)
    xp5 = device(cell, devices, "XP5", "co", "pmos", first)
    xp8 = device(cell, devices, "XP8", "oc", "pmos", gate=snap(xp5["gates"][0][1] + STRAPPED))
    vdd(cell, xp5, xp8)
    db_column, dx_column = xp5["columns"][0], xp8["columns"][1]
    xp9_row = geometry.mos_row("pmos", 1, devices["XP9"]["w"], devices["XP9"]["l"], 1, "oc")
    dd_cut = snap(dx_column["pad_x1"] + ACTIV_SPACE + xp9_row["columns"][1]["cut_x0"])
    xp9 = device(cell, devices, "XP9", "oc", "pmos", dd_cut, "right")
    strap_end(cell, xp9, "left", "VDD")

    # NMOS: XN12, dd, XN1, m1, XN4, mf, XN3, VSS, XN2, m2, XN10, db, then XN0 alone and past a break
    # m2, XN5, s1, XN8, sf, XN7, VSS, XN6, Q
    xn12 = device(cell, devices, "XN12", "oc", "nmos", dd_cut, "right")
    strap_end(cell, xn12, "left", "VSS")
    nmos = chain(cell, devices, MASTER, dd_cut)
    xn10 = nmos["XN10"]
    xn0_row = geometry.mos_row("nmos", 1, devices["XN0"]["w"], devices["XN0"]["l"], 1, "oc")
    cn_cut = snap(xn10["columns"][1]["cut_x1"] + CONT_ACTIV + ACTIV_SPACE + xn0_row["columns"][1]["cut_x0"])
    nmos["XN0"] = device(cell, devices, "XN0", "oc", "nmos", cn_cut, "right")
    strap_end(cell, nmos["XN0"], "left", "VSS")
    slave = snap(nmos["XN0"]["x1"] + ACTIV_SPACE + CONT_ACTIV)
    nmos |= chain(cell, devices, SLAVE, slave)
    xn0, xn1, xn2, xn3, xn4, xn5, xn6 = (nmos[f"XN{index}"] for index in range(7))
    xn7, xn8 = nmos["XN7"], nmos["XN8"]

    # PMOS over the master and slave, drains on the outer columns
    xp2 = device(cell, devices, "XP2", "co", "pmos", xn3["columns"][0]["cut_x0"])
    xp1 = device(cell, devices, "XP1", "oc", "pmos", xn2["columns"][1]["cut_x0"], "right")
    xp0 = device(cell, devices, "XP0", "oc", "pmos", xn0["columns"][1]["cut_x0"], "right")
    strap_end(cell, xp0, "left", "VDD")
    xp4 = device(cell, devices, "XP4", "co", "pmos", xn7["columns"][0]["cut_x0"])
    xp3 = device(cell, devices, "XP3", "oc", "pmos", xn6["columns"][1]["cut_x0"], "right")

    # transmission gate PMOS on the feedback inverters' drain columns
    xp6 = device(cell, devices, "XP6", "cc", "pmos", xp2["columns"][0]["cut_x0"], "right")
    xp7 = device(cell, devices, "XP7", "cc", "pmos", xp4["columns"][0]["cut_x0"], "right")

    # rail nodes
    for left, right in ((xn3, xn2), (xn7, xn6)):
        vss(cell, left, right)
    for left, right in ((xp2, xp1), (xp4, xp3)):
        vdd(cell, left, right)

    # drains joined across the rows
    for pmos in (xp9, xp2, xp1, xp0, xp4, xp3):
        pdrain = next(column for column in pmos["columns"] if column["letter"] == "c")
        ndrain = next(column for device_row in nmos.values() for column in device_row["columns"]
                      if column.get("cut_x0") == pdrain["cut_x0"])
        drain_line(cell, ndrain, pdrain)

    # D inverter and first buffer NMOS turned on their side under their drains, off the NMOS row
    xn9 = upright(cell, devices["XN9"], UPRIGHT[0], "left")
    xn11 = upright(cell, devices["XN11"], UPRIGHT[1], "left")
    drain_line(cell, xn9["drain"], db_column)
    drain_line(cell, xn11["drain"], dx_column)

    # D: both turned gates joined under their drains, the D inverter's gate up to XP5, and a poly bar
    # under the PMOS row from XP5 to XP8 that carries the pin's contact
    cell.rect(layers.GATPOLY, xn9["x1"], xn11["gate"][0], xn11["x0"], xn11["gate"][1])
    leg = snap(xn9["x1"] + FLARE_GATE)
    cell.rect(layers.GATPOLY, leg, xn9["gate"][0], leg + LEG, D_LEVEL)
    cell.rect(layers.GATPOLY, xp5["gates"][0][0], D_LEVEL - PAD, xp8["gates"][0][1], xp5["poly_bottom"] + GRIP)
    gate_contact(cell, D_TRACK, D_LEVEL)
    reach = cell.table["tracks"]["horizontal_pitch"] + 0.145
    cell.pin("D", D_TRACK - 0.105, D_LEVEL - reach, D_TRACK + 0.105, D_LEVEL + reach)

    # dx: XN11's drain line over to a contact on the second buffer gate
    dx_x = snap(dd_cut - 0.18 - 0.105)
    inverter_gate(cell, xn12, xp9, dx_x, DX_LEVEL, via=False)
    cell.rect(layers.METAL1, dx_column["cut_x0"], DX_LEVEL - 0.08, dx_x + CONT / 2, DX_LEVEL + 0.08)

    # db: Via1 on the D inverter's drain line, below D's track crossings, and a trunk across the master
    db_x = centre(xn10["columns"][1])
    db_via = snap(xn9["drain"]["cut_x0"] + 0.05)
    db_jog = snap(dd_cut - 0.40)
    via(cell, db_via, DB_LOW)
    trunk(cell, db_via, db_jog, DB_LOW)
    cell.rect(layers.METAL2, db_jog - TRUNK, DB_LOW, db_jog + TRUNK, D_LEVEL)
    riser(cell, xn10["columns"][1], D_LEVEL)
    trunk(cell, db_jog, db_x, D_LEVEL)

    # CK: pin on the clock inverter, its Via1 as near the cn drain as M1.b allows, poly bar under the row to
    # XN5, and XN5's gate up to XP7. XN0's leg down to the bar keeps to the gate's right edge, clear of the tie.
    ck_x = snap(xn0["columns"][1]["cut_x0"] - 0.18 - 0.105)
    inverter_gate(cell, xn0, xp0, ck_x, CK_LEVEL, via=False)
    via(cell, ck_x, CK_DROP)
    cell.rect(layers.METAL1, ck_x - 0.105, CK_DROP - 0.145, ck_x + 0.105, CK_LEVEL + 0.15)
    g0, g1 = xn5["gates"][0]
    cell.rect(layers.GATPOLY, g0, BAR[0], g1, xn5["poly_bottom"] + ENDCAP)
    g0, g1 = xn0["gates"][0]
    cell.rect(layers.GATPOLY, snap(g1 - LEG), BAR[0], g1, xn0["poly_bottom"] + ENDCAP)
    cell.rect(layers.GATPOLY, snap(g1 - LEG), BAR[0], xn5["gates"][0][1], BAR[1])
    link(cell, xn5, xp7)
    cell.pin("CK", CK_TRACK - 0.105, CK_LEVEL - 0.15, ck_x + 0.105, CK_LEVEL + 0.15)

    # CK to XN4: the VSS straps leave no room for a poly bar, so a contact below XN4 is joined on Metal1
    # to a Via1 under XN1 and on Metal2 to the pin's Via1
    (g0, g1), low = xn4["gates"][0], snap(xn4["poly_bottom"] + ENDCAP)
    clock_x = snap((g0 + g1) / 2)
    cut = (snap(CK_LOW - 0.105), snap(CK_LOW + 0.055))      # level with the bottom of the Via1's Metal1
    cell.rect(layers.GATPOLY, g0, cut[0], g1, low)
    cell.rect(layers.GATPOLY, clock_x - PAD, cut[0] - 0.07, clock_x + PAD, cut[1] + 0.07)
    cell.rect(layers.CONT, clock_x - CONT / 2, cut[0], clock_x + CONT / 2, cut[1])
    ck_low_x = snap(sum(xn1["gates"][0]) / 2)
    cell.rect(layers.METAL1, ck_low_x, cut[0], clock_x + CONT / 2 + 0.05, cut[1])
    low_via(cell, ck_low_x, CK_LOW)
    cell.rect(layers.METAL2, ck_low_x, CK_LOW - TRUNK, ck_x + TRUNK, CK_LOW + TRUNK)
    cell.rect(layers.METAL2, ck_x - TRUNK, CK_LOW - TRUNK, ck_x + TRUNK, CK_DROP)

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
    via(cell, s1_x, S1_LEVEL)
    slave_reader_x = snap(sum(xn6["gates"][0]) / 2)
    inverter_gate(cell, xn6, xp3, slave_reader_x, S1_LEVEL)
    trunk(cell, s1_x, slave_reader_x, S1_LEVEL)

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
