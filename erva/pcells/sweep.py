"""The PCell sweep: one table that drives both the sweep layout and its schematic."""

import argparse
import shlex
import sys
from pathlib import Path

import klayout.db as db

from erva import layers, pcells
from erva.cell import write_flat
from erva.pcells import geometry
from erva.pcells.geometry import ParameterError, snap

TOP = "PCELL_SWEEP"
SUBSTRATE = "SUB"
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Sizes in um. Every entry is drawn once in the layout and written once in the schematic.
# Rows 15 and 16 have widths of an odd number of grid steps, at which a flared pad and its cuts
# can round apart.
SWEEP = [
    # nmos rows
    dict(name="N0", pcell="MosRow", type="nmos", fingers=1, w=0.15, l=0.13, contacts=1),
    dict(name="N1", pcell="MosRow", type="nmos", fingers=1, w=0.15, l=0.13, contacts=0),
    dict(name="N2", pcell="MosRow", type="nmos", fingers=1, w=0.25, l=0.13, contacts=1),
    dict(name="N3", pcell="MosRow", type="nmos", fingers=1, w=0.30, l=0.13, contacts=1),
    dict(name="N4", pcell="MosRow", type="nmos", fingers=1, w=0.30, l=0.50, contacts=1, diffusion="co"),
    dict(name="N5", pcell="MosRow", type="nmos", fingers=1, w=0.25, l=0.30, contacts=1, diffusion="oc"),
    dict(name="N6", pcell="MosRow", type="nmos", fingers=1, w=0.64, l=0.20, contacts=2),
    dict(name="N7", pcell="MosRow", type="nmos", fingers=1, w=1.00, l=1.00, contacts=3),
    dict(name="N8", pcell="MosRow", type="nmos", fingers=2, w=0.30, l=0.13, contacts=1),
    dict(name="N9", pcell="MosRow", type="nmos", fingers=2, w=0.25, l=0.13, contacts=1, diffusion="coc"),
    dict(name="N10", pcell="MosRow", type="nmos", fingers=3, w=1.00, l=0.13, contacts=2, diffusion="ccoc"),
    dict(name="N11", pcell="MosRow", type="nmos", fingers=4, w=0.15, l=0.13, contacts=1),
    dict(name="N12", pcell="MosRow", type="nmos", fingers=4, w=0.30, l=0.13, contacts=0),
    dict(name="N13", pcell="MosRow", type="nmos", fingers=4, w=1.00, l=0.50, contacts=3),
    dict(name="N14", pcell="MosRow", type="nmos", fingers=2, w=0.15, l=0.50, contacts=2, diffusion="coc"),
    dict(name="N15", pcell="MosRow", type="nmos", fingers=2, w=0.155, l=0.13, contacts=1),
    dict(name="N16", pcell="MosRow", type="nmos", fingers=1, w=0.265, l=0.13, contacts=2),
    # pmos rows
    dict(name="P0", pcell="MosRow", type="pmos", fingers=1, w=0.15, l=0.13, contacts=1),
    dict(name="P1", pcell="MosRow", type="pmos", fingers=1, w=0.15, l=0.13, contacts=0),
    dict(name="P2", pcell="MosRow", type="pmos", fingers=1, w=0.25, l=0.13, contacts=1),
    dict(name="P3", pcell="MosRow", type="pmos", fingers=1, w=0.30, l=0.30, contacts=1),
    dict(name="P4", pcell="MosRow", type="pmos", fingers=1, w=0.30, l=0.50, contacts=1, diffusion="co"),
    dict(name="P5", pcell="MosRow", type="pmos", fingers=1, w=0.25, l=0.30, contacts=1, diffusion="oc"),
    dict(name="P6", pcell="MosRow", type="pmos", fingers=1, w=0.64, l=0.20, contacts=2),
    dict(name="P7", pcell="MosRow", type="pmos", fingers=1, w=1.00, l=1.00, contacts=3),
    dict(name="P8", pcell="MosRow", type="pmos", fingers=2, w=0.30, l=0.13, contacts=1),
    dict(name="P9", pcell="MosRow", type="pmos", fingers=2, w=0.25, l=0.30, contacts=1, diffusion="coc"),
    dict(name="P10", pcell="MosRow", type="pmos", fingers=3, w=1.00, l=0.13, contacts=2, diffusion="ccoc"),
    dict(name="P11", pcell="MosRow", type="pmos", fingers=4, w=0.15, l=0.13, contacts=1),
    dict(name="P12", pcell="MosRow", type="pmos", fingers=4, w=0.30, l=0.13, contacts=0),
    dict(name="P13", pcell="MosRow", type="pmos", fingers=4, w=1.00, l=0.50, contacts=3),
    dict(name="P14", pcell="MosRow", type="pmos", fingers=2, w=0.15, l=0.50, contacts=2, diffusion="coc"),
    dict(name="P15", pcell="MosRow", type="pmos", fingers=2, w=0.155, l=0.13, contacts=1),
    dict(name="P16", pcell="MosRow", type="pmos", fingers=1, w=0.265, l=0.13, contacts=2),
    # contact arrays, past the large-array spacing above 4x4 for Cont and 3x3 for Via
    dict(name="C0", pcell="ContactArray", layers="cont_activ", rows=1, columns=1),
    dict(name="C1", pcell="ContactArray", layers="cont_activ", rows=2, columns=3),
    dict(name="C2", pcell="ContactArray", layers="cont_activ", rows=4, columns=4),
    dict(name="C3", pcell="ContactArray", layers="cont_activ", rows=5, columns=5),
    dict(name="C4", pcell="ContactArray", layers="cont_activ", rows=6, columns=2),
    dict(name="C5", pcell="ContactArray", layers="cont_poly", rows=1, columns=1),
    dict(name="C6", pcell="ContactArray", layers="cont_poly", rows=1, columns=4),
    dict(name="C7", pcell="ContactArray", layers="cont_poly", rows=5, columns=5),
    dict(name="C8", pcell="ContactArray", layers="via1", rows=1, columns=1),
    dict(name="C9", pcell="ContactArray", layers="via1", rows=3, columns=3),
    dict(name="C10", pcell="ContactArray", layers="via1", rows=4, columns=4),
    dict(name="C11", pcell="ContactArray", layers="via1", rows=2, columns=5),
    dict(name="C12", pcell="ContactArray", layers="via2", rows=1, columns=1),
    dict(name="C13", pcell="ContactArray", layers="via2", rows=3, columns=3),
    dict(name="C14", pcell="ContactArray", layers="via2", rows=4, columns=4),
    dict(name="C15", pcell="ContactArray", layers="via2", rows=5, columns=2),
    # well ties
    dict(name="T0", pcell="WellTapStrip", type="ntap", length=0.60, contacts=1),
    dict(name="T1", pcell="WellTapStrip", type="ntap", length=1.00, contacts=2),
    dict(name="T2", pcell="WellTapStrip", type="ntap", length=2.50, contacts=3),
    dict(name="T3", pcell="WellTapStrip", type="ntap", length=4.00, contacts=8),
    dict(name="T4", pcell="WellTapStrip", type="ptap", length=0.70, contacts=1),
    dict(name="T5", pcell="WellTapStrip", type="ptap", length=1.00, contacts=2),
    dict(name="T6", pcell="WellTapStrip", type="ptap", length=2.50, contacts=3),
    dict(name="T7", pcell="WellTapStrip", type="ptap", length=4.00, contacts=8),
]

