"""Writes doc/cells/CELL.md and a layout picture from the committed Liberty and LEF, beside the nearest kit cell."""

import argparse
import json
import bisect
import difflib
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from erva import kit, template
from erva.char import cells

CORNERS = ("typ_0p40V_25C", "slow_0p36V_m40C", "typ_1p20V_25C")
KIT_FIGURES = "doc/compare.json"
KIT_LAYERS = "libs.tech/klayout/tech/sg13g2.lyp"

REFERENCE = "INV_X1"
FANOUT = 4
SLEW_STEPS = 60
SETTLED = 1e-6
REFERENCE_TOLERANCE = 0.005
FEEDS = {"negative_unate": {"rise": "fall", "fall": "rise"}, "positive_unate": {"rise": "rise", "fall": "fall"}}
PICTURE_WIDTH = 300

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
EDGES = ("rise", "fall")
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power", "cycle")


class DatasheetError(Exception):
    pass


def text(value):
    return str(getattr(value, "value", value))


def number(value, what):
    try:
        return float(text(value))
    except (TypeError, ValueError):
        raise DatasheetError(f"{what} is not a number: {value!r}")


# units

def unit_scale(value, base, what):
    """Factor from a Liberty unit such as "1ns" or (1, pf) to 1 prefix-less base unit."""
    if isinstance(value, list):
        if len(value) != 2:
            raise DatasheetError(f"{what}: cannot read the unit {value!r}")
        amount, name = value[0], text(value[1])
    else:
        match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([A-Za-z]+)\s*", text(value))
        if not match:
            raise DatasheetError(f"{what}: cannot read the unit {value!r}")
        amount, name = match.groups()
    name = name.strip().lower()
    prefix = name[:-len(base)]
    if name.endswith(base.lower()) and prefix in PREFIXES:
        return number(amount, what) * PREFIXES[prefix]
    raise DatasheetError(f"{what}: unknown unit {name!r}")


@dataclass
class Units:
    """Factors that take a library's numbers to ns, fF, fJ and pW."""
    time: float
    capacitance: float
    energy: float
    leakage: float


def read_units(library, source):
    found = {}
    for key in ("time_unit", "capacitive_load_unit", "voltage_unit", "leakage_power_unit"):
        value = library.get(key)
        if value is None:
            raise DatasheetError(f"{source}: the header has no {key}")
        found[key] = value
    time = unit_scale(found["time_unit"], "s", f"{source} time_unit") / 1e-9
    farad = unit_scale(found["capacitive_load_unit"], "f", f"{source} capacitive_load_unit")
    volt = unit_scale(found["voltage_unit"], "V", f"{source} voltage_unit")
    watt = unit_scale(found["leakage_power_unit"], "W", f"{source} leakage_power_unit")

    # internal_power tables are in capacitive_load_unit times voltage_unit squared
    return Units(time=time, capacitance=farad / 1e-15, energy=farad * volt * volt / 1e-15, leakage=watt / 1e-12)


# tables

@dataclass
class Table:
    name: str
    slews: list
    loads: list
    values: list


def _axis(values, what):
    values = [float(value) for value in values]
    if len(values) < 2:
        raise DatasheetError(f"{what} needs at least two points, has {len(values)}")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise DatasheetError(f"{what} does not ascend: {values}")
    return values


def _templates(library):
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            if group.args:
                found[text(group.args[0])] = group
    return found


def read_table(group, templates, units, scale, what):
    name = text(group.args[0]) if group.args else ""
    if name not in templates:
        raise DatasheetError(f"{what}: no template {name!r} in the library")
    shape = templates[name]
    variables = [text(shape.get("variable_1", "")), text(shape.get("variable_2", ""))]

    def index(key):
        owner = group if key in group else shape
        if key not in owner:
            raise DatasheetError(f"{what}: no {key}")
        return owner.get_array(key).flatten().tolist()

    if "values" not in group:
        raise DatasheetError(f"{what}: no values")
    first, second = index("index_1"), index("index_2")
    values = group.get_array("values")
    if values.shape != (len(first), len(second)):
        raise DatasheetError(f"{what}: values are {values.shape[0]} by {values.shape[1]}, "
                             f"the index is {len(first)} by {len(second)}")
    values = values.tolist()

    # some libraries put the load first
    if variables[0] in SLEW_VARIABLES and variables[1] in LOAD_VARIABLES:
        slews, loads = first, second
    elif variables[0] in LOAD_VARIABLES and variables[1] in SLEW_VARIABLES:
        slews, loads = second, first
        values = [list(row) for row in zip(*values)]
    else:
        raise DatasheetError(f"{what}: template {name} is indexed by {variables}, not by slew and load")
    return Table(name=what,
                 slews=_axis([slew * units.time for slew in slews], f"{what} slew index"),
                 loads=_axis([load * units.capacitance for load in loads], f"{what} load index"),
                 values=[[value * scale for value in row] for row in values])


