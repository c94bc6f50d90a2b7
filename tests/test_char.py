"""Characteriser: functions and arcs, ngspice runs, benches against second simulations, committed Liberty."""

import bisect
import itertools
from functools import lru_cache
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from erva import corners
from erva.char import cells, measure, ngspice, run
from erva.char.cells import Cell, CellError
from erva.char.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "char"
EXTRACTED = ROOT / "build" / "extracted"
CI_CORNERS = ("typ_0p40V_25C", "slow_0p36V_m40C", "typ_1p20V_25C")
FAST = "typ_1p20V_25C"
RAILS = ["VDD", "VNW", "VSS"]
NS, FF, FJ, PW = 1e-9, 1e-15, 1e-15, 1e-12
UNITS = {"ff": 1e-15, "pf": 1e-12}


def text(value):
    return str(value).strip('"')


@lru_cache
def liberty(corner_name):
    return parse_liberty((ROOT / "lib" / f"erva_{corner_name}.lib").read_text())


def capacitance_unit(corner_name):
    """Farads of the Liberty's capacitive_load_unit; its energy unit is that times 1 V squared."""
    number, unit = liberty(corner_name)["capacitive_load_unit"]
    return float(number) * UNITS[str(unit).lower()]


def axes(group):
    return [float(x) for x in group.get_array("index_1")[0]], [float(x) for x in group.get_array("index_2")[0]]


def timing(cell_name, pin, output, kind="timing", corner_name=FAST):
    for group in liberty(corner_name).get_group("cell", cell_name).get_group("pin", output).get_groups(kind):
        if text(group["related_pin"]) == pin:
            return group
    raise KeyError(f"{cell_name}: no {kind} {pin} -> {output}")


def interpolate(group, slew, load):
    """Bilinear between index points, as a timer reads the table (slew in ns, load in fF)."""
    slews, loads = axes(group)
    values = group.get_array("values")
    assert slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1], (slew, load)
    i = min(bisect.bisect_right(slews, slew) - 1, len(slews) - 2)
    j = min(bisect.bisect_right(loads, load) - 1, len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    w = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - w) * values[i][j] + u * (1 - w) * values[i + 1][j]
            + (1 - u) * w * values[i][j + 1] + u * w * values[i + 1][j + 1])


def near(expected, rel):
    """pytest.approx without its absolute floor of 1e-12, which would swallow femtofarads and femtojoules."""
    return pytest.approx(expected, rel=rel, abs=0)


def logic(name, inputs, function):
    return Cell(name=name, ports=[*inputs, "Y", *RAILS], functions={"Y": function})


def deck(title, corner, netlist, *lines):
    return "\n".join([f"* {title}", ngspice.models(corner.process), f".include {netlist}", f".temp {corner.temp}",
                      ".option reltol=1e-4 abstol=1e-15 vntol=1e-7",
                      f"VVDD VDD 0 {corner.vdd}", f"VVNW VNW 0 {corner.vdd}", "VVSS VSS 0 0",
                      *lines, ".end"]) + "\n"


@pytest.fixture(scope="module")
def fast():
    return corners.get(FAST)


@pytest.fixture(scope="module")
def inverter():
    path = EXTRACTED / "INV_X1.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make extract first", pytrace=False)
    return path


# functions

TWO_INPUTS = {
    "A & B": lambda a, b: a & b,
    "A | B": lambda a, b: a | b,
    "A ^ B": lambda a, b: a ^ b,
    "!A": lambda a, b: 1 - a,
    "!!A": lambda a, b: a,
    "!(A & B)": lambda a, b: 1 - (a & b),
    "( A|B )": lambda a, b: a | b,
}


@pytest.mark.parametrize("function", list(TWO_INPUTS))
def test_operators(function):
    for a, b in itertools.product((0, 1), repeat=2):
        assert cells.evaluate(function, dict(A=a, B=b)) == TWO_INPUTS[function](a, b), (a, b)


