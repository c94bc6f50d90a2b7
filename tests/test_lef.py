"""The committed LEF views against the built GDS, the schematics and template.toml."""

import re
from pathlib import Path

import klayout.db as db
import pytest

from erva import lef as erva_lef
from erva import layers, spice, template
from template_checks import Drawn

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TABLE = template.load()
POWER = {"VDD": "POWER", "VDDH": "POWER", "VNW": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


# reading

class Reader:
    """Just enough of LEF 5.7 for the cell and site views that Magic and erva.lef write."""

    def __init__(self, path):
        try:
            text = Path(path).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise LefError(f"{path}: cannot read ({error})") from None
        self.path = path
        self.tokens = []
        for number, line in enumerate(text.splitlines(), start=1):
            for word in line.split("#")[0].replace(";", " ; ").split():
                self.tokens.append((number, word))
        self.position = 0

    def fail(self, message):
        line = self.tokens[min(self.position, len(self.tokens) - 1)][0] if self.tokens else 0
        raise LefError(f"{self.path}, line {line}: {message}")

    def next(self):
        if self.position >= len(self.tokens):
            self.fail("unexpected end of file")
        word = self.tokens[self.position][1]
        self.position += 1
        return word

    def statement(self):
        words = []
        while (word := self.next()) != ";":
            words.append(word)
        return words

    def end(self, name):
        if (word := self.next()) != name:
            self.fail(f"expected END {name}, found END {word}")

    def read(self):
        view = {"macros": {}, "sites": {}}
        while self.position < len(self.tokens):
            word = self.next()
            if word == "MACRO":
                name = self.next()
                view["macros"][name] = self.macro(name)
            elif word == "SITE":
                name = self.next()
                view["sites"][name] = self.block(name)
            elif word == "END":
                self.end("LIBRARY")
                if self.position != len(self.tokens):
                    self.fail("text after END LIBRARY")
                return view
            else:
                self.statement()
        self.fail("no END LIBRARY")

    def block(self, name):
        fields = {}
        while (word := self.next()) != "END":
            fields[word] = self.statement()
        self.end(name)
        return fields

    def macro(self, name):
        macro = {"pins": {}}
        while (word := self.next()) != "END":
            if word == "PIN":
                pin = self.next()
                macro["pins"][pin] = self.pin(pin)
            elif word == "OBS":
                self.port()
            else:
                macro[word] = self.statement()
        self.end(name)
        return macro

    def pin(self, name):
        pin = {"rects": []}
        while (word := self.next()) != "END":
            if word == "PORT":
                pin["rects"] += self.port()
            else:
                pin[word] = self.statement()
        self.end(name)
        return pin

    def port(self):
        rects, layer = [], None
        while (word := self.next()) != "END":
            words = self.statement()
            if word == "LAYER":
                if len(words) != 1:
                    self.fail(f"LAYER needs one name, got {words}")
                layer = words[0]
            elif word == "RECT":
                if layer is None:
                    self.fail("RECT before any LAYER")
                try:
                    values = [float(value) for value in words]
                except ValueError:
                    values = []
                if len(values) != 4:
                    self.fail(f"RECT needs four numbers, got {words}")
                rects.append((layer, values))
            else:
                self.fail(f"unexpected {word} in a port")
        return rects


def read_lef(path):
    return Reader(path).read()


# comparing

def expected_pins(schematic, cell):
    """USE and DIRECTION of every port, found from the schematic's devices.

    An output is a port that some device connects to a rail; a pass gate's far side, such as a pass-gate
    flip-flop's D, is an input.
    """
    ports, devices = spice.subckt(schematic, cell)
    gates = {device["gate"] for device in devices.values()}
    channels = {device[key] for device in devices.values() for key in ("drain", "source")}
    driven = {device[near] for device in devices.values() for near, far in (("drain", "source"), ("source", "drain"))
              if device[far] in POWER}
    pins = {}
    for port in ports:
        if port in POWER:
            pins[port] = (POWER[port], "INOUT")
        elif port in driven:
            pins[port] = ("SIGNAL", "OUTPUT")
        elif port in gates or port in channels:
            pins[port] = ("SIGNAL", "INPUT")
        else:
            pins[port] = ("SIGNAL", "unconnected in the schematic")
    return pins


def compare(path, drawn, cell, pins):
    """Problems of one cell LEF against its GDS and its schematic's pins; a garbled LEF raises LefError."""
    view = read_lef(path)
    macro = view["macros"].get(cell)
    if macro is None:
        return [f"{path}: no MACRO {cell}"]
    problems = []
    expected = erva_lef.macro_class(cell).split()
    if macro.get("CLASS") != expected:
        problems.append(f"{cell}: CLASS {macro.get('CLASS')}, not {' '.join(expected)}")
    if macro.get("SITE") != [TABLE["site"]["name"]]:
        problems.append(f"{cell}: SITE {macro.get('SITE')}, not {TABLE['site']['name']}")
    outline = drawn.outline()
    size = macro.get("SIZE", [])
    try:
        width, height = drawn.units(float(size[0])), drawn.units(float(size[2]))
    except (IndexError, ValueError):
        raise LefError(f"{path}: SIZE of {cell} is {size}, not W BY H") from None
    if (width, height) != (outline.width(), outline.height()) or size[1] != "BY":
        problems.append(f"{cell}: SIZE {' '.join(size)} differs from the GDS outline "
                        f"{drawn.microns(outline.width())} BY {drawn.microns(outline.height())}")

    for name in sorted(set(pins) - set(macro["pins"])):
        problems.append(f"{cell}: schematic port {name} has no PIN")
    for name in sorted(set(macro["pins"]) - set(pins)):
        problems.append(f"{cell}: PIN {name} is not a port of the schematic")

    for name, pin in macro["pins"].items():
        if name in pins:
            use, direction = pins[name]
            if pin.get("USE") != [use]:
                problems.append(f"{cell}: PIN {name} has USE {pin.get('USE')}, expected {use}")
            if pin.get("DIRECTION") != [direction]:
                problems.append(f"{cell}: PIN {name} has DIRECTION {pin.get('DIRECTION')}, expected {direction}")
        rects = [values for layer, values in pin["rects"] if layer == "Metal1"]
        if not rects:
            problems.append(f"{cell}: PIN {name} has no Metal1 port")
        labelled = drawn.pin(name) & drawn.region(layers.METAL1)
        for values in rects:
            rect = drawn.box(*values)
            if not (db.Region(rect) - labelled).is_empty():
                problems.append(f"{cell}: PIN {name} RECT {' '.join(f'{value:.3f}' for value in values)} "
                                f"is not on a Metal1 pin shape labelled {name}")
    return problems


# committed views

def test_cell_lef(gds, lef, cell):
    schematic = ROOT / "cells" / cell / f"{cell}.spice"
    assert compare(lef[cell], Drawn(gds[cell]), cell, expected_pins(schematic, cell)) == []


def test_cell_lef_power_pins(lef, cell):
    pins = read_lef(lef[cell])["macros"][cell]["pins"]
    assert (pins["VDD"]["USE"], pins["VNW"]["USE"], pins["VSS"]["USE"]) == (["POWER"], ["POWER"], ["GROUND"])


def test_cell_lef_first_line(lef, cell):
    first = lef[cell].read_text().splitlines()[0]
    assert first.startswith(f"# generated by python -m erva.lef {cell} ")


def test_site_lef(lef):
    text = lef["site"].read_text()
    assert text == erva_lef.site_lef()
    site = read_lef(lef["site"])["sites"]["ErvaCore"]
    assert site["SIZE"] == ["0.480", "BY", "4.200"]
    assert site["CLASS"] == ["CORE"] and site["SYMMETRY"] == ["Y"]
    assert re.search(r"^\s*SIZE 0\.480 BY 4\.200 ;$", text, re.MULTILINE)


# cases past each limit

BROKEN = [
    ("INV_X1_pin_moved.lef", "PIN A RECT 0.625 1.400 0.835 1.960 is not on a Metal1 pin shape labelled A"),
    ("INV_X1_pin_missing.lef", "schematic port Y has no PIN"),
    ("INV_X1_direction.lef", "PIN Y has DIRECTION ['INPUT'], expected OUTPUT"),
    ("INV_X1_use.lef", "PIN VNW has USE ['GROUND'], expected POWER"),
    ("INV_X1_size.lef", "SIZE 1.435 BY 4.200 differs"),
    ("INV_X1_extra_pin.lef", "PIN Z is not a port of the schematic"),
    ("INV_X1_other_macro.lef", "no MACRO INV_X1"),
]


@pytest.mark.parametrize("name, message", BROKEN, ids=[name for name, _ in BROKEN])
def test_broken_lef(gds, name, message):
    schematic = ROOT / "cells" / "INV_X1" / "INV_X1.spice"
    problems = compare(CASES / "lef" / name, Drawn(gds["INV_X1"]), "INV_X1", expected_pins(schematic, "INV_X1"))
    assert any(message in problem for problem in problems), problems


@pytest.mark.parametrize("name, message", [
    ("INV_X1_garbled.lef", "RECT needs four numbers"),
    ("INV_X1_truncated.lef", "unexpected end of file"),
    ("INV_X1_bad_end.lef", "expected END A, found END Y"),
    ("absent.lef", "cannot read"),
])
def test_garbled_lef(gds, name, message):
    schematic = ROOT / "cells" / "INV_X1" / "INV_X1.spice"
    with pytest.raises(LefError, match=re.escape(message)):
        compare(CASES / "lef" / name, Drawn(gds["INV_X1"]), "INV_X1", expected_pins(schematic, "INV_X1"))


# erva.lef.pins

def test_pins_of_every_kind():
    settings = erva_lef.pins(CASES / "spice" / "ports.spice", "PORTS", CASES / "spice" / "ports.toml")
    found = {settings[index]: tuple(settings[index + 1:index + 3]) for index in range(0, len(settings), 3)}
    assert found == {
        "A": ("signal", "input"),
        "EN": ("signal", "input"),
        "Y": ("signal", "output"),
        "Z": ("signal", "output"),
        "VDD": ("power", "inout"),
        "VDDH": ("power", "inout"),
        "VNW": ("power", "inout"),
        "VSS": ("ground", "inout"),
    }
    assert settings[0::3] == ["A", "EN", "Y", "Z", "VDD", "VDDH", "VNW", "VSS"]


@pytest.mark.parametrize("name, expected", [
    ("INV_X1", ["A", "signal", "input", "Y", "signal", "output", "VDD", "power", "inout",
                "VNW", "power", "inout", "VSS", "ground", "inout"]),
    ("FILL", ["VDD", "power", "inout", "VNW", "power", "inout", "VSS", "ground", "inout"]),
    ("DFF_PG", ["D", "signal", "input", "CK", "signal", "input", "Q", "signal", "output", "VDD", "power", "inout",
                "VNW", "power", "inout", "VSS", "ground", "inout"]),
])
def test_pins_of_cells(name, expected):
    assert erva_lef.pins(ROOT / "cells" / name / f"{name}.spice", name) == expected


def test_pins_of_missing_schematic():
    with pytest.raises(spice.SchematicError, match="no such schematic"):
        erva_lef.pins(CASES / "spice" / "absent.spice", "PORTS", CASES / "spice" / "ports.toml")


@pytest.mark.parametrize("name, expected", [("INV_X1", "CORE"), ("NAND2_X1", "CORE"), ("BUF_X2", "CORE"),
                                            ("TAP_VNW", "CORE WELLTAP"), ("FILL", "CORE SPACER")])
def test_macro_class(name, expected):
    assert erva_lef.macro_class(name) == expected
    text = (ROOT / "lef" / f"{name}.lef").read_text()
    assert re.findall(r"^\s*CLASS (.*?) ;", text, re.M) == [expected]


def test_macro_class_needs_the_cell_table():
    with pytest.raises(OSError):
        erva_lef.macro_class("NOCELL")
