"""Writes doc/cells/CELL.md and a layout picture from the committed Liberty and LEF, beside the nearest kit cell."""

import argparse
import json
import bisect
import difflib
import math
import os
import re
import sys
import tomllib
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
    cell = describe(cell_name, sources.root)
    if not cell.kit:
        raise DatasheetError(f"cells/{cell_name}/{cell_name}.toml names no kit cell")
    if cell.sequential:
        return render_flipflop(cell, sources, command, libraries, kit_data)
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
    lines += ["The capacitance of an input is the charge drawn into the pin up to its 50% point, over half the swing, "
              "which is the load a driver sees up to its own delay.", ""]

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


# flip-flops

STATE = cells.STATE[0]
CONSTRAINED = "constrained_pin_transition"
RELATED = "related_pin_transition"
TRANSITIONS = (CONSTRAINED, RELATED, "input_transition_time", "input_net_transition")
LEVELS = {"low": 0, "high": 1}
ENERGY_KEYS = ("generated_by", "commit", "corner", "phase_us", "kit", "cells")
RECORD_KEYS = ("netlist", "extracted", "toggle", "steady")


def describe(cell_name, root=template.ROOT):
    try:
        return cells.load(cell_name, root)
    except (cells.CellError, OSError) as error:
        raise DatasheetError(str(error))


@dataclass
class Grid:
    """A table over one or two transitions, such as a setup, pulse-width or pin energy table."""
    name: str
    variables: list
    axes: list
    values: list


def read_grid(group, templates, units, scale, what):
    name = text(group.args[0]) if group.args else ""
    if name not in templates:
        raise DatasheetError(f"{what}: no template {name!r} in the library")
    shape = templates[name]
    variables = [text(shape.get(f"variable_{number}")) for number in (1, 2) if f"variable_{number}" in shape]
    if not variables or any(variable not in TRANSITIONS for variable in variables):
        raise DatasheetError(f"{what}: template {name} is indexed by {variables}, not by transitions")
    axes = []
    for number, variable in enumerate(variables, 1):
        key = f"index_{number}"
        owner = group if key in group else shape
        if key not in owner:
            raise DatasheetError(f"{what}: no {key}")
        axes.append(_axis([value * units.time for value in owner.get_array(key).flatten().tolist()],
                          f"{what} {variable} index"))
    if "values" not in group:
        raise DatasheetError(f"{what}: no values")
    values = group.get_array("values")
    if len(axes) == 1:
        if values.size != len(axes[0]):
            raise DatasheetError(f"{what}: {values.size} values for an index of {len(axes[0])}")
        values = [value * scale for value in values.flatten().tolist()]
    else:
        if values.shape != (len(axes[0]), len(axes[1])):
            raise DatasheetError(f"{what}: values are {values.shape[0]} by {values.shape[1]}, "
                                 f"the index is {len(axes[0])} by {len(axes[1])}")
        values = [[value * scale for value in row] for row in values.tolist()]
    return Grid(name=what, variables=variables, axes=axes, values=values)


def look_up(grid, points):
    """Linear in each transition; a transition under the first index is extrapolated as in interpolate."""
    for variable in grid.variables:
        if variable not in points:
            raise DatasheetError(f"{grid.name}: no point given for {variable}")
    row, across = _bracket(grid.axes[0], points[grid.variables[0]], f"{grid.name}: {grid.variables[0]}", below=True)
    if len(grid.axes) == 1:
        return (1 - across) * grid.values[row] + across * grid.values[row + 1]
    column, up = _bracket(grid.axes[1], points[grid.variables[1]], f"{grid.name}: {grid.variables[1]}", below=True)
    values = grid.values
    return ((1 - across) * (1 - up) * values[row][column] + across * (1 - up) * values[row + 1][column]
            + (1 - across) * up * values[row][column + 1] + across * up * values[row + 1][column + 1])


def timing_group(library, cell_name, pin, related, kind):
    where = f"{library.path}: {cell_name} {related} to {pin}"
    found = [group for group in library.pin(cell_name, pin).get_groups("timing")
             if text(group.get("related_pin", "")) == related and text(group.get("timing_type", "")) == kind]
    if len(found) != 1:
        raise DatasheetError(f"{where}: {len(found)} {kind} timing groups, expected one")
    return found[0], where