@pytest.mark.parametrize("function, reference", [
    ("!A & B", lambda a, b, c: (1 - a) & b),
    ("!A | B", lambda a, b, c: (1 - a) | b),
    ("A | B & C", lambda a, b, c: a | (b & c)),
    ("A & B | C", lambda a, b, c: (a & b) | c),
    ("(A | B) & C", lambda a, b, c: (a | b) & c),
    ("!(A | B) & C", lambda a, b, c: (1 - (a | b)) & c),
    ("A & (B | !C)", lambda a, b, c: a & (b | (1 - c))),
    ("!(A & (B | C))", lambda a, b, c: 1 - (a & (b | c))),
])
def test_precedence_and_parentheses(function, reference):
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert cells.evaluate(function, dict(A=a, B=b, C=c)) == reference(a, b, c), (a, b, c)


@pytest.mark.parametrize("function, reference", [
    ("A ^ B & C", lambda a, b, c: (a ^ b) & c),
    ("A | B ^ C", lambda a, b, c: a | (b ^ c)),
])
def test_xor_binds_as_in_liberty(function, reference):
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert cells.evaluate(function, dict(A=a, B=b, C=c)) == reference(a, b, c), (a, b, c)


@pytest.mark.parametrize("function, message", [
    ("A & D", "no pin D"),
    ("(A & B", "unbalanced"),
    ("!(A", "unbalanced"),
    ("A & B)", "trailing"),
    ("A B", "trailing"),
    ("A &", "missing operand"),
    ("A | | B", "missing operand"),
    ("!", "missing operand"),
    ("()", "missing operand"),
    ("A + B", "unexpected"),
    ("", "empty"),
])
def test_garbled_functions(function, message):
    with pytest.raises(CellError, match=message):
        cells.evaluate(function, dict(A=1, B=0))


# arcs

def test_nand_arcs():
    assert logic("NAND2", ["A", "B"], "!(A & B)").arcs() == [
        ("A", "Y", "negative_unate", [{"B": 1}]),
        ("B", "Y", "negative_unate", [{"A": 1}]),
    ]


def test_positive_arcs():
    assert logic("OR2", ["A", "B"], "A | B").arcs() == [
        ("A", "Y", "positive_unate", [{"B": 0}]),
        ("B", "Y", "positive_unate", [{"A": 0}]),
    ]


def test_xor_arcs():
    assert logic("XOR2", ["A", "B"], "A ^ B").arcs() == [
        ("A", "Y", "non_unate", [{"B": 0}, {"B": 1}]),
        ("B", "Y", "non_unate", [{"A": 0}, {"A": 1}]),
    ]


def test_ignored_input_has_no_arc():
    assert logic("ODD", ["A", "B", "C"], "!(A & C)").arcs() == [
        ("A", "Y", "negative_unate", [{"B": 0, "C": 1}, {"B": 1, "C": 1}]),
        ("C", "Y", "negative_unate", [{"A": 1, "B": 0}, {"A": 1, "B": 1}]),
    ]


# cell descriptions

def describe(root, name, description):
    folder = root / "cells" / name
    folder.mkdir(parents=True)
    (folder / f"{name}.toml").write_text(description)
    (folder / f"{name}.spice").write_text((ROOT / "cells/INV_X1/INV_X1.spice").read_text().replace("INV_X1", name))
    (root / "lef").mkdir(exist_ok=True)
    (root / "lef" / f"{name}.lef").write_text((ROOT / "lef/INV_X1.lef").read_text().replace("INV_X1", name))


def test_load_committed_inverter():
    inverter = cells.load("INV_X1")
    assert (inverter.kind, inverter.inputs, inverter.outputs) == ("logic", ["A"], ["Y"])
    assert inverter.area == pytest.approx(float(liberty(FAST).get_group("cell", "INV_X1")["area"]))


def test_load_own_description(tmp_path):
    describe(tmp_path, "COPY_X1", 'kit = "sg13g2_inv_1"\n\n[function]\nY = "!A"\n')
    copy = cells.load("COPY_X1", root=tmp_path)
    assert copy.functions == {"Y": "!A"} and copy.ports == ["A", "Y", *RAILS]