KEYS = {
    "MosRow": ({"name", "pcell", "type", "fingers", "w", "l", "contacts"}, {"diffusion"}),
    "ContactArray": ({"name", "pcell", "layers", "rows", "columns"}, set()),
    "WellTapStrip": ({"name", "pcell", "type", "length", "contacts"}, set()),
}


class SweepError(ValueError):
    pass


# table

def check(entry):
    """Raise SweepError unless entry is a drawable sweep entry; return it with sizes snapped."""
    if not isinstance(entry, dict):
        raise SweepError(f"sweep entry is not a table: {entry!r}")
    name = entry.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise SweepError(f"sweep entry has no usable name: {entry!r}")
    pcell = entry.get("pcell")
    if pcell not in KEYS:
        raise SweepError(f"sweep entry {name}: pcell must be one of {', '.join(KEYS)}, got {pcell!r}")
    required, optional = KEYS[pcell]
    missing = sorted(required - set(entry))
    if missing:
        raise SweepError(f"sweep entry {name}: {', '.join(missing)} missing")
    unknown = sorted(set(entry) - required - optional)
    if unknown:
        raise SweepError(f"sweep entry {name}: unknown {', '.join(unknown)}")

    try:
        if pcell == "MosRow":
            row = geometry.mos_row(entry["type"], entry["fingers"], entry["w"], entry["l"],
                                   entry["contacts"], entry.get("diffusion", ""))
            return dict(entry, fingers=row["fingers"], w=row["w"], l=row["l"], contacts=row["contacts"],
                        diffusion=row["diffusion"])
        if pcell == "ContactArray":
            if entry["layers"] not in layers.CUTS:
                raise ParameterError(f"layers must be one of {', '.join(layers.CUTS)}, got {entry['layers']!r}")
            array = geometry.contact_array(entry["layers"], entry["rows"], entry["columns"], layers.CUTS[entry["layers"]])
            return dict(entry, rows=array["rows"], columns=array["columns"])
        strip = geometry.tap_strip(entry["type"], entry["length"], entry["contacts"])
        if strip["contacts"] < 1:
            raise ParameterError("a tie needs at least one contact to reach its port")
        return dict(entry, length=strip["length"], contacts=strip["contacts"])
    except ParameterError as error:
        raise SweepError(f"sweep entry {name}: {error}") from None