def one_table(owner, name, where):
    found = owner.get_groups(name)
    if len(found) != 1:
        raise DatasheetError(f"{where}: {len(found)} {name} tables, expected one")
    return found[0]


def every_state(cell):
    """Every data, clock and stored value, with IQN beside IQ for a when that names it."""
    for data in (0, 1):
        for clock in (0, 1):
            for stored in (0, 1):
                yield {cell.data: data, cell.clock: clock, STATE: stored, cells.STATE[1]: 1 - stored}


def matching(entries, state, where):
    """The one entry (when, value) whose when holds in state; an entry without when holds in every state."""
    try:
        found = [value for when, value in entries if not when or cells.evaluate(when, state)]
    except cells.CellError as error:
        raise DatasheetError(f"{where}: {error}")
    if len(found) != 1:
        shown_state = " ".join(f"{name}={value}" for name, value in state.items() if name != cells.STATE[1])
        raise DatasheetError(f"{where}: {len(found)} when conditions hold at {shown_state}, expected one")
    return found[0]


def pin_energy(library, cell, pin, edge, slew, chosen):
    """The pin's internal energy for one input edge, the mean over the states that chosen keeps."""
    where = f"{library.path}: {cell.name} {pin} internal_power"
    entries = []
    for group in library.pin(cell.name, pin).get_groups("internal_power"):
        table = read_grid(one_table(group, f"{edge}_power", where), library.templates, library.units,
                          library.units.energy, f"{where} {edge}_power")
        entries.append((text(group.get("when", "")), look_up(table, dict.fromkeys(table.variables, slew))))
    if not entries:
        raise DatasheetError(f"{where}: none")
    states = [state for state in every_state(cell) if chosen(state)]
    return sum(matching(entries, state, where) for state in states) / len(states)


def stored_leakage(library, cell, level):
    """Leakage of each stored value with the clock at level, the mean over D, and every state's entry."""
    mean, entries = library.leakage(cell.name)
    where = f"{library.path}: {cell.name} leakage_power"

    # every state needs exactly one entry, the standby level's states and the others alike
    values = [(state, matching(entries, state, where)) for state in every_state(cell)]
    found = {}
    for stored in (0, 1):
        chosen = [value for state, value in values if state[STATE] == stored and state[cell.clock] == level]
        found[stored] = sum(chosen) / len(chosen)
    return found, mean, entries


def flipflop_figures(library, cell, level):
    """Setup, hold, clock-to-Q, pulse widths and energies at the flip-flop point, in ns, fF and fJ."""
    output = cell.outputs[0]
    vdd = library.voltage("VDD")
    point = fanout_point(library, REFERENCE, "A", "Y")

    # in the inverter chain the edge that makes an output fall is a rising edge, so its slew is the rise transition
    slews = {"rise": point.slews["fall"], "fall": point.slews["rise"]}
    found = {"vdd": vdd, "load": point.load, "slew_rise": slews["rise"], "slew_fall": slews["fall"]}
    units = library.units

    for kind in ("setup", "hold"):
        group, where = timing_group(library, cell.name, cell.data, cell.clock, f"{kind}_rising")
        for edge in EDGES:
            grid = read_grid(one_table(group, f"{edge}_constraint", where), library.templates, units, units.time,
                             f"{where} {kind} {edge}_constraint")
            found[f"{kind}_{edge}"] = look_up(grid, {CONSTRAINED: slews[edge], RELATED: slews["rise"]})

    group, where = timing_group(library, cell.name, output, cell.clock, "rising_edge")
    for edge in EDGES:
        for name in (f"cell_{edge}", f"{edge}_transition"):
            table = read_table(one_table(group, name, where), library.templates, units, units.time, f"{where} {name}")
            found[name] = interpolate(table, slews["rise"], point.load, below=True)
    power = [group for group in library.pin(cell.name, output).get_groups("internal_power")
             if text(group.get("related_pin", "")) == cell.clock]
    if len(power) != 1:
        raise DatasheetError(f"{where}: {len(power)} internal_power groups, expected one")
    for edge in EDGES:
        table = read_table(one_table(power[0], f"{edge}_power", where), library.templates, units, units.energy,
                           f"{where} {edge}_power")
        found[f"q_{edge}_power"] = interpolate(table, slews["rise"], point.load, below=True)

    group, where = timing_group(library, cell.name, cell.clock, cell.clock, "min_pulse_width")
    for edge, name in (("rise", "pulse_high"), ("fall", "pulse_low")):
        grid = read_grid(one_table(group, f"{edge}_constraint", where), library.templates, units, units.time,
                         f"{where} {edge}_constraint")
        found[name] = look_up(grid, {RELATED: slews[edge]})

    for edge in EDGES:
        found[f"clock_{edge}_power"] = pin_energy(library, cell, cell.clock, edge, slews[edge],
                                                  lambda state: state[cell.data] == state[STATE])
        found[f"data_{edge}_power"] = pin_energy(library, cell, cell.data, edge, slews[edge],
                                                 lambda state: state[cell.clock] == 0)
    for pin in (cell.data, cell.clock):
        found[f"{pin}_capacitance"] = library.capacitance(cell.name, pin)

    # energy per cycle: D changes while CK is low, and when Q holds the clock's rise is its own pin's energy
    square = vdd * vdd
    clock = found[f"{cell.clock}_capacitance"] * square
    found["steady"] = found["clock_rise_power"] + found["clock_fall_power"] + clock
    found["toggle"] = ((found["q_rise_power"] + found["q_fall_power"]) / 2 + found["clock_fall_power"] + clock
                       + (found["data_rise_power"] + found["data_fall_power"]) / 2
                       + (found[f"{cell.data}_capacitance"] + point.load) * square / 2)
    found["stored"], found["leakage"], found["states"] = stored_leakage(library, cell, LEVELS[level])
    return found


