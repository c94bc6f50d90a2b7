"""Tap, cell-list and output-driver check of a placed or routed block, read from its DEF."""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

STAGES = ("placed", "routed")
ORIENTS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
ROTATED = {"E", "W", "FE", "FW"}
TOKEN = re.compile(r'"[^"]*"|\S+')

# DEF sections of items that end in ';', closed by END NAME
SECTIONS = {"COMPONENTS", "PINS", "NETS", "SPECIALNETS", "VIAS", "BLOCKAGES", "REGIONS", "GROUPS", "FILLS",
            "NONDEFAULTRULES", "PROPERTYDEFINITIONS", "PINPROPERTIES", "SCANCHAINS", "STYLES", "SLOTS"}
LEF_STATEMENTS = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS", "NAMESCASESENSITIVE",
                  "MANUFACTURINGGRID", "CLEARANCEMEASURE", "USEMINSPACING"}


class CheckError(Exception):
    """A missing or garbled input, which keeps the check from running."""


@dataclass
class Macro:
    name: str
    kind: str
    width: float
    height: float
    pins: dict = field(default_factory=dict)


@dataclass
class Component:
    name: str
    master: str
    x: int = None
    y: int = None
    orient: str = None
    halo: tuple = (0, 0, 0, 0)

    @property
    def placed(self):
        return self.x is not None


@dataclass
class Port:
    name: str
    direction: str = None


@dataclass
class Row:
    name: str
    site: str
    x: int
    y: int
    count: int
    step: int


@dataclass
class Segment:
    row: str
    y: int
    x0: int
    x1: int
    cells: list = field(default_factory=list)


@dataclass
class Design:
    path: Path
    units: int = None
    rows: list = field(default_factory=list)
    components: dict = field(default_factory=dict)
    ports: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)


@dataclass
class Library:
    cells: list
    row_cells: list
    tap: str
    latchup_max: float


@dataclass
class Result:
    item: str
    ok: bool
    message: str
    skipped: bool = False

    def __str__(self):
        status = "SKIP" if self.skipped else "PASS" if self.ok else "FAIL"
        return f"{status}  {self.item}: {self.message}"


# tokens

def tokens_of(path, text):
    found = []
    for index, line in enumerate(text.splitlines(), 1):
        for token in TOKEN.findall(line):
            if token.startswith("#"):
                break
            if token.endswith(";") and token != ";":
                found += [(token[:-1], index), (";", index)]
            else:
                found.append((token, index))
    return Stream(path, found)


class Stream:
    def __init__(self, path, tokens):
        self.path = path
        self.tokens = tokens
        self.position = 0

    def peek(self, ahead=0):
        index = self.position + ahead
        return self.tokens[index][0] if index < len(self.tokens) else None

    def line(self):
        index = min(self.position, len(self.tokens) - 1)
        return self.tokens[index][1] if self.tokens else 0

    def take(self, what="a token"):
        if self.position >= len(self.tokens):
            raise CheckError(f"{self.path}: ends early, while looking for {what} (truncated?)")
        token = self.tokens[self.position][0]
        self.position += 1
        return token

    def expect(self, token):
        line = self.line()
        found = self.take(repr(token))
        if found != token:
            raise CheckError(f"{self.path}:{line}: expected {token!r}, found {found!r}")

    def statement(self):
        """The tokens up to the next ';', with the line the statement starts on."""
        line = self.line()
        words = []
        while (word := self.take("';'")) != ";":
            words.append(word)
        return words, line


def number(path, line, text, kind=float):
    try:
        return kind(text)
    except (TypeError, ValueError):
        raise CheckError(f"{path}:{line}: {text!r} is not a number")


# LEF