def load(table=None):
    """The sweep table checked entry by entry, names unique."""
    entries, names = [], set()
    for entry in SWEEP if table is None else table:
        entry = check(entry)
        if entry["name"] in names or entry["name"] == SUBSTRATE:
            raise SweepError(f"sweep entry {entry['name']}: name used twice")
        names.add(entry["name"])
        entries.append(entry)
    if not entries:
        raise SweepError("the sweep table is empty")
    return entries


def column_nets(entry):
    """The net of every diffusion of a MosRow entry, left to right.

    Contacted diffusions and both ends are terminals and take source and drain in turn. An open
    diffusion between two gates joins a series stack and gets a net of its own.
    """
    name, diffusion = entry["name"], entry["diffusion"]
    nets, role = [], 0
    for index, letter in enumerate(diffusion):
        if letter == "c" or index in (0, len(diffusion) - 1):
            nets.append(f"{name}_{'SD'[role]}")
            role ^= 1
        else:
            nets.append(f"{name}_{index}")
    return nets


def bulk(entry):
    return SUBSTRATE if entry["type"] == "nmos" else f"{entry['name']}_B"


def ports(entries):
    # every ptap lands on the one substrate net, so only the ntaps get ports of their own
    names = [SUBSTRATE]
    for entry in entries:
        if entry["pcell"] == "MosRow":
            base = entry["name"]
            names += [f"{base}_D", f"{base}_G", f"{base}_S"]
            if entry["type"] == "pmos":
                names.append(bulk(entry))
        elif entry["pcell"] == "ContactArray" or entry["type"] == "ntap":
            names.append(entry["name"])
    return names


def devices(entry):
    """Transistors of a MosRow entry as (name, drain, gate, source, bulk, w, l, ng).

    Fingers between the same two nets are one device with w summed over its ng fingers, as the
    kit's own devices count them.
    """
    nets = column_nets(entry)
    order = {f"{entry['name']}_D": 0, f"{entry['name']}_S": 2}
    groups = {}
    for finger in range(entry["fingers"]):
        pair = tuple(sorted((nets[finger], nets[finger + 1]), key=lambda net: order.get(net, 1)))
        groups[pair] = groups.get(pair, 0) + 1
    found = []
    for index, ((drain, source), count) in enumerate(groups.items()):
        name = f"X{entry['name']}" if len(groups) == 1 else f"X{entry['name']}_{index}"
        found.append((name, drain, f"{entry['name']}_G", source, bulk(entry),
                      snap(count * entry["w"]), entry["l"], count))
    return found


# schematic

def schematic(entries, command):
    lines = [f"* made by {command}", f".subckt {TOP}"]
    names = ports(entries)
    for start in range(0, len(names), 10):
        lines.append("+ " + " ".join(names[start:start + 10]))
    for entry in entries:
        if entry["pcell"] != "MosRow":
            continue
        model = MODELS[entry["type"]]
        for name, drain, gate, source, body, w, l, ng in devices(entry):
            lines.append(f"{name} {drain} {gate} {source} {body} {model} w={w:g}u l={l:g}u ng={ng} m=1")
    lines.append(f".ends {TOP}")
    return "\n".join(lines) + "\n"