@pytest.mark.parametrize("description, message", [
    (None, "no such cell description"),
    ('[function]\nZ = "!A"\n', "output Z is not a port"),
    ('kit = "sg13g2_inv_1"\n', r"needs a \[function\] table"),
    ('[function]\nY = "!B"\n', "no pin B"),
    ('[function]\nY = "!(A"\n', "unbalanced"),
])
def test_load_errors(tmp_path, description, message):
    if description is not None:
        describe(tmp_path, "BAD_X1", description)
    with pytest.raises(CellError, match=message):
        cells.load("BAD_X1", root=tmp_path)


# ngspice runs

RAMP = "V1 a 0 PWL(0 0 1n 1)\nR1 a 0 1k\n.tran 10p 2n\n"


def test_run_reads_measures(tmp_path):
    values = ngspice.run(tmp_path, f"* ramp\n{RAMP}.meas tran half when v(a)=0.5\n.end\n", expect=["half"])
    assert values["half"] == near(0.5e-9, 1e-3)
    init = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in init and "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" in init


@pytest.mark.parametrize("body, expect, message", [
    ("V1 a 0 1\nX1 a 0 NO_SUCH_CELL\n.op\n", [], "unknown subckt"),
    ("{models}\nV1 a 0 1\nM1 a a 0 0 no_such_model w=1u l=1u\n.op\n", [], "ngspice failed"),
    (".include {folder}/absent.spice\nV1 a 0 1\nR1 a 0 1k\n.op\n", [], "Could not find include file"),
    (RAMP + ".meas tran half when v(a)=5\n", [], "measure"),
    (RAMP + ".meas tran half when v(a)=0.5\n", ["half", "quarter"], "printed no quarter"),
], ids=["unknown subckt", "unknown model", "missing include", "failed measure", "missing value"])
def test_run_errors(tmp_path, body, expect, message):
    body = body.format(models=ngspice.models("tt"), folder=tmp_path)
    with pytest.raises(SimulationError, match=message):
        ngspice.run(tmp_path / "run", f"* broken\n{body}.end\n", expect=expect)


# benches

def test_edge_pair_positive_unate(tmp_path, fast):
    buffer = logic("BUF_X1", ["A"], "A")
    load = 20 * FF
    switched = load * fast.vdd ** 2
    result = measure.edge_pair(buffer, fast, CASES / "buffer.spice", tmp_path, "A", "Y", "positive_unate", {},
                               0.1 * NS, load, 2 * NS)
    rise, fall = result["input_rise"], result["input_fall"]
    assert (rise["output"], fall["output"]) == ("rise", "fall")
    assert 0 < rise["delay"] < 0.2 * result["window"] and 0 < fall["delay"] < 0.2 * result["window"]

    # the output stage pulls up through a 0.6/0.3 PMOS and down through a 0.5/0.13 NMOS
    assert rise["slew"] > 1.5 * fall["slew"]

    # the load's C*V^2 comes off the window in which the output rises
    assert 0 < rise["energy"] < 0.5 * switched and 0 < fall["energy"] < 0.5 * switched


def test_edge_pair_wrong_sense_fails(tmp_path, fast):
    buffer = logic("BUF_X1", ["A"], "A")
    with pytest.raises(SimulationError, match="not settled"):
        measure.edge_pair(buffer, fast, CASES / "buffer.spice", tmp_path, "A", "Y", "negative_unate", {},
                          0.1 * NS, 20 * FF, 2 * NS)


def test_leakage_wrong_function_fails(tmp_path, fast, inverter):
    with pytest.raises(SimulationError, match="Y is not 1"):
        measure.leakage(logic("INV_X1", ["A"], "A"), fast, inverter, tmp_path, {"A": 1})


def test_leakage_against_dc(tmp_path, fast, inverter):
    """Liberty leakage of each state against an operating point with the supplies fed directly."""
    library = {text(group["when"]): float(group["value"]) * PW
               for group in liberty(FAST).get_group("cell", "INV_X1").get_groups("leakage_power")}
    found = {}
    for level, when in ((0, "!A"), (1, "A")):
        volts = fast.vdd * level
        bench = deck("INV_X1 leakage", fast, inverter,
                     f"VA A 0 {volts}", "XDUT A Y VDD VNW VSS INV_X1",
                     ".control", "op", f"let power = {fast.vdd}*(-i(VVDD)-i(VVNW)) + {volts}*(-i(VA))",
                     "print power", ".endc")
        found[when] = ngspice.run(tmp_path / when, bench, expect=["power"])["power"]
    for when, other in (("!A", "A"), ("A", "!A")):
        assert library[when] == near(found[when], 0.03), when
        assert library[other] != near(found[when], 0.03), when