def _bracket(axis, point, what, below=False):
    if below and 0 < point < axis[0]:
        return 0, (point - axis[0]) / (axis[1] - axis[0])
    if not axis[0] <= point <= axis[-1]:
        raise DatasheetError(f"{what} {point:.6g} lies outside the index {axis[0]:.6g} to {axis[-1]:.6g}")
    low = min(bisect.bisect_right(axis, point) - 1, len(axis) - 2)
    return low, (point - axis[low]) / (axis[low + 1] - axis[low])


def interpolate(table, slew, load, below=False):
    """Bilinear in linear slew and load, as STA does.

    With below, a slew under the first index is extrapolated linearly from the first two rows, as OpenSTA
    reads it; a strong kit cell's fanout-of-4 slew can lie there. Nothing else is extrapolated.
    """
    row, across = _bracket(table.slews, slew, f"{table.name}: slew", below)
    column, up = _bracket(table.loads, load, f"{table.name}: load")
    values = table.values
    return ((1 - across) * (1 - up) * values[row][column] + across * (1 - up) * values[row + 1][column]
            + (1 - across) * up * values[row][column + 1] + across * up * values[row + 1][column + 1])


# libraries

class Library:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise DatasheetError(f"{self.path}: no such Liberty file")
        content = self.path.read_text()
        try:
            self.group = parse_liberty(content)
        except Exception as error:
            raise DatasheetError(f"{self.path}: cannot parse the Liberty: {error}")
        if self.group.group_name != "library":
            raise DatasheetError(f"{self.path}: the top group is {self.group.group_name}, not library")
        self.name = text(self.group.args[0]) if self.group.args else self.path.stem
        self.units = read_units(self.group, self.path)
        self.templates = _templates(self.group)
        self.first_line = content.split("\n", 1)[0]

    def cell(self, name):
        found = self.group.get_groups("cell", name)
        if len(found) != 1:
            raise DatasheetError(f"{self.path}: {len(found)} cells named {name}, expected one")
        return found[0]

    def voltage(self, net):
        for entry in self.group.get_attributes("voltage_map"):
            if len(entry) == 2 and text(entry[0]) == net:
                return number(entry[1], f"{self.path} voltage_map of {net}")
        raise DatasheetError(f"{self.path}: no voltage_map for {net}")

    def temperature(self):
        value = self.group.get("nom_temperature")
        if value is None:
            raise DatasheetError(f"{self.path}: no nom_temperature")
        return number(value, f"{self.path} nom_temperature")

    def pins(self, cell_name):
        return {text(pin.args[0]): pin for pin in self.cell(cell_name).get_groups("pin") if pin.args}

    def pin(self, cell_name, name):
        pins = self.pins(cell_name)
        if name not in pins:
            raise DatasheetError(f"{self.path}: {cell_name} has no pin {name}")
        return pins[name]

    def capacitance(self, cell_name, name):
        value = self.pin(cell_name, name).get("capacitance")
        if value is None:
            raise DatasheetError(f"{self.path}: {cell_name} pin {name} has no capacitance")
        return number(value, f"{self.path} {cell_name} {name} capacitance") * self.units.capacitance

    def area(self, cell_name):
        value = self.cell(cell_name).get("area")
        if value is None:
            raise DatasheetError(f"{self.path}: {cell_name} has no area")
        return number(value, f"{self.path} {cell_name} area")

    def _related(self, cell_name, output, kind, pin):
        where = f"{self.path}: {cell_name} {pin} to {output}"
        groups = [group for group in self.pin(cell_name, output).get_groups(kind)
                  if text(group.get("related_pin", "")) == pin
                  and text(group.get("timing_type", "combinational")) == "combinational"]
        if len(groups) != 1:
            raise DatasheetError(f"{where}: {len(groups)} {kind} groups, expected one")
        return groups[0], where

    def sense(self, cell_name, pin, output):
        timing, where = self._related(cell_name, output, "timing", pin)
        if "timing_sense" not in timing:
            raise DatasheetError(f"{where}: no timing_sense")
        return text(timing.get("timing_sense"))

    def arc(self, cell_name, pin, output):
        """Delay, transition and internal energy tables of one arc, in ns and fJ."""
        timing, where = self._related(cell_name, output, "timing", pin)
        power, _ = self._related(cell_name, output, "internal_power", pin)
        tables = {}
        for owner, kinds, scale in ((timing, ("cell_{}", "{}_transition"), self.units.time),
                                    (power, ("{}_power",), self.units.energy)):
            for kind in kinds:
                for edge in EDGES:
                    name = kind.format(edge)
                    found = owner.get_groups(name)
                    if len(found) != 1:
                        raise DatasheetError(f"{where}: {len(found)} {name} tables, expected one")
                    tables[name] = read_table(found[0], self.templates, self.units, scale, f"{where} {name}")
        return tables

    def leakage(self, cell_name):
        """The mean leakage and every state with its when, in pW."""
        cell = self.cell(cell_name)
        mean = cell.get("cell_leakage_power")
        if mean is None:
            raise DatasheetError(f"{self.path}: {cell_name} has no cell_leakage_power")
        states = []
        for group in cell.get_groups("leakage_power"):
            if group.get("value") is None:
                raise DatasheetError(f"{self.path}: {cell_name} has a leakage_power without a value")
            when = text(group.get("when", ""))
            states.append((when, number(group.get("value"), f"{self.path} {cell_name} leakage") * self.units.leakage))
        if not states:
            raise DatasheetError(f"{self.path}: {cell_name} has no leakage_power states")
        return number(mean, f"{self.path} {cell_name} cell_leakage_power") * self.units.leakage, states


