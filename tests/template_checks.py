"""Checks of a drawn cell's GDS against template.toml, shared by the template and LEF tests."""

from pathlib import Path

import klayout.db as db

from erva import layers, template

POWER = ("VDD", "VDDH", "VNW", "VSS")
NAMES = {
    layers.ACTIV: "Activ",
    layers.GATPOLY: "GatPoly",
    layers.METAL1: "Metal1",
    layers.METAL1_PIN: "Metal1.pin",
    layers.METAL1_TEXT: "Metal1.text",
    layers.NWELL: "NWell",
    layers.NWELL_PIN: "NWell.pin",
    layers.PSD: "pSD",
    layers.VIA1: "Via1",
    layers.PR_BOUNDARY: "prBoundary",
}
EDGE_LAYERS = ((layers.ACTIV, "activ"), (layers.GATPOLY, "gatpoly"), (layers.METAL1, "metal1"))


class LayoutError(Exception):
    pass


def layer_name(layer):
    return f"{NAMES.get(layer, 'layer')} ({layer[0]}/{layer[1]})"


class Drawn:
    """One cell read from GDS, in database units."""

    def __init__(self, path):
        self.path = Path(path)
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise LayoutError(f"{path}: not a readable GDS ({error})") from None
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
        self.layout = layout
        self.top = tops[0]
        self.name = self.top.name
        self.dbu = layout.dbu

    def units(self, microns):
        return round(microns / self.dbu)

    def microns(self, units):
        return round(units * self.dbu, 4)

    def box(self, x0, y0, x1, y1):
        return db.Box(self.units(x0), self.units(y0), self.units(x1), self.units(y1))

    def show(self, box):
        return f"({self.microns(box.left)}, {self.microns(box.bottom)}; {self.microns(box.right)}, {self.microns(box.top)})"

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def required(self, layer):
        region = self.region(layer)
        if region.is_empty():
            raise LayoutError(f"{self.name}: no shapes on {layer_name(layer)}")
        return region

    def texts(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        return [(text.string, text.position()) for text in db.Texts(self.top.begin_shapes_rec(index)).each()]

    def outline(self):
        boundary = list(self.required(layers.PR_BOUNDARY).each())
        if len(boundary) != 1 or not boundary[0].is_box():
            raise LayoutError(f"{self.name}: {layer_name(layers.PR_BOUNDARY)} is not one rectangle")
        return boundary[0].bbox()

    def pin(self, name):
        """Metal1 pin shapes that carry the label name, merged."""
        shapes = self.region(layers.METAL1_PIN)
        points = [point for text, point in self.texts(layers.METAL1_TEXT) if text == name]
        return db.Region([polygon for polygon in shapes.each() if any(polygon.inside(point) for point in points)])


def inside(region, point):
    return any(polygon.inside(point) for polygon in region.each())


def rail_box(drawn, rail, outline):
    half = rail["width"] / 2
    return db.Box(outline.left, drawn.units(rail["center"] - half), outline.right, drawn.units(rail["center"] + half))


def full_width_bands(metal, outline):
    """Spans of y over which metal covers the outline from side edge to side edge."""
    levels = sorted({edge.p1.y for edge in metal.edges().each()} | {edge.p2.y for edge in metal.edges().each()})
    bands = []
    for low, high in zip(levels, levels[1:]):
        strip = db.Region(db.Box(outline.left, low, outline.right, high))
        if not (strip - metal).is_empty():
            continue
        if bands and bands[-1][1] == low:
            bands[-1] = (bands[-1][0], high)
        else:
            bands.append((low, high))
    return bands


def exact(drawn, region, expected, what):
    if (region ^ db.Region(expected)).is_empty():
        return []
    found = ", ".join(drawn.show(polygon.bbox()) for polygon in region.each())
    return [f"{drawn.name}: {what} should be exactly {drawn.show(expected)} um, found {found}"]


# outline

def check_outline(drawn, table):
    site = table["site"]
    box = drawn.outline()
    site_width, site_height = drawn.units(site["width"]), drawn.units(site["height"])
    problems = []
    if (box.left, box.bottom) != (0, 0):
        problems.append(f"{drawn.name}: outline starts at {drawn.show(box)}, not at the origin")
    if box.width() <= 0 or box.width() % site_width:
        problems.append(f"{drawn.name}: outline is {drawn.microns(box.width())} um wide, "
                        f"not a whole number of {site['width']} um sites")
    if box.height() != site_height:
        problems.append(f"{drawn.name}: outline is {drawn.microns(box.height())} um high, not one site ({site['height']} um)")
    return problems


# rails and wells

def check_rails(drawn, table):
    outline = drawn.outline()
    metal = drawn.required(layers.METAL1)
    bands = full_width_bands(metal, outline)
    labels = drawn.texts(layers.METAL1_TEXT)
    problems = []
    for name, rail in table["rails"].items():
        if rail["layer"] != "Metal1":
            problems.append(f"{drawn.name}: template puts rail {name} on {rail['layer']}, which this check does not read")
            continue
        box = rail_box(drawn, rail, outline)
        if (box.bottom, box.top) not in bands:
            found = ", ".join(f"{drawn.microns(low)} to {drawn.microns(high)}" for low, high in bands) or "none"
            problems.append(f"{drawn.name}: rail {name} should cover the full width from y = {drawn.microns(box.bottom)} "
                            f"to {drawn.microns(box.top)} um; full-width Metal1 spans y = {found}")
        if not any(text == name and box.contains(point) for text, point in labels):
            problems.append(f"{drawn.name}: no {name} label on {layer_name(layers.METAL1_TEXT)} inside rail {name}")
    return problems


def check_nwell(drawn, table):
    outline = drawn.outline()
    nwell = table["nwell"]
    expected = drawn.box(-nwell["side_overhang"], nwell["bottom"],
                         drawn.microns(outline.right) + nwell["side_overhang"],
                         drawn.microns(outline.top) + nwell["top_overhang"])
    region = drawn.required(layers.NWELL)
    problems = exact(drawn, region, expected, "NWell")
    pin = drawn.required(layers.NWELL_PIN)
    if not any(text == "VNW" and inside(pin, point) and inside(region, point)
               for text, point in drawn.texts(layers.NWELL_PIN)):
        problems.append(f"{drawn.name}: no VNW label on {layer_name(layers.NWELL_PIN)} inside the NWell")
    return problems


def check_psd(drawn, table):
    outline = drawn.outline()
    psd = table["psd"]
    expected = drawn.box(-psd["side_overhang"], psd["bottom"],
                         drawn.microns(outline.right) + psd["side_overhang"],
                         drawn.microns(outline.top) + psd["top_overhang"])
    return exact(drawn, drawn.required(layers.PSD), expected, "pSD")


def check_tap_psd(drawn, table):
    outline = drawn.outline()
    psd = table["psd"]
    top = drawn.microns(outline.top) + psd["top_overhang"]
    band = drawn.box(-psd["side_overhang"], top - psd["tap_band"], drawn.microns(outline.right) + psd["side_overhang"], top)
    inset = drawn.units(psd["tap_inset"])
    region = drawn.required(layers.PSD)
    upper = db.Region([polygon for polygon in region.each() if not (db.Region(polygon) & db.Region(band)).is_empty()])
    problems = exact(drawn, upper, band, "the pSD band along the top edge")
    ptaps = [polygon.bbox() for polygon in region.each() if (db.Region(polygon) & db.Region(band)).is_empty()]
    if not ptaps:
        problems.append(f"{drawn.name}: no ptap pSD apart from the top band")
    for box in ptaps:
        margin = min(box.left - outline.left, outline.right - box.right, box.bottom - outline.bottom, outline.top - box.top)
        if margin < inset:
            problems.append(f"{drawn.name}: ptap pSD at {drawn.show(box)} um comes {drawn.microns(margin)} um from an edge, "
                            f"closer than {psd['tap_inset']} um")
    return problems


# shapes near the edges

def check_side_edges(drawn, table):
    outline = drawn.outline()
    rails = db.Region([rail_box(drawn, rail, outline) for rail in table["rails"].values()])
    problems = []
    for layer, key in EDGE_LAYERS:
        region = drawn.region(layer)
        if layer == layers.METAL1:
            region = region - rails
        margin = drawn.units(table["edges"][key])
        for polygon in region.each():
            box = polygon.bbox()
            gap = min(box.left - outline.left, outline.right - box.right)
            if gap < margin:
                problems.append(f"{drawn.name}: {NAMES[layer]} at {drawn.show(box)} um keeps {drawn.microns(gap)} um "
                                f"from a side edge, less than {table['edges'][key]} um")
    return problems


def check_activ_ends(drawn, table):
    outline = drawn.outline()
    margin = drawn.units(table["contacts"]["edge_activ"])
    psd = drawn.region(layers.PSD)
    problems = []
    for polygon in drawn.region(layers.ACTIV).each():
        box = polygon.bbox()
        kind = "Activ" if (db.Region(polygon) & psd).is_empty() else "P+ Activ"
        if outline.top - box.top < margin:
            problems.append(f"{drawn.name}: {kind} at {drawn.show(box)} um ends {drawn.microns(outline.top - box.top)} um "
                            f"below the top edge, less than {table['contacts']['edge_activ']} um")
        if box.bottom - outline.bottom < margin:
            problems.append(f"{drawn.name}: {kind} at {drawn.show(box)} um starts {drawn.microns(box.bottom - outline.bottom)} um "
                            f"above the bottom edge, less than {table['contacts']['edge_activ']} um")
    return problems


# signal pins

def holds_via(drawn, region, x, y):
    """A Via1 cut centred on (x, y) fits in region with its Metal1 enclosure, in either orientation."""
    rules = layers.CUTS["via1"]
    half = drawn.units(rules["size"]) // 2
    side, end = (drawn.units(value) for value in rules["bottom_enclosure"])
    for across, along in ((side, end), (end, side)):
        window = db.Region(db.Box(x - half - across, y - half - along, x + half + across, y + half + along))
        if (window - region).is_empty():
            return True
    return False


def crossings(drawn, table, box):
    tracks, pins = table["tracks"], table["pins"]
    pitch, offset = drawn.units(tracks["vertical_pitch"]), drawn.units(tracks["vertical_offset"])
    first, last = -((offset - box.left) // pitch), (box.right - offset) // pitch
    columns = [offset + k * pitch for k in range(first, last + 1)]
    rows = [drawn.units(template.horizontal_track(j, table)) for j in range(pins["first_track"], pins["last_track"] + 1)]
    return [(x, y) for x in columns for y in rows if box.bottom <= y <= box.top]


def check_pins(drawn, table):
    pins = table["pins"]
    if pins["layer"] != "Metal1":
        return [f"{drawn.name}: template puts pins on {pins['layer']}, which this check does not read"]
    low = drawn.units(template.horizontal_track(pins["first_track"], table))
    high = drawn.units(template.horizontal_track(pins["last_track"], table))
    metal = drawn.region(layers.METAL1)
    problems = []
    for name, point in drawn.texts(layers.METAL1_TEXT):
        if name in POWER:
            continue
        pin = drawn.pin(name)
        if pin.is_empty():
            problems.append(f"{drawn.name}: label {name} at ({drawn.microns(point.x)}, {drawn.microns(point.y)}) "
                            f"is on no {layer_name(layers.METAL1_PIN)} shape")
            continue
        box = pin.bbox()
        if box.bottom < low or box.top > high:
            problems.append(f"{drawn.name}: pin {name} spans y = {drawn.microns(box.bottom)} to {drawn.microns(box.top)} um, "
                            f"outside tracks {pins['first_track']} to {pins['last_track']} "
                            f"(y = {drawn.microns(low)} to {drawn.microns(high)} um)")
        if not (pin - metal).is_empty():
            problems.append(f"{drawn.name}: pin {name} has {layer_name(layers.METAL1_PIN)} off Metal1")
        if not any(holds_via(drawn, pin & metal, x, y) for x, y in crossings(drawn, table, box)):
            problems.append(f"{drawn.name}: pin {name} at {drawn.show(box)} um holds no Via1 cut with its Metal1 "
                            f"enclosure centred on a track crossing")
    return problems


def check_vnw_rail_clear(drawn, table):
    outline = drawn.outline()
    rail = rail_box(drawn, table["rails"]["VNW"], outline)
    metal = drawn.required(layers.METAL1)
    extent = metal.bbox() + outline
    band = db.Region(db.Box(extent.left - 1, rail.bottom, extent.right + 1, rail.top))
    problems = []
    for polygon in metal.each():
        piece = db.Region(polygon)
        if (piece & band).is_empty() or (piece ^ db.Region(rail)).is_empty():
            continue
        extra = (piece - db.Region(rail)).bbox()
        problems.append(f"{drawn.name}: Metal1 at {drawn.show(extra)} um runs into the VNW rail's span "
                        f"y = {drawn.microns(rail.bottom)} to {drawn.microns(rail.top)} um")
    return problems