def test_inverter_chain_against_liberty(tmp_path, fast, inverter):
    """Three INV_X1 in a row: the first is driven by a ramp, the second by the first's real output."""
    arc = timing("INV_X1", "A", "Y")
    pin = float(liberty(FAST).get_group("cell", "INV_X1").get_group("pin", "A")["capacitance"])
    slews, loads = axes(arc.get_group("cell_rise"))
    slew, first_load, second_load = slews[2] * NS, loads[1], loads[2]
    farads = capacitance_unit(FAST)
    vdd = fast.vdd
    ramp = slew / measure.RAMP
    start, turn, end = 0.2 * NS, 3.2 * NS, 6.2 * NS
    low, middle, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd

    def delay(name, node, edge, target, target_edge):
        return f".meas tran {name} trig v({node}) val={middle} {edge}=1 targ v({target}) val={middle} {target_edge}=1"

    bench = deck(
        "three INV_X1", fast, inverter,
        f"VIN in 0 PWL(0 0 {start} 0 {start + ramp} {vdd} {turn} {vdd} {turn + ramp} 0)",
        "X1 in n1 VDD VNW VSS INV_X1", "X2 n1 n2 VDD VNW VSS INV_X1", "X3 n2 n3 VDD VNW VSS INV_X1",
        f"CW1 n1 0 {(first_load - pin) * farads}", f"CW2 n2 0 {(second_load - pin) * farads}",
        f"CL3 n3 0 {second_load * farads}",
        f".tran 1p {end}",
        delay("first_rise", "in", "fall", "n1", "rise"),
        delay("first_fall", "in", "rise", "n1", "fall"),
        delay("second_rise", "n1", "fall", "n2", "rise"),
        delay("second_fall", "n1", "rise", "n2", "fall"),
        f".meas tran n1_rise trig v(n1) val={low} rise=1 targ v(n1) val={high} rise=1",
        f".meas tran n1_fall trig v(n1) val={high} fall=1 targ v(n1) val={low} fall=1",
    )
    values = ngspice.run(tmp_path, bench, expect=["first_rise", "first_fall", "second_rise", "second_fall",
                                                  "n1_rise", "n1_fall"])

    # (measured, input slew, load) for each table
    points = {
        "cell_rise": [(values["first_rise"], slew, first_load), (values["second_rise"], values["n1_fall"], second_load)],
        "cell_fall": [(values["first_fall"], slew, first_load), (values["second_fall"], values["n1_rise"], second_load)],
        "rise_transition": [(values["n1_rise"], slew, first_load)],
        "fall_transition": [(values["n1_fall"], slew, first_load)],
    }
    swapped = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
               "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
    for table, found in points.items():
        for measured, input_slew, load in found:
            expected = interpolate(arc.get_group(table), input_slew / NS, load) * NS
            other = interpolate(arc.get_group(swapped[table]), input_slew / NS, load) * NS
            assert measured == near(expected, 0.10), table
            assert measured != near(other, 0.10), table