# operating point

@dataclass
class Point:
    """A fanout-of-4 load, and for each output edge the slew of the input edge that makes it."""
    load: float
    slews: dict


def fanout_point(library, cell_name, pin, output):
    """The load of four of the arc's own input pins, and the slews of a long chain of that arc.

    In a chain of inverting stages the input that makes an output rise is a falling edge from the stage before,
    so each output edge is read at the slew of the other one; in a chain of buffers at its own. We iterate from
    the middle of the slew index to the fixed point.
    """
    where = f"{library.path}: {cell_name} {pin} to {output}"
    sense = library.sense(cell_name, pin, output)
    if sense not in FEEDS:
        raise DatasheetError(f"{where}: a {sense} arc makes no fanout-of-4 chain")
    feeds = FEEDS[sense]
    load = FANOUT * library.capacitance(cell_name, pin)
    tables = library.arc(cell_name, pin, output)
    transitions = {edge: tables[f"{edge}_transition"] for edge in EDGES}
    axis = transitions["rise"].slews
    slews = {edge: axis[len(axis) // 2] for edge in EDGES}
    change = math.inf
    for step in range(1, SLEW_STEPS + 1):
        try:
            following = {edge: interpolate(transitions[edge], slews[feeds[edge]], load, below=True) for edge in EDGES}
        except DatasheetError as error:
            raise DatasheetError(f"{where}: the fanout-of-4 chain leaves the table at step {step}: {error}")
        if min(following.values()) <= 0:
            raise DatasheetError(f"{where}: a transition of {min(following.values()):.6g} ns at step {step}")
        change = max(abs(following[edge] - slews[edge]) / following[edge] for edge in EDGES)
        slews = following
        if change <= SETTLED:
            return Point(load=load, slews={edge: slews[feeds[edge]] for edge in EDGES})
    raise DatasheetError(f"{where}: the fanout-of-4 slews did not settle in {SLEW_STEPS} steps "
                         f"(last change {change:.2g}, limit {SETTLED:g})")


def arc_figures(library, cell_name, pin, output, vdd, point=None):
    point = point or fanout_point(library, cell_name, pin, output)
    tables = library.arc(cell_name, pin, output)
    found = {"load": point.load, "slew_rise": point.slews["rise"], "slew_fall": point.slews["fall"]}
    for edge in EDGES:
        for name in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power"):
            found[name] = interpolate(tables[name], point.slews[edge], point.load, below=True)
    found["delay"] = (found["cell_rise"] + found["cell_fall"]) / 2

    # internal energy leaves out the load, which takes C VDD^2 from the supply over a rise and fall
    found["cycle"] = (found["rise_power"] + found["fall_power"] + point.load * vdd * vdd) / 2
    return found


def cell_figures(library, cell_name, arcs, vdd):
    """Fanout-of-4 figures of every arc, input capacitances, mean leakage and area, as the kit file keeps them."""
    inputs = list(dict.fromkeys(pin for pin, _ in arcs))
    return {"vdd": vdd,
            "area": library.area(cell_name),
            "leakage": library.leakage(cell_name)[0],
            "capacitance": {pin: library.capacitance(cell_name, pin) for pin in inputs},
            "arcs": {arc_name(pin, output): arc_figures(library, cell_name, pin, output, vdd)
                     for pin, output in arcs}}


def arc_name(pin, output):
    return f"{pin} to {output}"


# kit figures, from python -m erva compare --kit-libs

def read_generated(path, what, maker):
    """A figures file written by one of our commands: a JSON object with generated_by and cells."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no {what}; {maker} writes them")
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: cannot parse: {error}")
    if not isinstance(data, dict) or not isinstance(data.get("cells"), dict) or "generated_by" not in data:
        raise DatasheetError(f"{path}: not a {what} file")
    return data


def read_kit_figures(path):
    return read_generated(path, "kit figures", "make compare")


def kit_entry(data, path, cell_name, corner):
    entry = data["cells"].get(cell_name)
    entry = entry.get(corner) if isinstance(entry, dict) else None
    if not isinstance(entry, dict):
        raise DatasheetError(f"{path}: no figures for {cell_name} at {corner}; make compare writes them")
    missing = [key for key in ("vdd", "area", "leakage", "capacitance", "arcs") if key not in entry]
    if missing:
        raise DatasheetError(f"{path}: {cell_name} at {corner} has no {missing[0]}")
    return entry


def check_reference(data, path, libraries):
    """The reference cell is characterised in the kit run too, so a kit file made apart from lib/ shows here."""
    for corner, library in libraries.items():
        ours = cell_figures(library, REFERENCE, reference_arcs(library), library.voltage("VDD"))
        theirs = kit_entry(data, path, REFERENCE, corner)
        for name, figures in ours["arcs"].items():
            kept = theirs["arcs"].get(name)
            if kept is None:
                raise DatasheetError(f"{path}: no {REFERENCE} {name} at {corner}")
            for key, value in figures.items():
                if not isinstance(kept.get(key), (int, float)) or not math.isclose(
                        kept[key], value, rel_tol=REFERENCE_TOLERANCE, abs_tol=1e-9):
                    raise DatasheetError(
                        f"{path}: {REFERENCE} {name} {key} at {corner} is {kept.get(key)} there and {value:.6g} in "
                        f"{shown(library.path)}, so the kit cells were characterised apart from our Liberty; "
                        f"run make compare")


def reference_arcs(library):
    pins = library.pins(REFERENCE)
    inputs = [name for name, pin in pins.items() if text(pin.get("direction", "")) == "input"]
    outputs = [name for name, pin in pins.items() if text(pin.get("direction", "")) == "output"]
    return [(pin, output) for output in outputs for pin in inputs]


# cell description and layout

@dataclass
class Sources:
    liberties: dict
    kit_figures: Path
    lef: Path
    root: Path = template.ROOT


def cell_size(cell, lef):
    try:
        width, height = cells.lef_size(lef, cell)
    except (OSError, cells.CellError) as error:
        raise DatasheetError(str(error))
    site = template.load()["site"]
    sites = width / site["width"]
    if abs(sites - round(sites)) > 1e-6 or abs(height - site["height"]) > 1e-6:
        raise DatasheetError(f"{lef}: {cell} is {width} by {height} um, not a whole number of "
                             f"{site['width']} by {site['height']} um sites")
    return int(round(sites)), width, height


def render_picture(gds, cell_name, out, layers, width=PICTURE_WIDTH):
    import klayout.lay as lay

    gds, layers = Path(gds), Path(layers)
    if not gds.is_file():
        raise DatasheetError(f"{gds}: no such GDS (make gds builds it)")
    if not layers.is_file():
        raise DatasheetError(f"{layers}: no such layer properties file")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    cellview = view.active_cellview()
    if not cellview.layout().has_cell(cell_name):
        raise DatasheetError(f"{gds}: no cell {cell_name}")
    cellview.cell_name = cell_name
    view.load_layer_props(str(layers))
    view.max_hier()

    # the kit fills NWell and pSD with a dense stipple that hides the PMOS, so draw them as outlines
    hollow = 1
    entry = view.begin_layers()
    while not entry.at_end():
        node = entry.current()
        if node.name.split(".")[0] in ("NWell", "pSD"):
            node.dither_pattern = hollow
        entry.next()

    box = cellview.cell.dbbox()
    margin = 0.04 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    view.zoom_box(box)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, int(round(width * box.height() / box.width())))
    if not out.is_file() or out.stat().st_size == 0:
        raise DatasheetError(f"{out}: KLayout wrote no picture")


# page

def fmt(value, digits=4):
    """Fixed notation with the given significant digits."""
    value = float(f"{value:.{digits}g}")
    if value == 0:
        return "0"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def ratio(ours, theirs):
    if theirs == 0:
        raise DatasheetError("a kit figure of zero cannot be compared")
    return fmt(ours / theirs, 3)


def grid(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines + [""]


def shown(path):
    """A path as the header names it: from the root of the repository, or from $PDK_ROOT."""
    resolved = Path(path).resolve()
    bases = [(template.ROOT, "")]
    if os.environ.get("PDK_ROOT"):
        bases.append((Path(os.environ["PDK_ROOT"]).resolve(), "$PDK_ROOT/"))
    for base, label in bases:
        if resolved.is_relative_to(base):
            return label + str(resolved.relative_to(base))
    return str(path)


def spoken(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def header(command, sources, description, libraries):
    libs = spoken(shown(sources.liberties[corner]) for corner in CORNERS)
    if all("generated by python -m erva.char" in libraries[corner].first_line for corner in CORNERS):
        libs += " (written by python -m erva.char)"
    return (f"<!-- generated by {command} from {libs}, {shown(description)}, {shown(sources.lef)} "
            f"and the kit figures in {shown(sources.kit_figures)}; do not edit -->")


def render(cell_name, sources, command, libraries=None, kit_data=None):
    libraries = libraries or {corner: Library(sources.liberties[corner]) for corner in CORNERS}
    kit_data = kit_data or read_kit_figures(sources.kit_figures)
    try:
        cell = cells.load(cell_name, sources.root)
    except cells.CellError as error:
        raise DatasheetError(str(error))
    if not cell.kit:
        raise DatasheetError(f"cells/{cell_name}/{cell_name}.toml names no kit cell")
    description = Path(sources.root) / "cells" / cell_name / f"{cell_name}.toml"
    sites, width, height = cell_size(cell_name, sources.lef)
    area = width * height
    kit_cell = cell.kit

    # the Liberty must list the pins of the cell description
    for corner, library in libraries.items():
        library.cell(cell_name)
        pins = library.pins(cell_name)
        for name in cell.inputs + cell.outputs:
            direction = "input" if name in cell.inputs else "output"
            if name not in pins:
                raise DatasheetError(f"{library.path}: {cell_name} has no pin {name}")
            if text(pins[name].get("direction", "")) != direction:
                raise DatasheetError(f"{library.path}: {cell_name} pin {name} is not an {direction}")

    check_reference(kit_data, sources.kit_figures, libraries)
    arcs = [(pin, output) for pin, output, _, _ in cell.arcs()]
    supplies = {corner: library.voltage("VDD") for corner, library in libraries.items()}
    figures = {corner: cell_figures(libraries[corner], cell_name, arcs, supplies[corner]) for corner in CORNERS}
    kit_figures = {}
    for corner in CORNERS:
        entry = kit_entry(kit_data, sources.kit_figures, kit_cell, corner)
        if abs(entry["vdd"] - supplies[corner]) > 1e-6:
            raise DatasheetError(f"{sources.kit_figures}: {kit_cell} at {corner} runs at {entry['vdd']:g} V, "
                                 f"ours at {supplies[corner]:g} V")
        kit_figures[corner] = entry
    kit_name = {arc_name(pin, output): arc_name(*(cell.kit_pins.get(name, name) for name in (pin, output)))
                for pin, output in arcs}
    kit_area = kit_figures[CORNERS[0]]["area"]

    lines = [header(command, sources, description, libraries), "", f"# {cell_name}", ""]

    # function
    lines += grid(["output", "function"], [[output, f"`{cell.functions[output]}`"] for output in cell.outputs])
    lines += [f"{cell_name} is drawn with sg13_lv_nmos and sg13_lv_pmos only. "
              "Besides its signal pins it has the supply pins VDD and VSS and the NWell bias pin VNW, "
              "which every PMOS body is tied to.", ""]

    # pins
    lines += ["## Pins", ""]
    rows = []
    for name in cell.inputs + cell.outputs:
        row = [name, "input" if name in cell.inputs else "output"]
        for corner in CORNERS:
            if name in cell.inputs:
                row.append(fmt(libraries[corner].capacitance(cell_name, name)))
            else:
                value = libraries[corner].pin(cell_name, name).get("capacitance")
                row.append(fmt(number(value, name) * libraries[corner].units.capacitance) if value is not None
                           else "n/a")
        rows.append(row)
    lines += grid(["pin", "direction"] + [f"{corner} (fF)" for corner in CORNERS], rows)
    lines += ["The capacitance of an input is taken from the charge on the pin over the full swing.", ""]

    # size
    lines += ["## Size", ""]
    lines += [f"{cell_name} is {sites} sites wide, {width:.2f} um by {height:.2f} um, an area of {fmt(area)} um2 "
              f"(lef/{cell_name}.lef). "
              f"The nearest kit cell, {kit_cell}, has an area of {fmt(kit_area)} um2 in the kit's LEF, "
              f"so {cell_name} takes {ratio(area, kit_area)} times its area.", ""]

    # layout
    lines += ["## Layout", "", f"![{cell_name} layout]({cell_name}.png)", "",
              f"The picture is rendered by KLayout from build/gds/{cell_name}.gds with the kit's layer colours, "
              "except that NWell and pSD are drawn as outlines so the devices under them stay visible.", ""]

    # operating point
    lines += ["## Operating point", ""]
    lines += [f"Every arc is read where it would sit in a long chain of {cell_name}, each stage driving {FANOUT} "
              f"copies of the arc's own input pin with no wire. "
              f"The load is {FANOUT} times that pin's capacitance at the corner. "
              "Each output edge is read at the slew of the input edge that makes it, which in the chain is the "
              "output transition of the stage before: the other output edge for an inverting arc, the same edge "
              "for a buffer. "
              f"The two slews are found together by iteration from the middle of the slew index, at most "
              f"{SLEW_STEPS} steps until neither changes by more than {SETTLED * 1e6:g} ppm. "
              "Every figure is interpolated bilinearly, linear in slew and in load, between the four nearest "
              "points of the Liberty table, as STA does. "
              "A point outside a table's index is an error and is never extrapolated.", ""]
    rows = []
    for corner in CORNERS:
        library = libraries[corner]
        rows.append([corner, f"{supplies[corner]:g}", f"{library.voltage('VNW'):g}", f"{library.temperature():g}"])
    lines += grid(["corner", "VDD (V)", "VNW (V)", "temperature (C)"], rows)
    rows = []
    for corner in CORNERS:
        for pin, output in arcs:
            found = figures[corner]["arcs"][arc_name(pin, output)]
            rows.append([corner, arc_name(pin, output), fmt(found["load"]), fmt(found["slew_rise"]),
                         fmt(found["slew_fall"])])
    lines += grid(["corner", "arc", "load (fF)", "input slew, output rise (ns)", "input slew, output fall (ns)"],
                  rows)

    # corners
    lines += ["## Timing, energy and leakage", ""]
    lines += ["Delays run from 50% of the input to 50% of the output, and transitions from 20% to 80%. "
              "Rise and fall name the output edge. "
              "Internal energy is the Liberty's internal_power, which leaves out the energy of the load. "
              "The energy per transition includes the load. "
              "It is (rise + fall + C VDD^2) / 2 with C the load, the mean energy that a rise and a fall draw "
              "from the supplies, leakage aside. "
              "Leakage is given for every input state and as the mean over the states (cell_leakage_power).", ""]
    lines += [f"Beside {cell_name} at every corner stands {kit_cell}, characterised by the same characteriser "
              f"(python -m erva.char) from its netlist of `signoff extract signoff/kit.toml {kit_cell}`, with its "
              f"PMOS bodies on VDD as the kit draws them, and read by the same method at its own fanout-of-4 point. "
              f"Its figures are kept in {shown(sources.kit_figures)}, written by `{kit_data['generated_by']}` at "
              f"commit {kit_data.get('commit', 'unknown')}. The ratio is ours over the kit's.", ""]
    for corner in CORNERS:
        lines += [f"### {corner}", ""]
        rows = []
        for pin, output in arcs:
            found = figures[corner]["arcs"][arc_name(pin, output)]
            rows.append([arc_name(pin, output)] + [fmt(found[key]) for key in FIGURES])
        lines += grid(["arc", "delay rise (ns)", "delay fall (ns)", "transition rise (ns)", "transition fall (ns)",
                       "internal energy rise (fJ)", "internal energy fall (fJ)", "energy per transition (fJ)"], rows)
        mean, states = libraries[corner].leakage(cell_name)
        rows = [[f"`{when}`" if when else "any", fmt(value)] for when, value in states]
        rows.append(["mean", fmt(mean)])
        lines += grid(["state (when)", "leakage (pW)"], rows)

        kit = kit_figures[corner]
        rows = []
        for pin, output in arcs:
            ours = figures[corner]["arcs"][arc_name(pin, output)]
            theirs = kit["arcs"].get(kit_name[arc_name(pin, output)])
            if theirs is None:
                raise DatasheetError(f"{sources.kit_figures}: {kit_cell} has no arc {kit_name[arc_name(pin, output)]} "
                                     f"at {corner}")
            for key, label in (("cell_rise", "delay, rise (ns)"), ("cell_fall", "delay, fall (ns)"),
                               ("rise_transition", "transition, rise (ns)"),
                               ("fall_transition", "transition, fall (ns)"),
                               ("rise_power", "internal energy, rise (fJ)"),
                               ("fall_power", "internal energy, fall (fJ)"),
                               ("cycle", "energy per transition, load included (fJ)")):
                rows.append([f"{arc_name(pin, output)} {label}", fmt(ours[key]), fmt(theirs[key]),
                             ratio(ours[key], theirs[key])])
        for name in cell.inputs:
            ours = figures[corner]["capacitance"][name]
            theirs = kit["capacitance"].get(cell.kit_pins.get(name, name))
            if theirs is None:
                raise DatasheetError(f"{sources.kit_figures}: {kit_cell} has no input capacitance of "
                                     f"{cell.kit_pins.get(name, name)} at {corner}")
            rows.append([f"{name} capacitance (fF)", fmt(ours), fmt(theirs), ratio(ours, theirs)])
        rows.append(["mean leakage (pW)", fmt(mean), fmt(kit["leakage"]), ratio(mean, kit["leakage"])])
        lines += grid(["figure", cell_name, kit_cell, "ratio"], rows)

    return "\n".join(lines).rstrip("\n") + "\n"


# leakage with VNW bias and Vmin, from python -m erva.cellfigures

def read_figures(path):
    return read_generated(path, "cell figures", "python -m erva.cellfigures")


def bias_and_vmin(cell_name, data, path):
    entry = data["cells"].get(cell_name)
    if entry is None:
        raise DatasheetError(f"{path}: no figures for {cell_name}")
    try:
        states, minimum = entry["leakage"], entry["vmin"]
        corners = list(dict.fromkeys(state["corner"] for state in states))
        lines = ["", "## Leakage with VNW bias", "",
                 f"The leakage is taken at a DC operating point for every input state, with VNW at VDD and with "
                 f"VNW raised for standby, and counts the power through the cell's VDD and VNW pins. The input "
                 f"gate current, which the driving cell supplies, is left out. The cut is the nominal leakage over "
                 f"the reverse-biased one, given for the states with the output at 0, where the PMOS are off. "
                 f"Figures from {shown(path)}, written by `{data['generated_by']}` at commit {data['commit']}.", ""]
        rows = []
        for corner in corners:
            here = [state for state in states if state["corner"] == corner]
            nominal = sum(state["nominal_pw"] for state in here) / len(here)
            reverse = sum(state["reverse_pw"] for state in here) / len(here)
            off = [state["nominal_pw"] / state["reverse_pw"] for state in here
                   if state["pull_up_off"] and state["reverse_pw"] > 0]
            rows.append([corner, fmt(here[0]["vnw"]), fmt(nominal), fmt(reverse),
                         fmt(min(off)) if off else "n/a",
                         fmt(max(abs(state["vnw_pa"]) for state in here))])
        lines += grid(["corner", "VNW at standby (V)", "mean, VNW at VDD (pW)", "mean, standby (pW)",
                       "least cut, PMOS off", "VNW current, standby (pA)"], rows)
        lines += ["## Minimum supply", "",
                  "Vmin is the lowest supply at which every output ends within 10% of its rail for every input "
                  "vector, driving four INV_X1, with each vector lasting 100 fanout-of-4 delays and at least 1 ms "
                  "(python -m erva vmin, bisection in 12 steps from 0.02 to 0.60 V).", ""]
        rows = []
        for corner, found in minimum.items():
            bound = {0: "", -1: " (below)", 1: " (not functional)"}[found["bound"]]
            rows.append([corner, f"{found['vmin']:.3f}{bound}"])
        lines += grid(["corner", "Vmin (V)"], rows)
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        raise DatasheetError(f"{path}: garbled figures for {cell_name}: {error!r}")
    return "\n".join(lines).rstrip("\n") + "\n"


# command line

def command(cell_name, out, lib_dir, kit_figures):
    line = f"python -m erva.datasheet {cell_name} --out {shown(out)}"
    if lib_dir:
        line += f" --lib-dir {shown(lib_dir)}"
    if kit_figures:
        line += f" --kit-figures {shown(kit_figures)}"
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erva.datasheet", description="write doc/cells/CELL.md and CELL.png")
    parser.add_argument("cells", nargs="+", help="cells, for example INV_X1 NAND2_X1")
    parser.add_argument("--out", required=True, help="folder of the datasheets, normally doc/cells")
    parser.add_argument("--lib-dir", help="folder of erva_CORNER.lib (default: lib)")
    parser.add_argument("--kit-figures", help=f"the kit cells' figures of make compare (default: {KIT_FIGURES})")
    parser.add_argument("--gds-dir", help="folder of CELL.gds for the pictures (default: build/gds)")
    parser.add_argument("--figures", help="leakage and Vmin of python -m erva.cellfigures (default: doc/cells/figures.json)")
    parser.add_argument("--check", action="store_true",
                        help="exit 1 if a committed datasheet differs from what would be written (Markdown only)")
    args = parser.parse_args(argv)

    try:
        root = template.ROOT
        lib_dir = Path(args.lib_dir) if args.lib_dir else root / "lib"
        kit_figures = Path(args.kit_figures) if args.kit_figures else root / KIT_FIGURES
        liberties = {corner: lib_dir / f"erva_{corner}.lib" for corner in CORNERS}
        libraries = {corner: Library(path) for corner, path in liberties.items()}
        kit_data = read_kit_figures(kit_figures)
        gds_dir = Path(args.gds_dir) if args.gds_dir else root / "build" / "gds"
        out = Path(args.out)
        figures_path = Path(args.figures) if args.figures else root / "doc" / "cells" / "figures.json"
        figures = read_figures(figures_path)
        stale = []
        for cell_name in args.cells:
            sources = Sources(liberties=liberties, kit_figures=kit_figures, lef=root / "lef" / f"{cell_name}.lef")
            line = command(cell_name, out, args.lib_dir, args.kit_figures)
            page = render(cell_name, sources, line, libraries, kit_data)
            page += bias_and_vmin(cell_name, figures, figures_path)
            path = out / f"{cell_name}.md"
            if args.check:
                current = path.read_text() if path.is_file() else ""
                if current != page:
                    sys.stderr.writelines(difflib.unified_diff(current.splitlines(True), page.splitlines(True),
                                                               f"{path} (committed)", f"{path} (regenerated)"))
                    stale.append(f"{path} is stale; regenerate it with {line}")
                continue
            out.mkdir(parents=True, exist_ok=True)
            path.write_text(page)
            render_picture(gds_dir / f"{cell_name}.gds", cell_name, out / f"{cell_name}.png",
                           kit.root() / KIT_LAYERS)
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}")
    if stale:
        raise SystemExit("datasheet: " + "\ndatasheet: ".join(stale))
    return 0


if __name__ == "__main__":
    sys.exit(main())