def study_figures(cell_name, root):
    """The [datasheet] table of the cell description: the study figures that the datasheet shows."""
    path = Path(root) / "cells" / cell_name / f"{cell_name}.toml"
    table = tomllib.loads(path.read_text()).get("datasheet")
    if not isinstance(table, dict):
        raise DatasheetError(f"{path}: a flip-flop needs a [datasheet] table with the study's figures")
    kinds = {"study": str, "run": str, "form": str, "standby_clock": str, "standby_vnw": (int, float),
             "standby_leakage_pw": list, "retention_corners": list, "all_sample_clock_khz": (int, float),
             "block_clock_khz": (int, float)}
    for key, kind in kinds.items():
        if not isinstance(table.get(key), kind):
            raise DatasheetError(f"{path}: [datasheet] {key} is missing or not a {getattr(kind, '__name__', 'number')}")
    if table["standby_clock"] not in LEVELS:
        raise DatasheetError(f"{path}: [datasheet] standby_clock must be low or high, not {table['standby_clock']!r}")
    if len(table["standby_leakage_pw"]) != 2 or not all(isinstance(value, (int, float))
                                                         for value in table["standby_leakage_pw"]):
        raise DatasheetError(f"{path}: [datasheet] standby_leakage_pw must be two numbers, stored 0 and stored 1")
    if not (Path(root) / table["study"]).is_file():
        raise DatasheetError(f"{path}: [datasheet] study names {table['study']}, which does not exist")
    for key in ("extracted", "mismatch", "corners", "standby_mismatch"):
        if key in table and not isinstance(table[key], str):
            raise DatasheetError(f"{path}: [datasheet] {key} must be text")
    return table


def flipflop_entry(data, path, name):
    """One flip-flop's energy figures from the kit figures file; missing or garbled ones fail."""
    found = data.get("flipflops")
    entry = found.get(name) if isinstance(found, dict) else None
    if entry is None:
        raise DatasheetError(f"{path}: no energy figures for {name}; make compare writes them")
    try:
        missing = [key for key in ENERGY_KEYS if key not in entry]
        for cell_name in (name, entry.get("kit")):
            record = entry["cells"][cell_name]
            missing += [f"{cell_name} {key}" for key in RECORD_KEYS if key not in record]
            if not missing and not all(isinstance(record[key], (int, float)) and record[key] > 0
                                       for key in ("toggle", "steady")):
                raise ValueError(f"an energy of {cell_name} is not a positive number")
        if missing:
            raise KeyError(missing[0])
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise DatasheetError(f"{path}: garbled energy figures for {name}: {error!r}")
    return entry