def read_lef_dir(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise CheckError(f"{folder}: no such LEF folder")
    macros, sites = {}, {}
    for path in sorted(folder.glob("*.lef")):
        file_macros, file_sites = read_lef(path)
        twice = sorted(file_macros.keys() & macros.keys())
        if twice:
            raise CheckError(f"{path}: {', '.join(twice)} also defined in another LEF of {folder}")
        macros.update(file_macros)
        sites.update(file_sites)
    if not macros:
        raise CheckError(f"{folder}: no LEF macros found")
    return macros, sites


def read_lef(path):
    stream = tokens_of(path, Path(path).read_text())
    macros, sites = {}, {}
    while stream.peek() is not None:
        line = stream.line()
        keyword = stream.take()
        if keyword == "MACRO":
            macro = read_macro(stream, stream.take("a macro name"), line)
            if macro.name in macros:
                raise CheckError(f"{path}:{line}: macro {macro.name} is defined twice")
            macros[macro.name] = macro
        elif keyword == "SITE":
            name = stream.take("a site name")
            sites[name] = read_site(stream, name, line)
        elif keyword == "END" and stream.peek() == "LIBRARY":
            break
        elif keyword in LEF_STATEMENTS:
            while stream.take("';'") != ";":
                pass
        else:
            raise CheckError(f"{path}:{line}: unexpected {keyword!r} in a cell LEF")
    return macros, sites


def read_size(stream, words, line):
    if len(words) != 4 or words[2] != "BY":
        raise CheckError(f"{stream.path}:{line}: cannot read SIZE {' '.join(words[1:])}")
    return number(stream.path, line, words[1]), number(stream.path, line, words[3])


def read_site(stream, name, start):
    size = None
    while True:
        if stream.peek() == "END":
            stream.take()
            stream.expect(name)
            break
        words, line = stream.statement()
        if words and words[0] == "SIZE":
            size = read_size(stream, words, line)
    if size is None:
        raise CheckError(f"{stream.path}:{start}: site {name} has no SIZE")
    return size


def skip_block(stream):
    """Skips a PORT or OBS block up to its bare END."""
    while stream.take("END") != "END":
        pass


def read_macro(stream, name, start):
    kind, size, pins = None, None, {}
    while True:
        if stream.peek() == "END":
            stream.take()
            stream.expect(name)
            break
        if stream.peek() == "PIN":
            stream.take()
            pin = stream.take("a pin name")
            pins[pin] = read_pin(stream, pin)
            continue
        if stream.peek() == "OBS":
            stream.take()
            skip_block(stream)
            continue
        words, line = stream.statement()
        if words and words[0] == "CLASS":
            kind = " ".join(words[1:])
        elif words and words[0] == "SIZE":
            size = read_size(stream, words, line)
    if size is None:
        raise CheckError(f"{stream.path}:{start}: macro {name} has no SIZE")
    return Macro(name, kind or "", size[0], size[1], pins)


def read_pin(stream, name):
    direction = None
    while True:
        if stream.peek() == "END" and stream.peek(1) == name:
            stream.take()
            stream.take()
            return direction
        if stream.peek() == "PORT":
            stream.take()
            skip_block(stream)
            continue
        words, line = stream.statement()
        if words and words[0] == "DIRECTION":
            if len(words) < 2:
                raise CheckError(f"{stream.path}:{line}: pin {name} has an empty DIRECTION")
            direction = words[1]


# DEF

def read_def(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such DEF file")
    stream = tokens_of(path, path.read_text())
    design = Design(path)
    while True:
        if stream.peek() is None:
            raise CheckError(f"{path}: ends without END DESIGN (truncated?)")
        if stream.peek() == "END" and stream.peek(1) == "DESIGN":
            break
        if stream.peek() in SECTIONS:
            read_section(stream, design)
            continue
        words, line = stream.statement()
        if words[:1] == ["UNITS"]:
            if words[1:3] != ["DISTANCE", "MICRONS"] or len(words) != 4:
                raise CheckError(f"{path}:{line}: cannot read UNITS {' '.join(words[1:])}")
            design.units = number(path, line, words[3], int)
        elif words[:1] == ["ROW"]:
            design.rows.append(read_row(path, words, line))
    if design.units is None or design.units <= 0:
        raise CheckError(f"{path}: no UNITS DISTANCE MICRONS")
    return design


def read_section(stream, design):
    path = stream.path
    name = stream.take()
    line = stream.line()
    header = []
    if name != "PROPERTYDEFINITIONS":
        header, line = stream.statement()
        if len(header) != 1:
            raise CheckError(f"{path}:{line}: cannot read the {name} header")
    items = 0
    while not (stream.peek() == "END" and stream.peek(1) == name):
        words, item_line = stream.statement()
        items += 1
        if name == "COMPONENTS":
            add_unique(design.components, read_component(path, words, item_line), path, item_line)
        elif name == "PINS":
            add_unique(design.ports, read_port(path, words, item_line), path, item_line)
        elif name == "NETS":
            net = words[1] if len(words) > 1 else None
            if words[:1] != ["-"] or net is None:
                raise CheckError(f"{path}:{item_line}: cannot read the net {' '.join(words)!r}")
            if net in design.nets:
                raise CheckError(f"{path}:{item_line}: net {net} appears twice")
            design.nets[net] = read_connections(path, words, item_line)
    stream.take()
    stream.take()
    if header:
        declared = number(path, line, header[0], int)
        if declared != items:
            raise CheckError(f"{path}:{line}: {name} says {declared} items but holds {items}")


def add_unique(table, item, path, line):
    if item.name in table:
        raise CheckError(f"{path}:{line}: {item.name} appears twice")
    table[item.name] = item


def read_row(path, words, line):
    # ROW name site x y orient [DO n BY m] [STEP dx dy]
    if len(words) < 6:
        raise CheckError(f"{path}:{line}: cannot read the row {' '.join(words)!r}")
    row = Row(words[1], words[2], number(path, line, words[3], int), number(path, line, words[4], int), 1, 0)
    rest = words[6:]
    if rest[:1] == ["DO"]:
        if len(rest) < 4 or rest[2] != "BY":
            raise CheckError(f"{path}:{line}: cannot read DO of row {row.name}")
        row.count = number(path, line, rest[1], int)
        if number(path, line, rest[3], int) != 1:
            raise CheckError(f"{path}:{line}: row {row.name} is a vertical row, which this check does not handle")
        rest = rest[4:]
    if rest[:1] == ["STEP"]:
        if len(rest) < 3:
            raise CheckError(f"{path}:{line}: cannot read STEP of row {row.name}")
        row.step = number(path, line, rest[1], int)
    return row


def options(words):
    """Splits the '+ KEYWORD ...' options that follow an item's name."""
    found, current = [], None
    for word in words:
        if word == "+":
            current = []
            found.append(current)
        elif current is None:
            return None
        else:
            current.append(word)
    return found


def read_component(path, words, line):
    parts = options(words[3:]) if len(words) >= 3 and words[0] == "-" else None
    if parts is None:
        raise CheckError(f"{path}:{line}: cannot read the component {' '.join(words)!r}")
    component = Component(words[1], words[2])
    for part in parts:
        if part[:1] in (["PLACED"], ["FIXED"], ["COVER"]):
            if len(part) != 6 or part[1] != "(" or part[4] != ")" or part[5] not in ORIENTS:
                raise CheckError(f"{path}:{line}: cannot read the placement of {component.name}: {' '.join(part)}")
            component.x = number(path, line, part[2], int)
            component.y = number(path, line, part[3], int)
            component.orient = part[5]
        elif part[:1] == ["HALO"]:
            values = part[2:] if part[1:2] == ["SOFT"] else part[1:]
            if len(values) != 4:
                raise CheckError(f"{path}:{line}: cannot read the halo of {component.name}")
            component.halo = tuple(number(path, line, value, int) for value in values)
    return component


def read_port(path, words, line):
    parts = options(words[2:]) if len(words) >= 2 and words[0] == "-" else None
    if parts is None:
        raise CheckError(f"{path}:{line}: cannot read the pin {' '.join(words)!r}")
    port = Port(words[1])
    for part in parts:
        if part[:1] == ["DIRECTION"] and len(part) > 1:
            port.direction = part[1]
    return port


def read_connections(path, words, line):
    connections = []
    index = 2
    if words[index:index + 1] == ["MUSTJOIN"]:
        index += 1
    while index < len(words) and words[index] != "+":
        if words[index] != "(" or ")" not in words[index:]:
            raise CheckError(f"{path}:{line}: cannot read the connections of net {words[1]}")
        end = words.index(")", index)
        group = words[index + 1:end]
        if len(group) < 2 or group[0] == "*":
            raise CheckError(f"{path}:{line}: cannot read the connection ( {' '.join(group)} ) of net {words[1]}")
        connections.append((group[0], group[1]))
        index = end + 1
    return connections


# inputs

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CheckError(f"{path}: no such file")
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: cannot parse: {error}")


def read_library(config, template):
    table = read_toml(config)
    library = table.get("library")
    cells = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise CheckError(f"{config}: no [library] cells list")
    entries = table.get("cell", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CheckError(f"{config}: cell must be an array of [[cell]] tables")
    off_row = {entry.get("name") for entry in entries if entry.get("row", True) is False}

    taps = read_toml(template).get("taps")
    tap, limit = (taps.get("cell"), taps.get("latchup_max")) if isinstance(taps, dict) else (None, None)
    if not isinstance(tap, str) or not isinstance(limit, (int, float)) or isinstance(limit, bool):
        raise CheckError(f"{template}: [taps] needs cell and latchup_max")
    row_cells = [cell for cell in cells if cell not in off_row]
    if tap not in row_cells:
        raise CheckError(f"{config}: the tap cell {tap} is not a row cell of the library")
    return Library(cells, row_cells, tap, float(limit))


# geometry, in database units

def extent(component, macros, units):
    macro = macros[component.master]
    width, height = macro.width, macro.height
    if component.orient in ROTATED:
        width, height = height, width
    return (component.x, component.y,
            component.x + round(width * units), component.y + round(height * units))


def segments_of(design, sites, blockages):
    segments, by_y = [], {}
    for row in design.rows:
        if row.site not in sites:
            raise CheckError(f"{design.path}: row {row.name} uses site {row.site}, which no LEF defines")
        site_width, site_height = (round(value * design.units) for value in sites[row.site])
        step = row.step or site_width
        by_y.setdefault(row.y, []).append((row.x, row.x + (row.count - 1) * step + site_width, row.name, site_height))

    for y, spans in sorted(by_y.items()):
        spans.sort()
        merged = []
        for x0, x1, name, height in spans:
            if merged and x0 <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], x1)
            else:
                merged.append([x0, x1, name, height])

        # cut every run where a macro and its halo cross the row
        for x0, x1, name, height in merged:
            pieces = [(x0, x1)]
            for bx0, by0, bx1, by1 in blockages:
                if by0 >= y + height or by1 <= y:
                    continue
                pieces = [(left, right) for a, b in pieces
                          for left, right in ((a, min(b, bx0)), (max(a, bx1), b)) if left < right]
            segments += [Segment(name, y, a, b) for a, b in pieces]
    return segments


def reach(cell, tap):
    """From the far edge of the cell to the near edge of the tap."""
    return max(cell[2] - tap[2], tap[0] - cell[0], 0)


def um(value, units):
    return f"{value / units:.3f} um"


def label(segment, units):
    return f"row {segment.row} (x {segment.x0 / units:.3f} to {segment.x1 / units:.3f} um)"


# checks

def check(def_path, stage, lef_dir, config, template):
    if stage not in STAGES:
        raise CheckError(f"stage {stage!r} is not one of {', '.join(STAGES)}")
    library = read_library(config, template)
    macros, sites = read_lef_dir(lef_dir)
    design = read_def(def_path)
    used = {component.master for component in design.components.values()}
    for cell in library.cells:
        if cell not in macros and (cell in library.row_cells or cell in used):
            raise CheckError(f"{lef_dir}: no LEF of the library cell {cell}")

    results = cell_list(design, library, macros, stage)
    results += taps(design, library, macros, sites)
    if stage == "routed":
        results += outputs(design, library, macros)
    return results


def cell_list(design, library, macros, stage):
    results = []
    counts = {}
    for component in design.components.values():
        counts[component.master] = counts.get(component.master, 0) + 1

    # a row cell with supply pins only, other than the tap, is a filler
    fillers = {cell for cell in library.row_cells if cell != library.tap
               and all(direction == "INOUT" for direction in macros[cell].pins.values())}

    for cell in library.row_cells:
        found = counts.get(cell, 0)
        if stage == "placed" and cell in fillers:
            results.append(Result(f"cell {cell}", True, f"{count(found, 'instance')}, exempt at the placed stage "
                                  "because fillers are inserted after routing", skipped=True))
        else:
            results.append(Result(f"cell {cell}", found > 0, count(found, "instance") if found else "no instance"))

    foreign = sorted(f"{component.name} ({component.master})" for component in design.components.values()
                     if component.master not in library.cells)
    message = "every instance is a cell of the library"
    if foreign:
        message = f"{count(len(foreign), 'instance')} of cells outside the library: {listing(foreign)}"
    results.append(Result("foreign cells", not foreign, message))
    return results


def count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def listing(names, most=5):
    shown = ", ".join(names[:most])
    return shown + (f" and {len(names) - most} more" if len(names) > most else "")


def taps(design, library, macros, sites):
    units = design.units
    blockages = []
    for component in design.components.values():
        macro = macros.get(component.master)
        is_macro = component.master in library.cells and component.master not in library.row_cells
        if component.placed and macro and (is_macro or macro.kind.startswith("BLOCK")):
            x0, y0, x1, y1 = extent(component, macros, units)
            left, bottom, right, top = component.halo
            blockages.append((x0 - left, y0 - bottom, x1 + right, y1 + top))
    segments = segments_of(design, sites, blockages)
    if not segments:
        raise CheckError(f"{design.path}: no ROW")

    # sort every row cell into its segment
    stray = []
    for component in design.components.values():
        if component.master not in library.row_cells:
            continue
        if not component.placed:
            stray.append(f"{component.name} (not placed)")
            continue
        box = extent(component, macros, units)
        home = next((segment for segment in segments
                     if box[1] == segment.y and segment.x0 <= box[0] and box[2] <= segment.x1), None)
        if home is None:
            stray.append(f"{component.name} at ({um(box[0], units)}, {um(box[1], units)})")
        else:
            home.cells.append((component, box))
    message = "every row cell is placed inside a row segment"
    if stray:
        message = f"{count(len(stray), 'row cell')} outside every row segment: {listing(stray)}"
    results = [Result("placement", not stray, message)]

    # row ends
    for segment in segments:
        tapped = [box for component, box in segment.cells if component.master == library.tap]
        missing = [side for side, found in (("left", any(box[0] == segment.x0 for box in tapped)),
                                            ("right", any(box[2] == segment.x1 for box in tapped))) if not found]
        message = f"{library.tap} at both ends"
        if missing:
            message = f"no {library.tap} at the {' and '.join(missing)} end{'s' if len(missing) > 1 else ''}"
        results.append(Result(label(segment, units), not missing, message))

    # distance to the nearest tap of the same segment; a tap across a macro or a gap does not count, since
    # the NWell is broken there
    limit = round(library.latchup_max * units)
    worst, over = None, 0
    for segment in segments:
        tapped = [(component, box) for component, box in segment.cells if component.master == library.tap]
        for component, box in segment.cells:
            if component.master == library.tap:
                continue
            nearest = min(((reach(box, tap_box), tap) for tap, tap_box in tapped), default=(None, None),
                          key=lambda pair: pair[0])
            distance = nearest[0] if nearest[0] is not None else float("inf")
            over += distance > limit
            if worst is None or distance > worst[0]:
                worst = (distance, component, nearest[1], segment)
    if worst is None:
        return results + [Result("tap distance", True, "no row cell besides taps")]
    distance, component, tap, segment = worst
    if tap is None:
        message = f"{component.name} ({component.master}) has no {library.tap} in {label(segment, units)}"
    else:
        message = (f"worst {um(distance, units)} from {component.name} ({component.master}) to {tap.name} "
                   f"in {label(segment, units)}, limit {um(limit, units)}")
    if over:
        message = f"{count(over, 'cell')} beyond the limit, {message}"
    return results + [Result("tap distance", not over, message)]


def outputs(design, library, macros):
    owner = {}
    for net, connections in design.nets.items():
        for instance, pin in connections:
            if instance == "PIN":
                if pin not in design.ports:
                    raise CheckError(f"{design.path}: net {net} names the unknown pin {pin}")
            elif instance not in design.components:
                raise CheckError(f"{design.path}: net {net} names the unknown instance {instance}")
            else:
                master = macros.get(design.components[instance].master)
                if master and pin not in master.pins:
                    raise CheckError(f"{design.path}: net {net} names {instance} {pin}, "
                                     f"but {master.name} has no pin {pin}")
            if (instance, pin) in owner:
                raise CheckError(f"{design.path}: {instance} {pin} is on both net {owner[instance, pin]} and net {net}")
            owner[instance, pin] = net

    results = []
    for port in sorted(design.ports.values(), key=lambda port: port.name):
        if port.direction != "OUTPUT":
            continue
        item = f"output {port.name}"
        net = owner.get(("PIN", port.name))
        if net is None:
            results.append(Result(item, False, "on no net"))
            continue

        others, drivers = [], []
        for instance, pin in design.nets[net]:
            if instance == "PIN":
                if pin != port.name:
                    others.append(f"{(design.ports[pin].direction or 'undirected').lower()} port {pin}")
                continue
            master = design.components[instance].master
            direction = macros[master].pins[pin] if master in macros else None
            if direction != "INPUT":
                drivers.append((instance, pin, master, direction))

        names = [f"{instance} {pin} ({master})" for instance, pin, master, direction in drivers]
        if others:
            results.append(Result(item, False, f"net {net} also holds {listing(others)}"))
        elif not drivers:
            results.append(Result(item, False, f"net {net} has no driver"))
        elif len(drivers) > 1:
            results.append(Result(item, False, f"net {net} has {len(drivers)} drivers: {listing(names)}"))
        else:
            instance, pin, master, direction = drivers[0]
            if master not in library.row_cells:
                results.append(Result(item, False, f"driven by {names[0]}, which is not a row cell of the library"))
            elif direction != "OUTPUT":
                results.append(Result(item, False, f"driven by {names[0]}, whose pin is {direction}, not OUTPUT"))
            else:
                results.append(Result(item, True, f"driven by {names[0]}"))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="erva blockcheck",
                                     description="Check the taps, the cell list and the output drivers of a block.")
    parser.add_argument("--def", dest="def_path", required=True, help="DEF of the placed or routed block")
    parser.add_argument("--stage", choices=STAGES, default="routed")
    parser.add_argument("--lef-dir", default="lef", help="folder of the cells' LEF")
    parser.add_argument("--config", default="signoff/erva.toml", help="signoff configuration with the [library]")
    parser.add_argument("--template", default="template.toml", help="template with the [taps] table")
    args = parser.parse_args(argv)

    try:
        results = check(args.def_path, args.stage, args.lef_dir, args.config, args.template)
    except (CheckError, OSError, UnicodeDecodeError) as error:
        print(f"blockcheck: error: {error}", file=sys.stderr)
        return 2

    for result in results:
        print(result)
    counted = [result for result in results if not result.skipped]
    failed = sum(not result.ok for result in counted)
    print(f"blockcheck: {len(counted)} checks, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