def test_pin_capacitance_against_ac(tmp_path, fast, inverter):
    """Small-signal input capacitance of INV_X1.A against the Liberty value.

    The definitions differ. Liberty takes the charge drawn over a full input edge, divided by VDD, while the
    AC run gives dQ/dV at one DC level. Averaged along the static transfer curve, the AC values add up to the
    same charge as long as the gate charge is a state function and the edge is slow against the output, so we
    sample finely enough to catch the Miller peak at the switching point.
    """
    steps, frequency = 120, 1e3
    loop = [
        ".control",
        f"let caps = vector({steps + 1})",
        "let index = 0",
        f"while index <= {steps}",
        f"  alter VIN dc = {fast.vdd} * index / {steps}",
        f"  ac lin 1 {frequency} {frequency}",
        f"  let caps[index] = -imag(i(VIN)) / (2 * pi * {frequency})",
        "  destroy",
        "  let index = index + 1",
        "end",
        "let mean = 0",
        "let index = 0",
        f"while index < {steps}",
        f"  let mean = mean + 0.5 * (caps[index] + caps[index + 1]) / {steps}",
        "  let index = index + 1",
        "end",
        "print mean",
        ".endc",
    ]
    load = axes(timing("INV_X1", "A", "Y").get_group("cell_rise"))[1][2]
    bench = deck("INV_X1 input capacitance", fast, inverter, "VIN A 0 DC 0 AC 1", "XDUT A Y VDD VNW VSS INV_X1",
                 f"CL Y 0 {load * capacitance_unit(FAST)}", *loop)
    small_signal = ngspice.run(tmp_path, bench, expect=["mean"])["mean"]
    pin = liberty(FAST).get_group("cell", "INV_X1").get_group("pin", "A")
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert float(pin[name]) * capacitance_unit(FAST) == near(small_signal, 0.15), name


def test_energy_against_full_cycle(tmp_path, fast, inverter):
    """Supply energy of one full cycle at the largest load, against the Liberty energy plus C*V^2."""
    vdd = fast.vdd
    power = timing("INV_X1", "A", "Y", kind="internal_power")
    slews, loads = axes(power.get_group("rise_power"))
    joules = capacitance_unit(FAST)
    slew, load = slews[2] * NS, loads[-1] * joules
    rise_power = float(power.get_group("rise_power").get_array("values")[2][-1]) * joules
    fall_power = float(power.get_group("fall_power").get_array("values")[2][-1]) * joules
    switched = load * vdd ** 2

    # both halves long enough for the output to settle to 0.01% of VDD
    ramp = slew / measure.RAMP
    start, turn, end = 0.5 * NS, 20.5 * NS, 40.5 * NS
    charge = "par('-i(VVDD)-i(VVNW)')"
    bench = deck("INV_X1 supply energy", fast, inverter,
                 f"VIN A 0 PWL(0 0 {start} 0 {start + ramp} {vdd} {turn} {vdd} {turn + ramp} 0)",
                 "XDUT A Y VDD VNW VSS INV_X1", f"CL Y 0 {load}",
                 f".tran 10p {end}",
                 f".meas tran falling integ {charge} from=0 to={turn}",
                 f".meas tran rising integ {charge} from={turn} to={end}",
                 f".meas tran low find v(Y) at={turn}",
                 f".meas tran high find v(Y) at={end}")
    values = ngspice.run(tmp_path, bench, expect=["falling", "rising", "low", "high"])
    assert values["low"] == pytest.approx(0, abs=1e-4 * vdd) and values["high"] == pytest.approx(vdd, abs=1e-4 * vdd)
    falling, rising = values["falling"] * vdd, values["rising"] * vdd

    assert rise_power + fall_power + switched == near(falling + rising, 0.05)
    assert abs(rise_power + fall_power) < 0.05 * switched
    assert rise_power == near(rising - switched, 0.10)
    assert fall_power == near(falling, 0.10)
    assert fall_power != near(rising - switched, 0.10)


# run

def test_slowest_in_both_orders():
    quick, slow = dict(delay=1.0e-9, side={"B": 1}), dict(delay=1.2e-9, side={"C": 1})
    assert run.slowest([quick, slow]) is slow
    assert run.slowest([slow, quick]) is slow
    with pytest.raises(ValueError, match="no side state"):
        run.slowest([])


def test_characterise_missing_netlist(tmp_path, fast):
    with pytest.raises(SystemExit, match="no extracted netlist .*INV_X1.spice"):
        run.characterise(fast, [cells.load("INV_X1")], tmp_path / "absent", tmp_path / "work")


def test_characterise_needs_the_reference(tmp_path, fast):
    with pytest.raises(SystemExit, match="INV_X1 sets the index grids"):
        run.characterise(fast, [cells.load("NAND2_X1")], EXTRACTED, tmp_path / "work")


def test_grid_garbled_netlist(tmp_path, fast):
    with pytest.raises(SimulationError, match="ngspice failed"):
        run.grid(fast, cells.load("INV_X1"), CASES / "garbled.spice", tmp_path)