# bench

def bench(entries, command):
    """A DC deck that reads every row's drain current with its gates on and off.

    The nmos gates are swept from 0 to vdd and the pmos gates from vdd to 0, so both ends of the
    sweep turn every device off and then on. The supply node is called supply and not vdd, because
    ngspice's parameter substitution can turn a node named after a parameter into its value.
    """
    nodes, probes = {}, []
    for entry in entries:
        if entry["pcell"] != "MosRow":
            continue
        name, nmos = entry["name"], entry["type"] == "nmos"
        drain = f"d_{name.lower()}"
        nodes[f"{name}_D"] = drain
        nodes[f"{name}_G"] = "gn" if nmos else "gp"
        nodes[f"{name}_S"] = "0" if nmos else "supply"
        nodes[f"{name}_B"] = "supply"
        probe = f"vd_{name.lower()}"
        probes.append((probe, f"{probe} supply {drain} 0" if nmos else f"{probe} {drain} 0 0"))
    wired = [nodes.get(port, "0") for port in ports(entries)]

    lines = [f"PCELL_SWEEP on/off bench, made by {command}",
             "vdd supply 0 {vdd}",
             "vgn gn 0 0",
             "egp gp supply gn 0 -1"]
    lines += [line for _, line in probes]
    lines.append("xdut")
    for start in range(0, len(wired), 10):
        lines.append("+ " + " ".join(wired[start:start + 10]))
    lines.append(f"+ {TOP}")
    lines += [".dc vgn 0 {vdd} {vdd}", ".control", "run"]
    lines += [f"let r_{probe} = abs(i({probe})[1] / i({probe})[0])" for probe, _ in probes]
    lines.append("compose ratios values " + " ".join(f"$&r_{probe}" for probe, _ in probes))
    lines += ["let on_off_min = vecmin(ratios)", "print on_off_min", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# layout

GAP = 2.0                  # between tiles: NW.b1 and every spacing rule, with margin
ROW_WIDTH = 36.0
BAR = 0.20                 # Metal1 strap width
BAR_SPACE = 0.20           # Metal1 keeps M1.b (0.18) with a grid step to spare
GATE_PIN = (0.18, 0.15)    # half sides of a gate pin and its poly, so the pin meets M1.d (0.09 um2)
TIE_LENGTH = 0.80
TIE_WIDTH = 0.30           # WellTapStrip's default
TIE_PIN = 0.05             # pin overhang past a tie's Activ, so a one-contact tie meets M1.d
TIE_CONTACTS = 2
END_PAD = 0.30             # Activ of a 1x1 cont_activ array
LANDING = 0.12             # landing shapes around a standalone array
PIN_MARGIN = 0.08
VIA1_STEP = 0.40           # from a Via2 array's landing to the Via1 that takes it down to Metal1


class Layout:
    """The sweep drawn in um: one tile for each entry, every wire drawn here."""

    def __init__(self):
        pcells.register()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.cell = None

    def box(self, x0, y0, x1, y1):
        scale = self.layout.dbu
        return db.Box(round(snap(x0) / scale), round(snap(y0) / scale),
                           round(snap(x1) / scale), round(snap(y1) / scale))

    def rect(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.cell.name}: empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.shapes(self.layout.layer(*layer)).insert(self.box(x0, y0, x1, y1))

    def pin(self, name, x0, y0, x1, y1):
        self.rect(layers.METAL1, x0, y0, x1, y1)
        self.rect(layers.METAL1_PIN, x0, y0, x1, y1)
        x, y = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
        text = db.Text(name, round(x / self.layout.dbu), round(y / self.layout.dbu))
        self.cell.shapes(self.layout.layer(*layers.METAL1_TEXT)).insert(text)

    def place(self, pcell, x, y, **params):
        variant = self.layout.create_cell(pcell, pcells.LIBRARY, params)
        if variant is None:
            raise ValueError(f"PCell {pcell} not found in {pcells.LIBRARY}")
        transform = db.Trans(round(snap(x) / self.layout.dbu), round(snap(y) / self.layout.dbu))
        self.cell.insert(db.CellInstArray(variant.cell_index(), transform))

    # tiles

    def mos(self, entry):
        kind, w = entry["type"], entry["w"]
        row = geometry.mos_row(kind, entry["fingers"], w, entry["l"], entry["contacts"], entry["diffusion"])
        self.place("MosRow", 0, 0, type=kind, fingers=row["fingers"], w=w, l=row["l"],
                   contacts=row["contacts"], diffusion=row["diffusion"])
        nets = column_nets(entry)

        # terminals: contacted diffusions, and open ends through a cont_activ pad beside the row
        terminals = []
        last = len(row["columns"]) - 1
        low, high = (row["pad_bottom"], row["pad_top"]) if row["flared"] else (0.0, w)
        activ_left, activ_right = 0.0, row["width"]
        for index, column in enumerate(row["columns"]):
            if column["cuts"]:
                cut_low = column["cuts"][0][1]
                cut_high = column["cuts"][-1][1] + geometry.CONT
                terminals.append((nets[index], column["cut_x0"], column["cut_x1"],
                                  cut_low - geometry.METAL1_ENDCAP, cut_high + geometry.METAL1_ENDCAP))
            elif index in (0, last):
                x = -END_PAD / 2 if index == 0 else row["width"] + END_PAD / 2
                y = snap(w / 2)
                self.place("ContactArray", x, y, layers="cont_activ", rows=1, columns=1)
                half = geometry.CONT / 2
                terminals.append((nets[index], x - half, x + half, y - half - geometry.METAL1_ENDCAP,
                                  y + half + geometry.METAL1_ENDCAP))
                low, high = min(low, y - END_PAD / 2), max(high, y + END_PAD / 2)
                activ_left, activ_right = min(activ_left, x - END_PAD / 2), max(activ_right, x + END_PAD / 2)

        # source strap below the row, drain strap above, each a port
        metal_low = min(t[3] for t in terminals)
        metal_high = max(t[4] for t in terminals)
        left = min(activ_left, min(t[1] for t in terminals))
        right = max(activ_right, max(t[2] for t in terminals))
        source = (snap(metal_low - BAR_SPACE - BAR), snap(metal_low - BAR_SPACE))
        drain = (snap(metal_high + BAR_SPACE), snap(metal_high + BAR_SPACE + BAR))
        for net, x0, x1, y0, y1 in terminals:
            if net.endswith("_S"):
                self.rect(layers.METAL1, x0, source[0], x1, y1)
            else:
                self.rect(layers.METAL1, x0, y0, x1, drain[1])
        self.pin(f"{entry['name']}_S", left, source[0], right, source[1])
        self.pin(f"{entry['name']}_D", left, drain[0], right, drain[1])

        # gates joined in poly below the source strap, contacted at their middle
        half_x, half_y = GATE_PIN
        gate_y = snap(source[0] - BAR_SPACE - half_y)
        first, last_gate = row["gates"][0][0], row["gates"][-1][1]
        gate_x = snap((first + last_gate) / 2)
        for x0, x1 in row["gates"]:
            self.rect(layers.GATPOLY, x0, gate_y, x1, row["poly_bottom"])
        self.rect(layers.GATPOLY, first, gate_y - half_y, last_gate, gate_y + half_y)
        self.place("ContactArray", gate_x, gate_y, layers="cont_poly", rows=1, columns=1)
        self.pin(f"{entry['name']}_G", gate_x - half_x, gate_y - half_y, gate_x + half_x, gate_y + half_y)

        # body tie under the gate pin
        tie_x = snap((left + right - TIE_LENGTH) / 2)
        tie_y = snap(gate_y - half_y - BAR_SPACE - TIE_PIN - TIE_WIDTH)
        tie = "ptap" if kind == "nmos" else "ntap"
        self.place("WellTapStrip", tie_x, tie_y, type=tie, length=TIE_LENGTH, width=TIE_WIDTH,
                   contacts=TIE_CONTACTS, well=False)
        self.pin(bulk(entry), tie_x, tie_y - TIE_PIN, tie_x + TIE_LENGTH, tie_y + TIE_WIDTH + TIE_PIN)

        # pmos implant and well over the pads and the tie
        if kind == "pmos":
            top = max(high + geometry.PSD_ACTIV, w + geometry.PSD_GATE)
            bottom = min(low - geometry.PSD_ACTIV, -geometry.PSD_GATE)
            self.rect(layers.PSD, activ_left - geometry.PSD_ACTIV, bottom, activ_right + geometry.PSD_ACTIV, top)
            margin = geometry.NWELL_ACTIV
            self.rect(layers.NWELL, min(activ_left - margin, tie_x - geometry.NTAP_NWELL),
                      tie_y - geometry.NTAP_NWELL,
                      max(activ_right + margin, tie_x + TIE_LENGTH + geometry.NTAP_NWELL), high + margin)

    def array(self, entry):
        kind = entry["layers"]
        rules = layers.CUTS[kind]
        x0, y0, x1, y1 = geometry.contact_array(kind, entry["rows"], entry["columns"], rules)["box"]
        self.place("ContactArray", 0, 0, layers=kind, rows=entry["rows"], columns=entry["columns"])

        # landings big enough for the minimum areas, and a Metal1 port
        if kind != "via2":
            self.rect(rules["bottom"], x0 - LANDING, y0 - LANDING, x1 + LANDING, y1 + LANDING)
            self.pin(entry["name"], x0 - PIN_MARGIN, y0 - PIN_MARGIN, x1 + PIN_MARGIN, y1 + PIN_MARGIN)
            if kind == "via1":
                self.rect(layers.METAL2, x0 - LANDING, y0 - LANDING, x1 + LANDING, y1 + LANDING)
            return

        # a Via2 array reaches its Metal1 port through one Via1 beside it
        via1 = layers.CUTS["via1"]["size"]
        via_x = snap(x1 + LANDING + VIA1_STEP)
        self.rect(layers.METAL3, x0 - LANDING, y0 - LANDING, x1 + LANDING, y1 + LANDING)
        self.rect(layers.METAL2, x0 - LANDING, min(y0, -via1 / 2) - LANDING, via_x + via1 / 2 + LANDING,
                  max(y1, via1 / 2) + LANDING)
        self.place("ContactArray", via_x, 0, layers="via1", rows=1, columns=1)
        half = via1 / 2 + PIN_MARGIN
        self.pin(entry["name"], via_x - half, -half, via_x + half, half)

    def tie(self, entry):
        kind, length = entry["type"], entry["length"]
        strip = geometry.tap_strip(kind, length, entry["contacts"], TIE_WIDTH)
        self.place("WellTapStrip", 0, 0, type=kind, length=length, width=TIE_WIDTH, contacts=entry["contacts"],
                   well=True)
        first = strip["cuts"][0][0] - geometry.METAL1_ENDCAP
        last = strip["cuts"][-1][0] + geometry.CONT + geometry.METAL1_ENDCAP
        name = SUBSTRATE if kind == "ptap" else entry["name"]
        self.pin(name, first, -TIE_PIN, last, TIE_WIDTH + TIE_PIN)

    # assembly

    def build(self, entries):
        draw = {"MosRow": self.mos, "ContactArray": self.array, "WellTapStrip": self.tie}
        x = y = row_height = 0.0
        for entry in entries:
            self.cell = self.layout.create_cell(f"TILE_{entry['name']}")
            draw[entry["pcell"]](entry)
            bounds = self.cell.dbbox()
            if x > 0 and x + bounds.width() > ROW_WIDTH:
                x, y, row_height = 0.0, snap(y + row_height + GAP), 0.0
            shift = db.Trans(round(snap(x - bounds.left) / self.layout.dbu),
                                  round(snap(y - bounds.bottom) / self.layout.dbu))
            self.top.insert(db.CellInstArray(self.cell.cell_index(), shift))
            x = snap(x + bounds.width() + GAP)
            row_height = max(row_height, bounds.height())
        return self

    def write(self, path):
        write_flat(self.layout, self.top, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erva.pcells.sweep",
                                     description="Write the PCell sweep layout and its schematic.")
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--spice", type=Path, required=True)
    parser.add_argument("--bench", type=Path, help="also write the on/off bench deck")
    args = parser.parse_args(argv)
    words = sys.argv[1:] if argv is None else argv
    command = " ".join(["python -m erva.pcells.sweep"] + [shlex.quote(word) for word in words])
    try:
        entries = load()
    except SweepError as error:
        raise SystemExit(f"sweep: {error}")
    Layout().build(entries).write(args.gds)
    args.spice.parent.mkdir(parents=True, exist_ok=True)
    args.spice.write_text(schematic(entries, command))
    if args.bench:
        args.bench.parent.mkdir(parents=True, exist_ok=True)
        args.bench.write_text(bench(entries, command))


if __name__ == "__main__":
    main()
