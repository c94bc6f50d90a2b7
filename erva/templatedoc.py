"""Writes doc/template.md from template.toml, or checks that the committed page is current."""

import argparse
import difflib
import sys
from pathlib import Path

from erva import template

NUMBER = "number"
INTEGER = "integer"
BAND = "band"

RAIL = {"layer": str, "center": NUMBER, "width": NUMBER}

SCHEMA = {
    "site": {"name": str, "width": NUMBER, "height": NUMBER, "class": str, "symmetry": str},
    "tracks": {"horizontal_pitch": NUMBER, "horizontal_offset": NUMBER,
               "vertical_pitch": NUMBER, "vertical_offset": NUMBER},
    "rails.VSS": RAIL,
    "rails.VDD": RAIL,
    "rails.VNW": RAIL,
    "contacts": {"vdd_band": BAND, "vss_band": BAND, "edge_activ": NUMBER},
    "nwell": {"bottom": NUMBER, "top_overhang": NUMBER, "side_overhang": NUMBER},
    "psd": {"bottom": NUMBER, "top_overhang": NUMBER, "side_overhang": NUMBER,
            "tap_inset": NUMBER, "tap_band": NUMBER},
    "devices": {"pmos_activ_min_y": NUMBER, "nmos_activ_max_y": NUMBER},
    "pins": {"layer": str, "first_track": INTEGER, "last_track": INTEGER},
    "edges": {"rule": str},
    "taps": {"cell": str, "distance": NUMBER, "row_ends": bool, "latchup_max": NUMBER},
}

# spacing rule that each side-edge keep-off is half of
EDGE_RULES = {"activ": ("Activ", "Act.b"), "gatpoly": ("GatPoly", "Gat.b"), "metal1": ("Metal1", "M1.b")}

RAIL_ROLES = {"VSS": "ground and substrate", "VDD": "supply", "VNW": "NWell bias of every PMOS"}


class TemplateError(Exception):
    pass