# characterise with the benches stubbed out, to check how the tables are put together

SLEWS = [1e-10, 2e-10, 3e-10, 4e-10, 5e-10]
LOADS = [1.0, 2.0, 3.0, 4.0, 5.0]
PROBE_HALF = 2e-9


def stub_code(state):
    return sum(value << place for place, (_, value) in enumerate(sorted(state.items())))


def stub_delay(side, edge, slew, load):
    """Unequal delays whose slowest side state moves around the grid."""
    i, j = SLEWS.index(slew), LOADS.index(round(load / FF, 6))
    score = (3 * stub_code(side) + 2 * i + j + (edge == "input_fall")) % 5
    return 1e-9 * (1 + score) + 1e-12 * stub_code(side)


def stub_leakage_power(state):
    return PW * (1 + stub_code(state))


def stub_grid(corner, reference, netlist, work):
    return dict(loads=LOADS, slews=SLEWS, reference_capacitance=2 * FF)


def stub_edge_pair(cell, corner, netlist, folder, pin, output, sense, side, slew, load, half):
    rises = cell.evaluate(output, {**side, pin: 1})
    if (sense == "positive_unate") != bool(rises):
        raise SimulationError(f"{cell.name} {pin}->{output}: output not settled within 10% in {folder}")
    first, second = ("rise", "fall") if rises else ("fall", "rise")
    result = dict(window=half)
    for edge, output_edge, charge in (("input_rise", first, 2.1), ("input_fall", second, 1.9)):
        result[edge] = dict(delay=stub_delay(side, edge, slew, load), slew=2 * slew, output=output_edge,
                            energy=FJ * (1 + stub_code(side)), charge=charge * FF * corner.vdd)
    return result


def stub_probe(cell, corner, netlist, folder, pin, output, sense, side, slew, load, start):
    return PROBE_HALF, stub_edge_pair(cell, corner, netlist, folder, pin, output, sense, side, slew, load, start)


def stub_leakage(cell, corner, netlist, folder, state):
    return stub_leakage_power(state)


@pytest.fixture
def stubbed(monkeypatch, tmp_path):
    """Characterise with stand-in benches; the worker pool forks, so the stand-ins reach the workers."""
    monkeypatch.setattr(run, "grid", stub_grid)
    monkeypatch.setattr(measure, "probe", stub_probe)
    monkeypatch.setattr(measure, "edge_pair", stub_edge_pair)
    monkeypatch.setattr(measure, "leakage", stub_leakage)
    netlists = tmp_path / "netlists"
    netlists.mkdir()

    def characterise(library):
        for cell in library:
            (netlists / f"{cell.name}.spice").touch()
        return run.characterise(corners.get(FAST), library, netlists, tmp_path / "work", workers=2)
    return characterise


def test_characterise_takes_the_slowest_side(stubbed):
    oai = Cell(name="OAI21_X1", ports=["A", "B", "C", "Y", *RAILS], functions={"Y": "!(A & (B | C))"})
    data = stubbed([logic("INV_X1", ["A"], "!A"), oai])
    entry = data["cells"]["OAI21_X1"]
    assert (data["slews"], data["loads"]) == (SLEWS, LOADS)
    window = 1.5 * PROBE_HALF

    sides = {pin: found for pin, _, _, found in oai.arcs()}
    assert len(sides["A"]) == 3
    picked = set()
    for arc in entry["arcs"]:
        assert arc["sense"] == "negative_unate"
        for edge, output_edge in (("input_rise", "fall"), ("input_fall", "rise")):
            for i, j in itertools.product(range(5), repeat=2):
                delays = [stub_delay(side, edge, SLEWS[i], LOADS[j] * FF) for side in sides[arc["pin"]]]
                worst = sides[arc["pin"]][delays.index(max(delays))]
                picked.add(stub_code(worst))
                leak = 0.5 * (stub_leakage_power({**worst, arc["pin"]: 0}) + stub_leakage_power({**worst, arc["pin"]: 1}))
                table = arc[output_edge]
                assert table["delay"][i][j] == max(delays)
                assert table["energy"][i][j] == near(FJ * (1 + stub_code(worst)) - leak * window, 1e-12)
    assert len(picked) > 2, "the stub should move the slowest side around the grid"

    assert entry["pins"] == {pin: dict(rise=near(2.1 * FF, 1e-6), fall=near(1.9 * FF, 1e-6)) for pin in "ABC"}
    assert [power for _, power in entry["leakage"]] == [stub_leakage_power(state) for state in oai.states()]


