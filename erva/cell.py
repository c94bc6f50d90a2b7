"""Template parts shared by the cell layout scripts: outline, rails, wells, labels and GDS output."""

import argparse
from pathlib import Path

import klayout.db as db

from erva import layers, pcells, template
from erva.pcells import geometry
from erva.pcells.geometry import snap

DBU = 0.001


class Cell:
    """One row cell on the template, drawn in um."""

    def __init__(self, name, sites, table=None):
        self.table = table or template.load()
        self.name = name
        self.sites = sites
        self.width = snap(sites * self.table["site"]["width"])
        self.height = self.table["site"]["height"]
        pcells.register()
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)

    # drawing

    def rect(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
        box = db.Box(round(snap(x0) / DBU), round(snap(y0) / DBU), round(snap(x1) / DBU), round(snap(y1) / DBU))
        self.top.shapes(self.layout.layer(*layer)).insert(box)

    def polygon(self, layer, points):
        points = [db.Point(round(snap(x) / DBU), round(snap(y) / DBU)) for x, y in points]
        self.top.shapes(self.layout.layer(*layer)).insert(db.Polygon(points))

    def text(self, layer, name, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Text(name, round(snap(x) / DBU), round(snap(y) / DBU)))

    def place(self, pcell, x, y, **params):
        variant = self.layout.create_cell(pcell, pcells.LIBRARY, params)
        if variant is None:
            raise ValueError(f"{self.name}: PCell {pcell} not found in {pcells.LIBRARY}")
        # KLayout reports a PCell error on stderr and goes on with an empty variant
        if all(variant.shapes(layer).is_empty() for layer in self.layout.layer_indexes()):
            raise ValueError(f"{self.name}: PCell {pcell} drew nothing for {params}")
        transform = db.Trans(round(snap(x) / DBU), round(snap(y) / DBU))
        self.top.insert(db.CellInstArray(variant.cell_index(), transform))
        return variant

    def mos(self, x, y, **params):
        """Place a MosRow and return its geometry moved to (x, y)."""
        params.setdefault("implant", False)
        params.setdefault("well", False)
        self.place("MosRow", x, y, **params)
        row = geometry.mos_row(params["type"], params.get("fingers", 1), params["w"], params["l"],
                               params.get("contacts", 1), params.get("diffusion", ""))
        return moved(row, x, y)

    def pmos_y(self, row, lowest):
        """The lowest strip y at or above lowest whose flared pads still keep NW.c to the NWell edge."""
        least = self.table["devices"]["pmos_activ_min_y"] - row["pad_bottom"]
        return snap(max(lowest, least))

    def contact(self, kind, x, y, rows=1, columns=1):
        self.place("ContactArray", x, y, layers=kind, rows=rows, columns=columns)

    # template

    def outline(self):
        self.rect(layers.PR_BOUNDARY, 0, 0, self.width, self.height)

    def rails(self, vnw=True):
        for name, rail in self.table["rails"].items():
            if name == "VNW" and not vnw:
                continue
            half = rail["width"] / 2
            self.pin(name, 0, rail["center"] - half, self.width, rail["center"] + half)

    def well(self):
        nwell = self.table["nwell"]
        x0, x1 = -nwell["side_overhang"], self.width + nwell["side_overhang"]
        y0, y1 = nwell["bottom"], self.height + nwell["top_overhang"]
        self.rect(layers.NWELL, x0, y0, x1, y1)
        self.rect(layers.NWELL_PIN, x0, y0, x1, y1)
        self.text(layers.NWELL_PIN, "VNW", self.width / 2, (y0 + self.height) / 2)

    def implant(self):
        psd = self.table["psd"]
        self.rect(layers.PSD, -psd["side_overhang"], psd["bottom"],
                  self.width + psd["side_overhang"], self.height + psd["top_overhang"])

    def pin(self, name, x0, y0, x1, y1):
        self.rect(layers.METAL1, x0, y0, x1, y1)
        self.rect(layers.METAL1_PIN, x0, y0, x1, y1)
        self.text(layers.METAL1_TEXT, name, (x0 + x1) / 2, (y0 + y1) / 2)

    def vdd_tie(self, x):
        """Contact a P+ source strap at column centre x in the VDD band and join it to the rail."""
        band_low, band_high = self.table["contacts"]["vdd_band"]
        rail = self.table["rails"]["VDD"]
        cut_top = snap(band_high - geometry.CONT_ACTIV)
        self.contact_column(x, cut_top - geometry.CONT, band_high, rail["center"] - rail["width"] / 2, up=True)
        return snap(band_high - 2 * geometry.CONT_ACTIV - geometry.CONT)

    def vss_tie(self, x):
        """Contact an N+ source strap at column centre x in the VSS band and join it to the rail."""
        band_low, band_high = self.table["contacts"]["vss_band"]
        rail = self.table["rails"]["VSS"]
        cut_bottom = snap(band_low + geometry.CONT_ACTIV)
        self.contact_column(x, cut_bottom, band_low, rail["center"] + rail["width"] / 2, up=False)
        return snap(band_low + 2 * geometry.CONT_ACTIV + geometry.CONT)

    def contact_column(self, x, cut_bottom, activ_edge, rail_edge, up):
        half = geometry.CONT / 2
        pad = half + geometry.CONT_ACTIV
        self.rect(layers.CONT, x - half, cut_bottom, x + half, cut_bottom + geometry.CONT)
        low, high = cut_bottom - geometry.CONT_ACTIV, cut_bottom + geometry.CONT + geometry.CONT_ACTIV
        self.rect(layers.ACTIV, x - pad, low, x + pad, high)
        if up:
            self.rect(layers.METAL1, x - half, cut_bottom - geometry.METAL1_ENDCAP, x + half, rail_edge)
        else:
            self.rect(layers.METAL1, x - half, rail_edge, x + half, cut_bottom + geometry.CONT + geometry.METAL1_ENDCAP)

    # output

    def write(self, path):
        write_flat(self.layout, self.top, path)


def write_flat(layout, top, path):
    """Flatten the PCell variants into the top cell and write it alone, with no context info."""
    top.flatten(True)
    layout.cleanup()
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]:
        layout.delete_cell(index)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.select_cell(top.cell_index())
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)


def moved(row, x, y):
    """A MosRow geometry shifted to absolute um."""
    shifted = dict(row)
    shifted["x"], shifted["y"] = x, y
    shifted["gates"] = [(snap(a + x), snap(b + x)) for a, b in row["gates"]]
    columns = []
    for column in row["columns"]:
        column = dict(column)
        for key in ("x0", "x1", "cut_x0", "cut_x1", "pad_x0", "pad_x1"):
            if key in column:
                column[key] = snap(column[key] + x)
        column["cuts"] = [(snap(cx + x), snap(cy + y)) for cx, cy in column["cuts"]]
        if column["cuts"]:
            column["cut_y0"] = column["cuts"][0][1]
            column["cut_y1"] = snap(column["cuts"][-1][1] + geometry.CONT)
        columns.append(column)
    shifted["columns"] = columns
    for key in ("pad_bottom", "pad_top", "poly_bottom", "poly_top"):
        shifted[key] = snap(row[key] + y)
    shifted["y0"], shifted["y1"] = y, snap(y + row["w"])
    shifted["x0"], shifted["x1"] = x, snap(x + row["width"])
    return shifted


def main(build):
    """Command line of a cell script: CELL.py OUTPUT.gds."""
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    args = parser.parse_args()
    cell = build()
    cell.write(args.gds)