def render_flipflop(cell, sources, command, libraries, kit_data):
    cell_name, kit_cell = cell.name, cell.kit
    description = Path(sources.root) / "cells" / cell_name / f"{cell_name}.toml"
    study = study_figures(cell_name, sources.root)
    level = study["standby_clock"]
    output = cell.outputs[0]
    sites, width, height = cell_size(cell_name, sources.lef)
    area = width * height
    try:
        kit_width, kit_height = cells.lef_size(kit.root() / cells.KIT_LEF, kit_cell)
    except (OSError, cells.CellError) as error:
        raise DatasheetError(str(error))
    energy = flipflop_entry(kit_data, sources.kit_figures, cell_name)
    if energy["kit"] != kit_cell:
        raise DatasheetError(f"{sources.kit_figures}: the energy of {cell_name} stands beside {energy['kit']}, "
                             f"and {shown(description)} names {kit_cell}")

    # the Liberty must hold the flip-flop of the cell description
    for corner, library in libraries.items():
        pins = library.pins(cell_name)
        for name in cell.inputs + cell.outputs:
            direction = "input" if name in cell.inputs else "output"
            if name not in pins or text(pins[name].get("direction", "")) != direction:
                raise DatasheetError(f"{library.path}: {cell_name} has no {direction} pin {name}")
        storage = library.cell(cell_name).get_groups("ff")
        if len(storage) != 1 or text(storage[0].get("clocked_on", "")) != cell.clock or \
                text(storage[0].get("next_state", "")) != cell.data:
            raise DatasheetError(f"{library.path}: {cell_name} needs one ff group clocked on {cell.clock} "
                                 f"with next_state {cell.data}")
    figures = {corner: flipflop_figures(libraries[corner], cell, level) for corner in CORNERS}

    first = (f"<!-- generated by {command} from {spoken(shown(sources.liberties[corner]) for corner in CORNERS)}, "
             f"{shown(description)}, {shown(sources.lef)}, {study['study']} and the energy figures in "
             f"{shown(sources.kit_figures)}; do not edit -->")
    lines = [first, "", f"# {cell_name}", ""]
    lines += grid(["output", "function"], [[output, f"`{cell.functions[output]}`"]])
    lines += [f"{cell_name} is a positive-edge flip-flop: {output} takes {cell.data} at the rising edge of "
              f"{cell.clock} and holds it until the next. "
              f"It is drawn with sg13_lv_nmos and sg13_lv_pmos only. Besides its signal pins it has the supply pins "
              "VDD and VSS and the NWell bias pin VNW, which every PMOS body is tied to. "
              "The Liberty names the stored value IQ.", ""]

    # study
    study_link = os.path.relpath(Path(sources.root) / study["study"], Path(sources.root) / "doc" / "cells")
    lines += ["## Design", ""]
    lines += [f"The form of {cell_name} was chosen by the flip-flop study ([{study['study']}]({study_link})), which "
              "ran the low-voltage thesis's single-phase pass-gate flip-flop, three pass-gate forms suited to SG13G2 "
              "and a transmission-gate flip-flop through capture, retention in standby and mismatch benches. "
              f"{cell_name} has {study['form']}. "
              f"With mismatch at slow_0p36V_m40C every sample captures up to {study['all_sample_clock_khz']:g} kHz, "
              f"so a block clocks it at {study['block_clock_khz']:g} kHz.", ""]
    stored = study["standby_leakage_pw"]
    lines += [f"In standby {cell.clock} must be parked **{level}**. With it parked {level}, VNW at "
              f"{study['standby_vnw']:.2f} V and {cell.data} held at the opposite value, the study kept both stored "
              f"values for 1 s at {spoken(study['retention_corners'])} at schematic level. There the cell leaks "
              f"{stored[0]:.1f} pW with 0 stored and {stored[1]:.1f} pW with 1 stored (schematic, typ_0p40V_25C). "
              f"These figures come from {study['run']}." + (f" {study['standby_mismatch']}"
                                                             if study.get("standby_mismatch") else ""), ""]
    for key in ("extracted", "mismatch", "corners"):
        if study.get(key):
            lines += [study[key], ""]

    # pins
    lines += ["## Pins", ""]
    roles = {cell.data: "data input", cell.clock: "clock input", output: "output"}
    rows = []
    for name in (cell.data, cell.clock, output):
        row = [name, roles[name]]
        for corner in CORNERS:
            if name == output:
                row.append("n/a")
                continue
            pin = libraries[corner].pin(cell_name, name)
            scale = libraries[corner].units.capacitance
            edges = [number(pin.get(f"{edge}_capacitance"), f"{name} {edge}_capacitance") * scale
                     if pin.get(f"{edge}_capacitance") is not None else None for edge in EDGES]
            value = fmt(figures[corner][f"{name}_capacitance"])
            row.append(value if None in edges else f"{value} ({fmt(edges[0])} / {fmt(edges[1])})")
        rows.append(row)
    lines += grid(["pin", "direction"] + [f"{corner} (fF)" for corner in CORNERS], rows)
    lines += ["An input's capacitance is the charge drawn from its driver up to the input's 50% point, over half the "
              "swing, given as the mean and as rising / falling input.", ""]

    # size
    kit_area = kit_width * kit_height
    lines += ["## Size", ""]
    lines += [f"{cell_name} is {sites} sites wide, {width:.2f} um by {height:.2f} um, an area of {fmt(area)} um2 "
              f"(lef/{cell_name}.lef). The kit's {kit_cell} has an area of {fmt(kit_area)} um2 in the kit's LEF, "
              f"so {cell_name} takes {ratio(area, kit_area)} times its area.", ""]
    lines += ["## Layout", "", f"![{cell_name} layout]({cell_name}.png)", "",
              f"The picture is rendered by KLayout from build/gds/{cell_name}.gds with the kit's layer colours, "
              "except that NWell and pSD are drawn as outlines so the devices under them stay visible.", ""]

    # operating point
    lines += ["## Operating point", ""]
    lines += [f"Every figure is read where {cell_name} would sit among the library's own gates. {cell.clock} and "
              f"{cell.data} are driven by edges of the {REFERENCE} fanout-of-4 chain of the same Liberty: a rising "
              f"edge has {REFERENCE}'s rise transition and a falling edge its fall transition, each at the chain's "
              f"fixed point as the {REFERENCE} datasheet finds it. {output} drives {FANOUT} {REFERENCE} inputs "
              "with no wire. Setup and hold are read at the data edge's own slew and the rising clock's slew, and "
              "the high and low pulse widths at the slew of the clock edge that starts them. Tables are read "
              "linearly in each slew and in load, and a slew under a table's first index is extrapolated from "
              "its first two points.", ""]
    rows = []
    for corner in CORNERS:
        library = libraries[corner]
        found = figures[corner]
        rows.append([corner, f"{found['vdd']:g}", f"{library.voltage('VNW'):g}", f"{library.temperature():g}",
                     fmt(found["slew_rise"]), fmt(found["slew_fall"]), fmt(found["load"])])
    lines += grid(["corner", "VDD (V)", "VNW (V)", "temperature (C)", "rising edge (ns)", "falling edge (ns)",
                   f"{output} load (fF)"], rows)

    # timing
    lines += ["## Timing", ""]
    lines += [f"Times run from 50% to 50% and transitions from 20% to 80%. Setup and hold are given for a rising and "
              f"a falling {cell.data} against the rising {cell.clock}. A negative hold lets {cell.data} change "
              f"before the clock edge. Clock-to-{output} is named by {output}'s edge.", ""]
    timing_rows = (("setup_rise", f"setup, {cell.data} rising"), ("setup_fall", f"setup, {cell.data} falling"),
                   ("hold_rise", f"hold, {cell.data} rising"), ("hold_fall", f"hold, {cell.data} falling"),
                   ("cell_rise", f"clock-to-{output}, {output} rising"),
                   ("cell_fall", f"clock-to-{output}, {output} falling"),
                   ("rise_transition", f"{output} transition, rising"),
                   ("fall_transition", f"{output} transition, falling"),
                   ("pulse_high", f"minimum pulse width, {cell.clock} high"),
                   ("pulse_low", f"minimum pulse width, {cell.clock} low"))
    lines += grid(["figure (ns)"] + list(CORNERS),
                  [[label] + [fmt(figures[corner][key]) for corner in CORNERS] for key, label in timing_rows])

    # energy
    lines += ["## Energy", ""]
    lines += ["Internal energy is the Liberty's internal_power, which leaves out the load and the charge of the "
              f"input pins. When {output} holds, a clock edge draws its own pin's energy, the mean over the stored "
              f"values. When {output} changes, the rising clock's energy is in the arc to {output}. A {cell.data} "
              f"edge is read with {cell.clock} low, the mean over the stored values.", ""]
    lines += [f"The energy per cycle is an estimate from these tables. With {cell.data} steady it is the clock's "
              f"rise and fall plus C VDD^2 of the {cell.clock} pin. With {cell.data} toggling, {output} rises in "
              f"one cycle and falls in the next, so a cycle takes the mean of the two arcs, the clock's fall, "
              f"C VDD^2 of the {cell.clock} pin, the mean of the two {cell.data} edges, and half of C VDD^2 of the "
              f"{cell.data} pin and of the {output} load.", ""]
    energy_rows = (("clock_rise_power", f"{cell.clock} rise, {output} holds"),
                   ("clock_fall_power", f"{cell.clock} fall"),
                   ("q_rise_power", f"{cell.clock} rise, {output} rises"),
                   ("q_fall_power", f"{cell.clock} rise, {output} falls"),
                   ("data_rise_power", f"{cell.data} rise"), ("data_fall_power", f"{cell.data} fall"),
                   ("toggle", "energy per cycle, data toggling"), ("steady", "energy per cycle, data steady"))
    lines += grid(["figure (fJ)"] + list(CORNERS),
                  [[label] + [fmt(figures[corner][key]) for corner in CORNERS] for key, label in energy_rows])

    ours, theirs = energy["cells"][cell_name], energy["cells"][kit_cell]
    held = [f"{port} tied to {node}" for port, node in energy.get("held", {}).items()]
    netlists = {name: ("extracted netlist" if record["extracted"] else "schematic")
                for name, record in ((cell_name, ours), (kit_cell, theirs))}
    lines += [f"Simulated at {energy['corner']} with {energy['phase_us']:g} us phases, in the study's energy bench, "
              f"{cell_name} (its {netlists[cell_name]}) stands beside the kit's {kit_cell} (its "
              f"{netlists[kit_cell]}, PMOS bodies on VDD" + (f", {', '.join(held)}" if held else "") + "). "
              f"Two {REFERENCE} drive {cell.clock} and {cell.data} and four load {output}, and a cycle's energy "
              "counts the cell's VDD and VNW and VDD times the charge that the drivers put into the pins on their "
              "rising edges. The figures are "
              f"kept in {shown(sources.kit_figures)}, written by `{energy['generated_by']}` at commit "
              f"{energy['commit']}, and doc/compare.md shows them too. The ratio is ours over the kit's.", ""]
    rows = []
    estimate = figures[energy["corner"]] if energy["corner"] in figures else None
    for key, label in (("toggle", "energy per cycle, data toggling (fJ)"),
                       ("steady", "energy per cycle, data steady (fJ)")):
        rows.append([label, fmt(ours[key]), fmt(estimate[key]) if estimate else "n/a", fmt(theirs[key]),
                     ratio(ours[key], theirs[key])])
    lines += grid(["figure", f"{cell_name}, simulated", f"{cell_name}, Liberty estimate", kit_cell, "ratio"], rows)

    # leakage
    lines += ["## Leakage", ""]
    lines += [f"Leakage is given for every state of {cell.data}, {cell.clock} and the stored value, with VNW at VDD. "
              f"The standby figures are the mean over {cell.data} with {cell.clock} parked {level}, and the mean "
              "over every state is cell_leakage_power.", ""]
    whens = [when for when, _ in figures[CORNERS[0]]["states"]]
    for corner in CORNERS[1:]:
        if [when for when, _ in figures[corner]["states"]] != whens:
            raise DatasheetError(f"{libraries[corner].path}: {cell_name} lists other leakage states than "
                                 f"{libraries[CORNERS[0]].path}")
    rows = [[f"`{when}`" if when else "any"] + [fmt(figures[corner]["states"][index][1]) for corner in CORNERS]
            for index, when in enumerate(whens)]
    for stored in (0, 1):
        rows.append([f"stored {stored}, {cell.clock} {level}"]
                    + [fmt(figures[corner]["stored"][stored]) for corner in CORNERS])
    rows.append(["mean"] + [fmt(figures[corner]["leakage"]) for corner in CORNERS])
    lines += grid(["state (when)"] + [f"{corner} (pW)" for corner in CORNERS], rows)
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
            sources = Sources(liberties=liberties, kit_figures=kit_figures, lef=root / "lef" / f"{cell_name}.lef",
                              root=root)
            line = command(cell_name, out, args.lib_dir, args.kit_figures)
            page = render(cell_name, sources, line, libraries, kit_data)
            if not describe(cell_name, root).sequential:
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