def test_characterise_non_unate(stubbed):
    data = stubbed([logic("INV_X1", ["A"], "!A"), logic("XOR2_X1", ["A", "B"], "A ^ B")])
    for arc in data["cells"]["XOR2_X1"]["arcs"]:
        assert arc["sense"] == "non_unate"
        assert "rise" in arc and "fall" in arc


# committed Liberty

def logic_cells(library):
    for group in library.get_groups("cell"):
        if any(pin["direction"] == "output" for pin in group.get_groups("pin")):
            yield group


def test_every_logic_cell_is_in_every_liberty():
    names = [folder.name for folder in sorted((ROOT / "cells").iterdir()) if cells.load(folder.name).kind == "logic"]
    assert names
    for corner_name in CI_CORNERS:
        assert sorted(group.args[0] for group in logic_cells(liberty(corner_name))) == names, corner_name


@pytest.mark.parametrize("corner_name", CI_CORNERS)
def test_liberty_operating_point(corner_name):
    corner = corners.get(corner_name)
    library = liberty(corner_name)
    assert float(library["nom_voltage"]) == pytest.approx(corner.vdd)
    assert float(library["nom_temperature"]) == pytest.approx(corner.temp)


@pytest.mark.parametrize("corner_name", CI_CORNERS)
def test_liberty_leakage_states(corner_name):
    for group in logic_cells(liberty(corner_name)):
        name = group.args[0]
        inputs = [pin.args[0] for pin in group.get_groups("pin") if pin["direction"] == "input"]
        whens = [(text(leak["when"]), float(leak["value"])) for leak in group.get_groups("leakage_power")]
        assert len(whens) == 2 ** len(inputs), name
        for values in itertools.product((0, 1), repeat=len(inputs)):
            state = dict(zip(inputs, values))
            assert sum(cells.evaluate(when, state) for when, _ in whens) == 1, (name, state)
        powers = [power for _, power in whens]
        assert min(powers) > 0, name
        assert float(group["cell_leakage_power"]) == pytest.approx(sum(powers) / len(powers), rel=0.01), name


@pytest.mark.parametrize("corner_name", CI_CORNERS)
def test_liberty_tables(corner_name):
    library = liberty(corner_name)
    templates = {group.args[0]: axes(group)
                 for kind in ("lu_table_template", "power_lut_template") for group in library.get_groups(kind)}
    assert all(len(slews) == 5 and len(loads) == 5 for slews, loads in templates.values())
    for group in logic_cells(library):
        name = group.args[0]
        for pin in group.get_groups("pin"):
            for holder, kinds in (("timing", {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}),
                                  ("internal_power", {"rise_power", "fall_power"})):
                for arc in pin.get_groups(holder):
                    assert {table.group_name for table in arc.groups} == kinds, (name, holder)
                    for table in arc.groups:
                        where = (name, text(arc["related_pin"]), table.group_name)
                        values = table.get_array("values")
                        assert values.shape == (5, 5), where
                        assert axes(table) == templates[table.args[0]], where
                        if holder == "timing":
                            assert (values > 0).all(), where
                            assert (numpy.diff(values, axis=1) > 0).all(), where


@pytest.mark.parametrize("corner_name", CI_CORNERS)
def test_liberty_senses_follow_the_functions(corner_name):
    for group in logic_cells(liberty(corner_name)):
        cell = cells.load(group.args[0])
        senses = {(pin, output): sense for pin, output, sense, _ in cell.arcs()}
        found = {(text(arc["related_pin"]), pin.args[0]): str(arc["timing_sense"])
                 for pin in group.get_groups("pin") for arc in pin.get_groups("timing")}
        assert found == senses, cell.name