def fmt(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return f"{round(value, 4):g}"
    if isinstance(value, list):
        return ", ".join(fmt(item) for item in value)
    return str(value)


# validation

def _type_ok(kind, value):
    is_number = isinstance(value, (int, float)) and not isinstance(value, bool)
    if kind == NUMBER:
        return is_number
    if kind == INTEGER:
        return isinstance(value, int) and not isinstance(value, bool)
    if kind == BAND:
        return isinstance(value, list) and len(value) == 2 and all(_type_ok(NUMBER, item) for item in value)
    return isinstance(value, kind)


def _type_name(kind):
    return {NUMBER: "a number", INTEGER: "an integer", BAND: "a list of two numbers",
            str: "a string", bool: "true or false"}[kind]


def validate(table, source="template.toml"):
    for section, keys in SCHEMA.items():
        node = table
        for part in section.split("."):
            if not isinstance(node, dict) or part not in node:
                raise TemplateError(f"{source} has no [{section}] table")
            node = node[part]
        if not isinstance(node, dict):
            raise TemplateError(f"{source}: {section} must be a table")
        for key, kind in keys.items():
            if key not in node:
                raise TemplateError(f"{source}: [{section}] has no key {key} ({section}.{key})")
            if not _type_ok(kind, node[key]):
                raise TemplateError(f"{source}: {section}.{key} must be {_type_name(kind)}, "
                                    f"not {node[key]!r}")

    # every extra rail and edge keep-off is drawn in a table, so it must look like its neighbours
    for name, rail in table["rails"].items():
        for key, kind in RAIL.items():
            if not isinstance(rail, dict) or key not in rail or not _type_ok(kind, rail[key]):
                raise TemplateError(f"{source}: rails.{name}.{key} is missing or not {_type_name(kind)}")
    for key, value in table["edges"].items():
        if key != "rule" and not _type_ok(NUMBER, value):
            raise TemplateError(f"{source}: edges.{key} must be {_type_name(NUMBER)}, not {value!r}")
    return table


def leaves(table, prefix=""):
    for key, value in table.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            yield from leaves(value, name + ".")
        else:
            yield name, value


# page

class Page:
    def __init__(self, table):
        self.table = table
        self.used = set()
        self.lines = []

    def value(self, dotted):
        node = self.table
        for part in dotted.split("."):
            node = node[part]
        self.used.add(dotted)
        return node

    def show(self, dotted):
        return fmt(self.value(dotted))

    def heading(self, text, level=2):
        self.lines += ["#" * level + " " + text, ""]

    def paragraph(self, *sentences):
        self.lines += [" ".join(sentence for sentence in sentences if sentence), ""]

    def grid(self, header, rows):
        self.lines.append("| " + " | ".join(header) + " |")
        self.lines.append("|" + "---|" * len(header))
        for row in rows:
            self.lines.append("| " + " | ".join(row) + " |")
        self.lines.append("")

    def keyed(self, header, rows):
        """Rows whose first cell is a template key, shown as code and marked as used."""
        out = []
        for key, *rest in rows:
            out.append([f"`{key}`", self.show(key), *rest])
        self.grid(header, out)

    def text(self):
        return "\n".join(self.lines).rstrip("\n") + "\n"


def track_of(table, y):
    tracks = table["tracks"]
    index = (y - tracks["horizontal_offset"]) / tracks["horizontal_pitch"]
    if abs(index - round(index)) < 1e-6:
        return int(round(index))
    return None


def track_label(table, y):
    index = track_of(table, y)
    return f"track {index}" if index is not None else "off the track grid"


def render(table, header, source="template.toml"):
    validate(table, source)
    page = Page(table)
    get = page.value
    show = page.show

    height = get("site.height")
    width = get("site.width")
    h_pitch = get("tracks.horizontal_pitch")
    edge = get("contacts.edge_activ")

    page.lines += [header, ""]
    page.heading("Cell template", 1)
    page.paragraph(
        f"Every Erva row cell is drawn on one site, {show('site.name')}, and shares its rails, wells and edge rules with",
        "every other row cell, so any two cells abut in a row and any two rows abut across a rail.",
        "Unlike the kit's own cells, the PMOS NWell is not tied to VDD.",
        "It sits on a third rail, VNW, which equals VDD while the logic runs and is raised above VDD in standby",
        "to reverse-bias the PMOS and cut their leakage.",
        "Functional cells have no well ties, and a tap cell placed by the block flow joins the wells to their rails.",
    )
    page.paragraph(
        "Every length below is in um, and every value is read from `template.toml` at the root of the repository,",
        "which the layout scripts, the LEF site and the ORFS platform read too.",
        "To change a value, edit the table and regenerate this page.",
    )

    # site and tracks
    page.heading("Site")
    page.keyed(["key", "value"], [["site.name"], ["site.width"], ["site.height"], ["site.class"], ["site.symmetry"]])
    page.paragraph(
        f"The site is {fmt(width)} um wide and {fmt(height)} um tall, and every row cell is a whole number of sites wide.",
        f"Symmetry {show('site.symmetry')} lets the placer mirror a cell left to right.",
        "Every other row is flipped upside down, so two rows share the rail on their common edge,",
        "and every rule across a top or bottom edge is met against a mirror image of the cell's own shapes.",
    )

    page.heading("Routing tracks")
    page.grid(["direction", "layers", "pitch", "offset", "position"], [
        ["horizontal", "Metal1, Metal3, Metal5", show("tracks.horizontal_pitch"), show("tracks.horizontal_offset"),
         f"y = {show('tracks.horizontal_offset')} + {show('tracks.horizontal_pitch')} k"],
        ["vertical", "Metal2, Metal4", show("tracks.vertical_pitch"), show("tracks.vertical_offset"),
         f"x = {show('tracks.vertical_offset')} + {show('tracks.vertical_pitch')} k"],
    ])
    page.paragraph(
        f"The cell height spans {fmt(height / h_pitch)} horizontal track pitches.",
        "Tracks are numbered upward from the bottom edge, and the tables below give the track of each rail",
        "and of the pin range.",
    )

    # rails
    page.heading("Rails")
    rows = []
    for name, rail in table["rails"].items():
        key = f"rails.{name}"
        half = rail["width"] / 2
        rows.append([name, RAIL_ROLES.get(name, ""), show(f"{key}.layer"), show(f"{key}.center"), show(f"{key}.width"),
                     f"{fmt(rail['center'] - half)} to {fmt(rail['center'] + half)}",
                     track_label(table, rail["center"])])
    page.grid(["net", "use", "layer", "centre y", "width", "spans y", "track"], rows)

    vnw = table["rails"]["VNW"]
    vnw_top = vnw["center"] + vnw["width"] / 2
    band_low, band_high = get("contacts.vdd_band")
    above = vnw["center"] + h_pitch
    page.paragraph(
        "All rails run the full width of the cell, to both side edges, so they join when cells abut.",
        f"VSS is centred on y = {show('rails.VSS.center')} and VDD on y = {show('rails.VDD.center')},",
        "the bottom and top edges, and each is shared with the flipped row beyond it.",
    )
    page.paragraph(
        f"The VNW rail is {show('rails.VNW.width')} um wide, the narrowest Metal1 that holds a Via1 with its V1.c",
        "enclosure, so the block's VNW power grid can land on it with vias.",
        f"It sits on {track_label(table, vnw['center'])} and not one track higher (y = {fmt(above)}),",
        f"where its lower edge would be at y = {fmt(above - vnw['width'] / 2)},",
        "and the Metal1 that lands on contacts just below the VDD rail would come closer to it than M1.b allows.",
        f"Where it is, the rail ends at y = {fmt(vnw_top)}, {fmt(band_low - vnw_top)} um below the VDD contact band.",
        "No Metal1 crosses the VNW rail.",
        "PMOS sources reach VDD through P+ Activ that passes under the rail and is contacted in the band above it,",
        "and PMOS drain contacts stay below the rail.",
    )

    # contact bands
    page.heading("Contact bands")
    vss_low, vss_high = get("contacts.vss_band")
    page.grid(["band", "key", "from y", "to y", "holds"], [
        ["VDD", "`contacts.vdd_band`", fmt(band_low), fmt(band_high), "P+ Activ of the PMOS sources, contacted to VDD"],
        ["VSS", "`contacts.vss_band`", fmt(vss_low), fmt(vss_high), "N+ Activ of the NMOS sources, contacted to VSS"],
    ])
    page.keyed(["key", "value", "meaning"], [
        ["contacts.edge_activ", "distance from Activ to the top, bottom and side edges"],
    ])
    page.paragraph(
        "The source contacts of each cell go in these two bands.",
        "Metal1 may widen the VDD rail down to its contacts, and the VSS rail covers the contacts of the VSS band.",
        f"Both bands stop {fmt(edge)} um short of the cell edge (VDD band to y = {fmt(band_high)},",
        f"VSS band from y = {fmt(vss_low)}).",
        "The flipped row across the edge stops its Activ at the same distance,",
        f"so the two keep {fmt(2 * edge)} um between them, the Act.b spacing.",
    )

    # wells and implant
    nwell_bottom = get("nwell.bottom")
    nwell_top = get("nwell.top_overhang")
    nwell_side = get("nwell.side_overhang")
    psd_top = get("psd.top_overhang")
    psd_side = get("psd.side_overhang")
    pmos_min = get("devices.pmos_activ_min_y")
    nmos_max = get("devices.nmos_activ_max_y")

    page.heading("NWell and pSD")
    page.keyed(["key", "value", "meaning"], [
        ["nwell.bottom", "lower edge of the NWell"],
        ["nwell.top_overhang", "NWell above the top edge"],
        ["nwell.side_overhang", "NWell past each side edge"],
        ["devices.pmos_activ_min_y", "lowest PMOS Activ"],
        ["devices.nmos_activ_max_y", "highest NMOS Activ"],
        ["psd.bottom", "lower edge of the pSD"],
        ["psd.top_overhang", "pSD above the top edge"],
        ["psd.side_overhang", "pSD past each side edge"],
        ["psd.tap_inset", "distance from a ptap's pSD to every edge of its cell"],
        ["psd.tap_band", "height of the pSD band under the top edge of a tap cell"],
    ])
    page.paragraph(
        f"The NWell covers the upper part of the cell, from y = {fmt(nwell_bottom)} to {fmt(nwell_top)} um",
        f"above the top edge and {fmt(nwell_side)} um past each side edge, as the kit's own cells draw it.",
        f"P+ Activ that stops {fmt(edge)} um short of the top or a side edge is then",
        f"{fmt(nwell_top + edge)} um (top) and {fmt(nwell_side + edge)} um (side) inside the well, which meets NW.c.",
        "NWells of abutting cells, and of the flipped row across VDD, overlap.",
        "This is allowed because they are all on VNW.",
    )
    page.paragraph(
        f"PMOS Activ starts at y = {fmt(pmos_min)} or higher, {fmt(pmos_min - nwell_bottom)} um above the NWell edge",
        f"(NW.c), and NMOS Activ ends at y = {fmt(nmos_max)} or lower,",
        f"{fmt(nwell_bottom - nmos_max)} um below it (NW.d).",
    )
    page.paragraph(
        f"The pSD starts at y = {show('psd.bottom')} and covers the NWell part of the cell.",
        f"It reaches {fmt(psd_top)} um above the top edge and {fmt(psd_side)} um past each side edge,",
        f"so P+ Activ {fmt(edge)} um inside an edge is enclosed by {fmt(psd_top + edge)} um at the top",
        f"and {fmt(psd_side + edge)} um at the sides (pSD.c).",
        "The side overhang is kept short because a tap cell's ntap is N+ Activ in the same NWell.",
        f"A neighbour's pSD reaching {fmt(psd_side)} um into a tap cell stays {fmt(edge - psd_side)} um",
        "from the ntap Activ, which also stops short of the edge by the Activ keep-off (pSD.d1).",
    )
    inset = get("psd.tap_inset")
    page.paragraph(
        f"{show('taps.cell')} differs in two ways.",
        f"Its ptap near the VSS edge has its own pSD, kept {fmt(inset)} um from every edge of the cell,",
        "half of pSD.b.",
        "Two ptaps facing each other across the VSS edge of a flipped row, or standing side by side,",
        f"are then {fmt(2 * inset)} um apart.",
        "Its NWell part holds no PMOS and so needs no pSD, but a pSD band",
        f"{show('psd.tap_band')} um tall (the pSD.a minimum width) still runs under its top edge,",
        "so the pSD along the VDD edge stays one unbroken band across the tap.",
    )

    # pins
    first = get("pins.first_track")
    last = get("pins.last_track")
    page.heading("Pins")
    page.keyed(["key", "value"], [["pins.layer"], ["pins.first_track"], ["pins.last_track"]])
    page.paragraph(
        f"Signal pins are drawn on {show('pins.layer')} only, within horizontal tracks {fmt(first)} to {fmt(last)}",
        f"(y = {fmt(template.horizontal_track(first, table))} to {fmt(template.horizontal_track(last, table))}).",
        "Every pin covers at least one crossing of a horizontal and a vertical track,",
        "so the router can reach it from Metal2.",
        "The tracks above the pin range hold the VNW rail and the VDD contacts,",
        "and the bottom track is the VSS rail.",
    )

    # side edges
    page.heading("Side edges")
    rows = []
    for key, value in table["edges"].items():
        if key == "rule":
            continue
        layer, rule = EDGE_RULES.get(key, (key, ""))
        rows.append([f"`edges.{key}`", show(f"edges.{key}"), layer, rule, fmt(2 * value)])
    page.keyed(["key", "value"], [["edges.rule"]])
    page.grid(["key", "keep-off", "layer", "spacing rule", "spacing to a neighbour"], rows)
    page.paragraph(
        "The rails, the NWell and the pSD run to the side edges or past them.",
        "Every other shape keeps half its spacing rule from a side edge,",
        "so any two cells can abut in either orientation and still meet the rule between them.",
        f"For example, Activ stops {show('edges.activ')} um inside the edge,",
        f"and the Activ of two abutting cells is {fmt(2 * get('edges.activ'))} um apart.",
    )

    # taps
    distance = get("taps.distance")
    latchup = get("taps.latchup_max")
    cell = show("taps.cell")
    page.heading("Taps")
    page.keyed(["key", "value"], [["taps.cell"], ["taps.distance"], ["taps.row_ends"], ["taps.latchup_max"]])
    page.paragraph(
        f"{cell} ties the NWell to VNW through an ntap under the VNW rail",
        "and the substrate to VSS through a ptap at the VSS rail.",
        f"The block flow places it with `tapcell -distance {fmt(distance)}`,",
        f"which puts a {cell} every {fmt(2 * distance)} um along a row and staggers the taps between rows.",
    )
    if get("taps.row_ends"):
        page.paragraph(
            f"A {cell} also goes at both ends of every row segment, beside macros too,",
            "because the staggered pattern alone leaves the start of a row and short rows beside a macro",
            "too far from a tie, and a segment with no tap at all would leave its NWell floating.",
        )
    else:
        page.paragraph(f"No {cell} is added at the ends of a row segment.")
    page.paragraph(
        f"Every Activ must be within {fmt(latchup)} um of a tie:",
        "LU.a for P+ Activ in the NWell to an NWell tie, and LU.b for N+ Activ in the substrate to a substrate tie.",
        "Both are checked by the kit's DRC deck on the routed block, because a tap's reach",
        "only shows once the rows are placed.",
    )

    # anything the page does not describe yet
    extra = [(key, value) for key, value in leaves(table) if key not in page.used]
    if extra:
        page.heading("Other values")
        page.paragraph("These keys of the table are not described above yet.")
        page.grid(["key", "value"], [[f"`{key}`", fmt(value)] for key, value in extra])

    return page.text()


# command line

def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(template.ROOT))
    except ValueError:
        return str(path)


def command(out, source):
    line = f"python -m erva.templatedoc {shown(out)}"
    if source:
        line += f" --template {shown(source)}"
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erva.templatedoc", description="write doc/template.md")
    parser.add_argument("out", help="page to write, normally doc/template.md")
    parser.add_argument("--template", help="template table (default: template.toml at the root)")
    parser.add_argument("--check", action="store_true", help="exit 1 if the page differs from what would be written")
    args = parser.parse_args(argv)

    source = Path(args.template) if args.template else None
    table = template.load(source)
    name = shown(source) if source else "template.toml"
    header = f"<!-- generated by {command(args.out, source)} from {name}; do not edit -->"
    try:
        text = render(table, header, name)
    except TemplateError as error:
        raise SystemExit(f"templatedoc: {error}")

    out = Path(args.out)
    if args.check:
        current = out.read_text() if out.exists() else ""
        if current != text:
            diff = difflib.unified_diff(current.splitlines(True), text.splitlines(True),
                                        f"{args.out} (committed)", f"{args.out} (from {name})")
            sys.stderr.writelines(diff)
            raise SystemExit(f"templatedoc: {args.out} is stale; regenerate it with {command(args.out, source)}")
        return 0

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
