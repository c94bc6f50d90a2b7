"""ErvaPrimitives: the PCell library that every Erva cell is drawn from.

In the KLayout GUI, run erva/pcells/klayout_library.py as a macro (see the README).
"""

import klayout.db as db

from erva import layers
from erva.pcells import geometry
from erva.pcells.geometry import ParameterError, snap

LIBRARY = "ErvaPrimitives"


def _snapped(name, value):
    # KLayout calls coerce before produce, so a garbled size must get its named ParameterError here
    return snap(geometry._number(name, value))


def _box(x0, y0, x1, y1, dbu):
    return db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu))


class _Primitive(db.PCellDeclarationHelper):

    def _shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*layer))

    def _rect(self, layer, x0, y0, x1, y1):
        self._shapes(layer).insert(_box(x0, y0, x1, y1, self.layout.dbu))


class MosRow(_Primitive):
    """A row of gates on one Activ strip, with shared source and drain."""

    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Device (nmos or pmos)", default="nmos", choices=[["nmos", "nmos"], ["pmos", "pmos"]])
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("w", self.TypeDouble, "Width per finger (um)", default=0.25)
        self.param("l", self.TypeDouble, "Length (um)", default=0.13)
        self.param("contacts", self.TypeInt, "Contacts per terminal", default=1)
        self.param("diffusion", self.TypeString, "Diffusions, c contacted, o open, s strap, left to right", default="")
        self.param("implant", self.TypeBoolean, "pSD around a pmos", default=True)
        self.param("well", self.TypeBoolean, "NWell around a pmos", default=True)

    def display_text_impl(self):
        return f"MosRow({self.type} {self.fingers}x W={self.w} L={self.l} {self.diffusion or 'all c'})"

    def coerce_parameters_impl(self):
        self.w = _snapped("w", self.w)
        self.l = _snapped("l", self.l)

    def produce_impl(self):
        row = geometry.mos_row(self.type, self.fingers, self.w, self.l, self.contacts, self.diffusion)
        draw_mos_row(self, row, self.implant, self.well)


def draw_mos_row(target, row, implant, well):
    w = row["w"]
    target._rect(layers.ACTIV, 0, 0, row["width"], w)
    for gate_x0, gate_x1 in row["gates"]:
        target._rect(layers.GATPOLY, gate_x0, row["poly_bottom"], gate_x1, row["poly_top"])
    low, high = 0.0, w
    for column in row["columns"]:
        if column["pad"]:
            target._rect(layers.ACTIV, column["pad_x0"], row["pad_bottom"], column["pad_x1"], row["pad_top"])
            low, high = min(low, row["pad_bottom"]), max(high, row["pad_top"])
        for cut_x, cut_y in column["cuts"]:
            target._rect(layers.CONT, cut_x, cut_y, cut_x + geometry.CONT, cut_y + geometry.CONT)
        if column["cuts"]:
            first, last = column["cuts"][0][1], column["cuts"][-1][1] + geometry.CONT
            target._rect(layers.METAL1, column["cut_x0"], first - geometry.METAL1_ENDCAP,
                         column["cut_x1"], last + geometry.METAL1_ENDCAP)
    if row["kind"] == "pmos":
        if implant:
            margin = geometry.PSD_ACTIV
            target._rect(layers.PSD, -margin, min(low - margin, -geometry.PSD_GATE),
                         row["width"] + margin, max(high + margin, w + geometry.PSD_GATE))
        if well:
            margin = geometry.NWELL_ACTIV
            target._rect(layers.NWELL, -margin, low - margin, row["width"] + margin, high + margin)


class ContactArray(_Primitive):
    """Cont, Via1 or Via2 cuts centred on the origin, with the kit's enclosures."""

    def __init__(self):
        super().__init__()
        choices = [[name, name] for name in layers.CUTS]
        self.param("layers", self.TypeString, "Layer pair", default="cont_activ", choices=choices)
        self.param("rows", self.TypeInt, "Rows", default=1)
        self.param("columns", self.TypeInt, "Columns", default=1)

    def display_text_impl(self):
        return f"ContactArray({self.layers} {self.rows}x{self.columns})"

    def produce_impl(self):
        if self.layers not in layers.CUTS:
            raise ParameterError(f"layers must be one of {', '.join(layers.CUTS)}, got {self.layers!r}")
        rules = layers.CUTS[self.layers]
        array = geometry.contact_array(self.layers, self.rows, self.columns, rules)
        size = rules["size"]
        for x, y in array["cuts"]:
            self._rect(rules["cut"], x, y, x + size, y + size)
        x0, y0, x1, y1 = array["box"]
        for layer, (ex, ey) in ((rules["bottom"], rules["bottom_enclosure"]), (rules["top"], rules["top_enclosure"])):
            self._rect(layer, x0 - ex, y0 - ey, x1 + ex, y1 + ey)


class WellTapStrip(_Primitive):
    """An ntap or ptap strip with its contacts and Metal1, origin at the lower left of its Activ."""

    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Tie (ntap or ptap)", default="ptap", choices=[["ntap", "ntap"], ["ptap", "ptap"]])
        self.param("length", self.TypeDouble, "Length (um)", default=1.0)
        self.param("width", self.TypeDouble, "Width (um)", default=0.30)
        self.param("contacts", self.TypeInt, "Contacts", default=2)
        self.param("well", self.TypeBoolean, "NWell around an ntap", default=True)

    def display_text_impl(self):
        return f"WellTapStrip({self.type} {self.length} um, {self.contacts} contacts)"

    def coerce_parameters_impl(self):
        self.length = _snapped("length", self.length)
        self.width = _snapped("width", self.width)

    def produce_impl(self):
        strip = geometry.tap_strip(self.type, self.length, self.contacts, self.width)
        draw_tap_strip(self, strip, self.well)


def draw_tap_strip(target, strip, well):
    length, width = strip["length"], strip["width"]
    target._rect(layers.ACTIV, 0, 0, length, width)
    for x, y in strip["cuts"]:
        target._rect(layers.CONT, x, y, x + geometry.CONT, y + geometry.CONT)
    if strip["cuts"]:
        first, last = strip["cuts"][0][0], strip["cuts"][-1][0] + geometry.CONT
        y = strip["cuts"][0][1]
        target._rect(layers.METAL1, first - geometry.METAL1_ENDCAP, y, last + geometry.METAL1_ENDCAP, y + geometry.CONT)
    if strip["kind"] == "ptap":
        margin = geometry.PTAP_PSD
        target._rect(layers.PSD, -margin, -margin, length + margin, width + margin)
    elif well:
        margin = geometry.NTAP_NWELL
        target._rect(layers.NWELL, -margin, -margin, length + margin, width + margin)


class Library(db.Library):

    def __init__(self):
        super().__init__()
        self.description = "Erva primitives for IHP SG13G2"
        self.layout().register_pcell("MosRow", MosRow())
        self.layout().register_pcell("ContactArray", ContactArray())
        self.layout().register_pcell("WellTapStrip", WellTapStrip())
        self.register(LIBRARY)


def register():
    """Register ErvaPrimitives once and return it."""
    library = db.Library.library_by_name(LIBRARY)
    return library if library is not None else Library()
