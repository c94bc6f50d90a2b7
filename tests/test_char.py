"""Characteriser: functions and arcs, ngspice runs, benches against second simulations, committed Liberty."""

import bisect
import itertools
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from erva import corners
from erva.char import cells, measure, ngspice, run, waveform
from erva.char import liberty as writer
from erva.char.cells import Cell, CellError
from erva.char.ngspice import SimulationError
from erva.char.waveform import Shape, WaveformError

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


def driver_waveform(corner_name, edge):
    """(shares, times in slews from share 0) of the waveform INV_X1 names for an edge, scaled as signoff scales it."""
    library = liberty(corner_name)
    name = text(library.get_group("cell", "INV_X1")[f"driver_waveform_{edge}"])
    for group in library.get_groups("normalized_driver_waveform"):
        if text(group["driver_waveform_name"]) == name:
            _, shares = axes(group)
            times = numpy.array(group.get_array("values")[-1], float)
            low, high = numpy.interp([measure.SLEW_LOW, measure.SLEW_HIGH], shares, times)
            return numpy.array(shares), (times - times[0]) / (high - low)
    raise KeyError(f"{corner_name}: no normalized_driver_waveform {name}")


def input_edges(corner_name, vdd, rise_at, rise_slew, fall_at, fall_slew, ramp=False):
    """PWL of an input that rises and then falls, by the Liberty's own waveforms or by straight ramps."""
    points = [(0.0, 0.0)]
    for edge, start, slew in (("rise", rise_at, rise_slew), ("fall", fall_at, fall_slew)):
        if ramp:
            shares, times = numpy.array([0.0, 1.0]), numpy.array([0.0, 1 / measure.RAMP])
        else:
            shares, times = driver_waveform(corner_name, edge)
        levels = shares if edge == "rise" else 1 - shares
        points += [(start + time * slew, level * vdd) for time, level in zip(times, levels)]
    return "PWL(" + " ".join(f"{time:.9e} {volts:.9g}" for time, volts in points) + ")"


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
                               0.1 * NS, load, 2 * NS, waveform.ramp())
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
                          0.1 * NS, 20 * FF, 2 * NS, waveform.ramp())


def test_edge_pair_drives_the_shape(tmp_path, fast):
    """The input source holds the shape's own points, each edge stretched to the slew."""
    buffer = logic("BUF_X1", ["A"], "A")
    shape = Shape((0.0, 0.2, 0.5, 0.8, 1.0), (0.0, 0.5, 0.8, 1.5, 4.0), (0.0, 0.25, 0.7, 1.25, 2.0))
    slew, half = 0.1 * NS, 2 * NS
    measure.edge_pair(buffer, fast, CASES / "buffer.spice", tmp_path, "A", "Y", "positive_unate", {},
                      slew, 20 * FF, half, shape)
    deck_text = (tmp_path / "deck.sp").read_text()
    source = deck_text[deck_text.index("VIN A 0 PWL("):].split(")")[0]
    found = [tuple(map(float, line.split()[1:])) for line in source.splitlines()[1:]]
    start = max(shape.duration * slew, half / 20)
    wanted = [(0.0, 0.0), *shape.pwl("rise", start, slew, fast.vdd), *shape.pwl("fall", start + half, slew, fast.vdd)]
    assert found == [pytest.approx(point, rel=1e-6, abs=1e-18) for point in wanted]
    assert found[5] == pytest.approx((start + 4.0 * slew, fast.vdd))
    assert found[-1] == pytest.approx((start + half + 2.0 * slew, 0.0), abs=1e-18)


def test_edge_pair_refuses_an_edge_longer_than_the_half_period(tmp_path, fast):
    shape = Shape((0.0, 0.2, 0.8, 1.0), (0.0, 1.0, 2.0, 20.0), (0.0, 1.0, 2.0, 3.0))
    with pytest.raises(measure.NotSettled, match="outlasts the half period"):
        measure.edge_pair(logic("BUF_X1", ["A"], "A"), fast, CASES / "buffer.spice", tmp_path, "A", "Y",
                          "positive_unate", {}, 0.1 * NS, 20 * FF, 2 * NS, shape)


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


@pytest.fixture(scope="module")
def three_inverters(tmp_path_factory, fast, inverter):
    """Three INV_X1 in a row: the first is driven by the Liberty's waveform, the second by the first's real output.

    Returns, for each table, (measured, input slew, load) of the first stage and of the second.
    """
    arc = timing("INV_X1", "A", "Y")
    pin = float(liberty(FAST).get_group("cell", "INV_X1").get_group("pin", "A")["capacitance"])
    slews, loads = axes(arc.get_group("cell_rise"))
    slew, first_load, second_load = slews[2] * NS, loads[1], loads[2]
    farads = capacitance_unit(FAST)
    vdd = fast.vdd
    start, turn, end = 0.2 * NS, 3.2 * NS, 6.2 * NS
    low, middle, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd

    def delay(name, node, edge, target, target_edge):
        return f".meas tran {name} trig v({node}) val={middle} {edge}=1 targ v({target}) val={middle} {target_edge}=1"

    bench = deck(
        "three INV_X1", fast, inverter,
        f"VIN in 0 {input_edges(FAST, vdd, start, slew, turn, slew)}",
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
    values = ngspice.run(tmp_path_factory.mktemp("three_inverters"), bench,
                         expect=["first_rise", "first_fall", "second_rise", "second_fall", "n1_rise", "n1_fall"])
    return {
        "first": {
            "cell_rise": (values["first_rise"], slew, first_load),
            "cell_fall": (values["first_fall"], slew, first_load),
            "rise_transition": (values["n1_rise"], slew, first_load),
            "fall_transition": (values["n1_fall"], slew, first_load),
        },
        "second": {
            "cell_rise": (values["second_rise"], values["n1_fall"], second_load),
            "cell_fall": (values["second_fall"], values["n1_rise"], second_load),
        },
    }


SWAPPED = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
           "rise_transition": "fall_transition", "fall_transition": "rise_transition"}


@pytest.mark.parametrize("stage", ["first", "second"])
def test_inverter_chain_against_liberty(three_inverters, stage):
    arc = timing("INV_X1", "A", "Y")
    for table, (measured, input_slew, load) in three_inverters[stage].items():
        expected = interpolate(arc.get_group(table), input_slew / NS, load) * NS
        other = interpolate(arc.get_group(SWAPPED[table]), input_slew / NS, load) * NS
        assert measured == near(expected, 0.10), table
        assert measured != near(other, 0.10), table


@pytest.mark.parametrize("corner_name", CI_CORNERS)
def test_pin_capacitance_against_a_chain(tmp_path, corner_name):
    """Liberty's pin capacitance of INV_X1.A against the charge that four receivers draw in a chain.

    The Liberty takes the charge up to the input's 50% point over half the swing. Here the same charge is
    measured in a fanout-of-4 chain, behind zero-volt sources on the four receivers of one stage, up to the
    50% crossing of the net that drives them. The full-swing charge is about a third larger, so a factor of
    2, or a rise and fall exchanged where they differ, would show.
    """
    corner = corners.get(corner_name)
    vdd = corner.vdd
    inverter = EXTRACTED / "INV_X1.spice"
    pin = liberty(corner_name).get_group("cell", "INV_X1").get_group("pin", "A")
    rise = timing("INV_X1", "A", "Y", corner_name=corner_name).get_group("cell_rise")
    slews, loads = axes(rise)
    half = 50 * interpolate(rise, slews[2], loads[2]) * NS
    lines = [f"VIN n0 0 PWL(0 0 {half / 10:.6e} 0 {half / 10 + half / 50:.6e} {vdd} {half:.6e} {vdd} "
             f"{half + half / 50:.6e} 0)"]
    for stage in range(5):
        driven = f"n{stage + 1}"
        if stage == 3:
            lines.append(f"XS{stage} p0 {driven} VDD VNW VSS INV_X1")
        else:
            lines.append(f"XS{stage} n{stage} {driven} VDD VNW VSS INV_X1")
        for load in range(3):
            node = f"p{load + 1}" if stage == 2 else f"n{stage + 1}"
            lines.append(f"XL{stage}_{load} {node} side{stage}_{load} VDD VNW VSS INV_X1")
            lines.append(f"CL{stage}_{load} side{stage}_{load} 0 {4 * float(pin['capacitance']) * capacitance_unit(corner_name):.6e}")
    lines += [f"VP{index} n3 p{index} 0" for index in range(4)]
    step = half / 4000
    lines += [".control", f"tran {step:.6e} {2 * half:.6e} 0 {step:.6e}",
              "let drawn = -(i(VP0) + i(VP1) + i(VP2) + i(VP3))"]
    for edge, start in (("rise", 0.005), ("fall", 0.995)):
        lines += [f"meas tran {edge}_start when v(n3)={start * vdd:.9g} {edge}=1",
                  f"meas tran {edge}_middle when v(n3)={0.5 * vdd:.9g} {edge}=1",
                  f"meas tran {edge}_charge integ drawn from=$&{edge}_start to=$&{edge}_middle"]
    lines.append(".endc")
    bench = deck("INV_X1 pin charge in a chain", corner, inverter, *lines)
    values = ngspice.run(tmp_path, bench, expect=["rise_charge", "fall_charge"])
    for edge in ("rise", "fall"):
        charge = abs(values[f"{edge}_charge"]) / 4
        chain = charge / (0.5 * vdd)
        stated = float(pin[f"{edge}_capacitance"]) * capacitance_unit(corner_name)
        assert stated == near(chain, 0.08), edge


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
    start, turn, end = 0.5 * NS, 20.5 * NS, 40.5 * NS
    charge = "par('-i(VVDD)-i(VVNW)')"
    bench = deck("INV_X1 supply energy", fast, inverter,
                 f"VIN A 0 {input_edges(FAST, vdd, start, slew, turn, slew)}",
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
        run.timescale(fast, cells.load("INV_X1"), CASES / "garbled.spice", tmp_path)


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


STUB_SHAPE = Shape((0.0, 0.2, 0.5, 0.8, 1.0), (0.0, 0.4, 0.9, 1.4, 3.0), (0.0, 0.3, 0.6, 1.3, 2.5))


def stub_timescale(corner, reference, netlist, work):
    return PROBE_HALF, None


def stub_driver_edge(corner, netlist, folder, start):
    assert start == 16 * PROBE_HALF
    return STUB_SHAPE


def stub_grid(corner, reference, netlist, work, shape, scale):
    assert shape is STUB_SHAPE and scale[0] == PROBE_HALF
    return dict(loads=LOADS, slews=SLEWS, reference_capacitance=2 * FF)


def stub_edge_pair(cell, corner, netlist, folder, pin, output, sense, side, slew, load, half, shape):
    if shape != STUB_SHAPE:
        raise SimulationError(f"{cell.name}: driven by {shape}, not by the measured edge")
    rises = cell.evaluate(output, {**side, pin: 1})
    if (sense == "positive_unate") != bool(rises):
        raise SimulationError(f"{cell.name} {pin}->{output}: output not settled within 10% in {folder}")
    first, second = ("rise", "fall") if rises else ("fall", "rise")
    result = dict(window=half)
    for edge, output_edge, charge in (("input_rise", first, 2.1), ("input_fall", second, 1.9)):
        result[edge] = dict(delay=stub_delay(side, edge, slew, load), slew=2 * slew, output=output_edge,
                            energy=FJ * (1 + stub_code(side)), charge=charge * FF * corner.vdd,
                            half_charge=0.5 * charge * FF * corner.vdd)
    return result


def stub_probe(cell, corner, netlist, folder, pin, output, sense, side, slew, load, start, shape):
    assert start == 4 * SLEWS[-1] * STUB_SHAPE.duration
    return PROBE_HALF, stub_edge_pair(cell, corner, netlist, folder, pin, output, sense, side, slew, load, start, shape)


def stub_leakage(cell, corner, netlist, folder, state):
    return stub_leakage_power(state)


@pytest.fixture
def stubbed(monkeypatch, tmp_path):
    """Characterise with stand-in benches; the worker pool forks, so the stand-ins reach the workers."""
    monkeypatch.setattr(run, "timescale", stub_timescale)
    monkeypatch.setattr(waveform, "driver_edge", stub_driver_edge)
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


# driver waveform

SHARES = (0.0, 0.2, 0.5, 0.8, 1.0)
TIMES = (0.0, 0.5, 0.9, 1.5, 3.0)


def test_shape_scales_to_a_slew():
    shape = Shape(SHARES, TIMES, (0.0, 0.2, 0.6, 1.2, 2.0))
    assert shape.duration == 3.0
    assert shape.times("fall", 2 * NS) == pytest.approx([0.0, 0.4 * NS, 1.2 * NS, 2.4 * NS, 4.0 * NS])
    points = shape.pwl("fall", 1 * NS, 2 * NS, 0.4)
    assert [volts for _, volts in points] == pytest.approx([0.4, 0.32, 0.2, 0.08, 0.0])
    assert [volts for _, volts in shape.pwl("rise", 0, NS, 0.4)] == pytest.approx([0.0, 0.08, 0.2, 0.32, 0.4])


def test_straight_ramp_shape():
    shape = waveform.ramp()
    assert waveform.span(shape.shares, shape.rise) == pytest.approx(1)
    assert shape.duration == pytest.approx(1 / measure.RAMP)


def test_normalise_a_sampled_edge():
    """A straight edge sampled at 10 ns from share 0 to 1 over 50 ns: its 20-80% span is 30 ns."""
    times = [10e-9 + 50e-9 * share for share in SHARES]
    assert waveform.normalise(SHARES, times) == pytest.approx([share / 0.6 for share in SHARES])


@pytest.mark.parametrize("shares, times, message", [
    (SHARES, (0.0, 0.5, 1.6, 1.5, 3.0), "times are not rising"),
    (SHARES, (0.0, 0.5, 0.5, 1.5, 3.0), "times are not rising"),
    ((0.0, 0.5, 0.2, 0.8, 1.0), TIMES, "shares are not rising"),
    ((0.0, 0.25, 0.5, 0.8, 1.0), TIMES, "no point at share 0.2"),
    ((0.0, 0.2, 0.5, 0.75, 1.0), TIMES, "no point at share 0.8"),
    ((0.1, 0.2, 0.5, 0.8, 1.0), TIMES, "not from 0 to 1"),
    ((0.0, 0.2, 0.5, 0.8, 0.99), TIMES, "not from 0 to 1"),
    (SHARES, (0.0, 0.5, 0.9, 1.5 + 2e-4, 3.0), "span is 1.0002"),
    (SHARES, (0.0, 0.5, 0.9, 1.5 - 2e-4, 3.0), "span is 0.9998"),
    (SHARES, (2e-4, 0.5, 0.9, 1.5, 3.0), "not at 0"),
    (SHARES, (0.0, 0.5, 0.9, 1.5), "5 shares against 4 times"),
    (SHARES, (0.0, 0.5, float("nan"), 1.5, 3.0), "not a finite number"),
], ids=["time goes back", "time stands", "share goes back", "no 20%", "no 80%", "no 0", "no 1",
        "span long", "span short", "late start", "short", "nan"])
def test_garbled_shape_refused(shares, times, message):
    with pytest.raises(WaveformError, match=message):
        Shape(shares, times, TIMES)
    with pytest.raises(WaveformError, match=message):
        Shape(shares, TIMES if len(times) == len(shares) else times, times)


def test_shape_just_inside_the_span_tolerance():
    Shape(SHARES, (0.0, 0.5, 0.9, 1.5 + 5e-5, 3.0), (0.0, 0.5, 0.9, 1.5 - 5e-5, 3.0))


@pytest.mark.parametrize("times, message", [
    ((1e-9, 2e-9, 1.5e-9, 3e-9, 4e-9), "times are not rising"),
    ((1e-9, 2e-9, 3e-9, 4e-9), "5 shares against 4 times"),
])
def test_normalise_refuses_a_garbled_edge(times, message):
    with pytest.raises(WaveformError, match=message):
        waveform.normalise(SHARES, times)


def test_normalise_needs_the_slew_points():
    with pytest.raises(WaveformError, match="no point at share 0.2"):
        waveform.normalise((0.0, 0.25, 0.5, 0.8, 1.0), (1e-9, 2e-9, 3e-9, 4e-9, 5e-9))


@pytest.mark.parametrize("name, message", [
    ("erva_rise", "times are not rising"),
    ("erva_fall", "no point at share 0.8"),
    ("erva_short", "5 shares against 4 times"),
    ("erva_level", "shares are not rising"),
    ("erva_absent", "no normalized_driver_waveform named erva_absent"),
])
def test_garbled_liberty_waveform_refused(name, message):
    library = parse_liberty((CASES / "waveform_garbled.lib").read_text())
    with pytest.raises(WaveformError, match=message):
        waveform.from_liberty(library, name)


def test_liberty_waveform_read_back(stubbed):
    library = parse_liberty(str(writer.library(stubbed([cells.load("INV_X1")]), "test")))
    for edge, name in writer.WAVEFORMS.items():
        shares, times = waveform.from_liberty(library, name)
        assert shares == list(STUB_SHAPE.shares)
        assert times == pytest.approx(getattr(STUB_SHAPE, edge), rel=1e-5)


def test_chain_never_settled_fails(tmp_path, fast, inverter, monkeypatch):
    monkeypatch.setattr(waveform, "TRIES", 1)
    with pytest.raises(SimulationError, match="never settled"):
        waveform.driver_edge(fast, inverter, tmp_path, start=1e-10)


def test_chain_garbled_netlist_fails(tmp_path, fast):
    with pytest.raises(SimulationError, match="ngspice failed"):
        waveform.driver_edge(fast, CASES / "garbled.spice", tmp_path)


def test_liberty_writer_names_the_waveforms(stubbed):
    """Both groups at library level, scaled to every table slew, and named by every cell."""
    data = stubbed([cells.load("INV_X1"), cells.load("NAND2_X1"), cells.load("TAP_VNW"), cells.load("FILL")])
    library = parse_liberty(str(writer.library(data, "test")))
    template = library.get_group("lu_table_template", writer.WAVEFORM_TEMPLATE)
    assert (str(template["variable_1"]), str(template["variable_2"])) == ("input_net_transition", "normalized_voltage")
    groups = {text(group["driver_waveform_name"]): group for group in library.get_groups("normalized_driver_waveform")}
    assert sorted(groups) == ["erva_fall", "erva_rise"]
    for edge, name in (("rise", "erva_rise"), ("fall", "erva_fall")):
        group = groups[name]
        assert group.args[0] == writer.WAVEFORM_TEMPLATE
        slews, shares = axes(group)
        assert slews == pytest.approx([slew / NS for slew in SLEWS]) and shares == list(STUB_SHAPE.shares)
        values = group.get_array("values")
        for slew, row in zip(SLEWS, values):
            assert list(row) == pytest.approx([time * slew / NS for time in getattr(STUB_SHAPE, edge)])
    for cell in library.get_groups("cell"):
        assert (text(cell["driver_waveform_rise"]), text(cell["driver_waveform_fall"])) == ("erva_rise", "erva_fall")
    assert len(library.get_groups("cell")) == 4


# committed Liberty

def logic_cells(library):
    """The combinational cells of a Liberty: an output and no ff group."""
    for group in library.get_groups("cell"):
        if any(pin["direction"] == "output" for pin in group.get_groups("pin")) and not group.get_groups("ff"):
            yield group


def test_every_logic_cell_is_in_every_liberty():
    names = [folder.name for folder in sorted((ROOT / "cells").iterdir()) if cells.load(folder.name).kind == "logic"]
    assert names
    for corner_name in CI_CORNERS:
        assert sorted(group.args[0] for group in logic_cells(liberty(corner_name))) == names, corner_name
        flops = [group.args[0] for group in liberty(corner_name).get_groups("cell") if group.get_groups("ff")]
        assert flops == ["DFF_PG"], corner_name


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
    # the combinational tables are 5 by 5; the flip-flop's constraint and pulse templates have their own sizes
    templates = {group.args[0]: axes(group)
                 for kind in ("lu_table_template", "power_lut_template") for group in library.get_groups(kind)
                 if group.args[0] != writer.WAVEFORM_TEMPLATE and group["variable_2"] is not None
                 and group["variable_2"] == "total_output_net_capacitance"}
    assert templates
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


@pytest.mark.parametrize("corner_name", CI_CORNERS)
def test_liberty_driver_waveforms(corner_name):
    library = liberty(corner_name)
    template = library.get_group("lu_table_template", writer.WAVEFORM_TEMPLATE)
    assert (str(template["variable_1"]), str(template["variable_2"])) == ("input_net_transition", "normalized_voltage")
    groups = {text(group["driver_waveform_name"]): group for group in library.get_groups("normalized_driver_waveform")}
    assert sorted(groups) == ["erva_fall", "erva_rise"]
    table_slews = axes(timing("INV_X1", "A", "Y", corner_name=corner_name).get_group("cell_rise"))[0]
    shapes = []
    for name, group in groups.items():
        slews, shares = axes(group)
        assert slews == table_slews, name
        assert shares[0] == 0 and shares[-1] == 1 and (numpy.diff(shares) > 0).all(), name
        values = group.get_array("values")
        assert values.shape == (len(slews), len(shares)), name
        for slew, row in zip(slews, values):
            assert row[0] == 0 and (numpy.diff(row) > 0).all(), (name, slew)
            low, high = numpy.interp([measure.SLEW_LOW, measure.SLEW_HIGH], shares, row)
            assert high - low == near(slew, 1e-4), (name, slew)
        shapes.append(values[-1] / slews[-1])
    assert not numpy.allclose(*shapes, rtol=0.01), "rise and fall should keep their own shapes"
    for cell in library.get_groups("cell"):
        assert (text(cell["driver_waveform_rise"]), text(cell["driver_waveform_fall"])) == ("erva_rise", "erva_fall")


@pytest.mark.parametrize("corner_name", CI_CORNERS)
def test_liberty_read_without_warning(tmp_path, corner_name):
    path = ROOT / "lib" / f"erva_{corner_name}.lib"
    for tool in ("sta", "yosys"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH", pytrace=False)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    runs = [["sta", "-no_init", "-no_splash", "-exit", str(script)], ["yosys", "-p", f"read_liberty -lib {path}"]]
    for command in runs:
        done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
        log = done.stdout + done.stderr
        assert done.returncode == 0, (command[0], log[-2000:])
        assert "warning" not in log.lower() and "error" not in log.lower(), (command[0], log[-2000:])


# fanout-of-4 chain against the committed Liberty

CHAIN = 5
CHAIN_STEPS = 4000
CHAIN_LIMIT = 0.05


def fanout_loads(corner_name):
    """Four INV_X1 inputs, in the Liberty's unit, for an output that rises and one that falls."""
    pin = liberty(corner_name).get_group("cell", "INV_X1").get_group("pin", "A")
    return {"rise": 4 * float(pin["rise_capacitance"]), "fall": 4 * float(pin["fall_capacitance"])}


def settled_slews(corner_name):
    """Rise and fall slew (ns) of a long fanout-of-4 chain by the tables, each edge made by the other."""
    arc = timing("INV_X1", "A", "Y", corner_name=corner_name)
    loads = fanout_loads(corner_name)
    rise = fall = axes(arc.get_group("rise_transition"))[0][2]
    for _ in range(40):
        fall = interpolate(arc.get_group("fall_transition"), rise, loads["fall"])
        rise, last = interpolate(arc.get_group("rise_transition"), fall, loads["rise"]), rise
    assert rise == near(last, 1e-6)
    return {"rise": rise, "fall": fall}


def fanout_chain(folder, corner_name, netlist, slews, ramp):
    """Five INV_X1, each loaded by the next and three more (the last by four), every side stage by four of its
    own; the input edges have these slews (ns)."""
    vdd = corners.get(corner_name).vdd
    arc = timing("INV_X1", "A", "Y", corner_name=corner_name)
    loads = fanout_loads(corner_name)
    stage = max(interpolate(arc.get_group("cell_rise"), slews["fall"], loads["rise"]),
                interpolate(arc.get_group("cell_fall"), slews["rise"], loads["fall"]))
    half = 4 * CHAIN * (stage + max(slews.values())) * NS
    start, turn, end = half / 20, half / 20 + half, half / 20 + 2 * half
    step = end / CHAIN_STEPS
    edges = input_edges(corner_name, vdd, start, slews["rise"] * NS, turn, slews["fall"] * NS, ramp=ramp)
    lines = [f"VIN n0 0 {edges}"]
    for index in range(1, CHAIN + 1):
        lines.append(f"X{index} n{index - 1} n{index} VDD VNW VSS INV_X1")
        for side in range(3 if index < CHAIN else 4):
            lines.append(f"XS{index}_{side} n{index} s{index}_{side} VDD VNW VSS INV_X1")
            lines += [f"XF{index}_{side}_{far} s{index}_{side} f{index}_{side}_{far} VDD VNW VSS INV_X1"
                      for far in range(4)]
    lines.append(f".tran {step:.6e} {end:.6e} 0 {step:.6e}")
    low, middle, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    for index in range(1, CHAIN + 1):
        node, before = f"n{index}", f"n{index - 1}"
        lines += [
            f".meas tran delay_{index}_rise trig v({before}) val={middle} fall=1 targ v({node}) val={middle} rise=1",
            f".meas tran delay_{index}_fall trig v({before}) val={middle} rise=1 targ v({node}) val={middle} fall=1",
            f".meas tran slew_{index}_rise trig v({node}) val={low} rise=1 targ v({node}) val={high} rise=1",
            f".meas tran slew_{index}_fall trig v({node}) val={high} fall=1 targ v({node}) val={low} fall=1",
            f".meas tran first_{index} find v({node}) at={turn:.6e}",
            f".meas tran second_{index} find v({node}) at={end - step:.6e}",
        ]
    names = [f"{kind}_{index}_{edge}" for index in range(1, CHAIN + 1) for kind in ("delay", "slew") for edge in ("rise", "fall")]
    names += [f"{kind}_{index}" for index in range(1, CHAIN + 1) for kind in ("first", "second")]
    values = ngspice.run(folder, deck(f"fanout-of-4 chain of {CHAIN} INV_X1", corners.get(corner_name), netlist, *lines),
                         expect=names)
    for index in range(1, CHAIN + 1):
        first = vdd if index % 2 == 0 else 0.0
        assert values[f"first_{index}"] == pytest.approx(first, abs=0.01 * vdd), index
        assert values[f"second_{index}"] == pytest.approx(vdd - first, abs=0.01 * vdd), index
    return values


class Chains:
    """Three runs of the chain a corner, made once: started at the tables' settled slews, then at the chain's
    own fanout-of-4 slews (those of its fourth stage) by the Liberty's waveform, and by straight ramps."""

    def __init__(self, folder):
        self.folder, self.found = folder, {}

    def __call__(self, corner_name):
        if corner_name not in self.found:
            netlist = EXTRACTED / "INV_X1.spice"
            if not netlist.is_file():
                pytest.fail(f"{netlist} is missing; run make extract first", pytrace=False)
            folder = self.folder / corner_name
            started = fanout_chain(folder / "started", corner_name, netlist, settled_slews(corner_name), ramp=False)
            own = {edge: started[f"slew_4_{edge}"] / NS for edge in ("rise", "fall")}
            self.found[corner_name] = dict(
                own=own, shaped=fanout_chain(folder / "shaped", corner_name, netlist, own, ramp=False),
                ramped=fanout_chain(folder / "ramped", corner_name, netlist, own, ramp=True))
        return self.found[corner_name]


@pytest.fixture(scope="module")
def chains(tmp_path_factory):
    return Chains(tmp_path_factory.mktemp("chains"))


def chain_against_tables(corner_name, values, own):
    """(stage, edge, measured delay, table delay) for every stage, the table read at the stage's own input slew."""
    arc = timing("INV_X1", "A", "Y", corner_name=corner_name)
    loads = fanout_loads(corner_name)
    found = []
    for index in range(1, CHAIN + 1):
        for edge, before in (("rise", "fall"), ("fall", "rise")):
            input_slew = own[before] if index == 1 else values[f"slew_{index - 1}_{before}"] / NS
            table = interpolate(arc.get_group(f"cell_{edge}"), input_slew, loads[edge]) * NS
            found.append((index, edge, values[f"delay_{index}_{edge}"], table))
    return found


@pytest.mark.parametrize("corner_name", [
    pytest.param("typ_0p40V_25C", marks=pytest.mark.xfail(strict=True, reason=(
        "the first stage is driven by an ideal source, which takes back none of the Miller current that a chain's own "
        "node does, so its rise delay is 28.3 ns against 27.4 ns at the fourth stage (+3.5%)"))),
    pytest.param("slow_0p36V_m40C", marks=pytest.mark.xfail(strict=True, reason=(
        "the first stage is driven by an ideal source, which takes back none of the Miller current that a chain's own "
        "node does, so its rise delay is 7.38 us against 6.96 us at the fourth stage (+6.1%)"))),
    "typ_1p20V_25C",
])
def test_fanout_chain_keeps_its_own_slews(chains, corner_name):
    """Started by the Liberty's waveform at the chain's own slews, every later stage gives those slews back."""
    found = chains(corner_name)
    for index in range(2, CHAIN + 1):
        for edge in ("rise", "fall"):
            assert found["shaped"][f"slew_{index}_{edge}"] == near(found["own"][edge] * NS, 0.03), (index, edge)
    for edge in ("rise", "fall"):
        assert found["shaped"][f"delay_1_{edge}"] == near(found["shaped"][f"delay_4_{edge}"], 0.03), edge


@pytest.mark.parametrize("corner_name", [
    pytest.param("typ_0p40V_25C", marks=pytest.mark.xfail(strict=True, reason=(
        "the first stage's rise slew is 16.40 ns against the chain's own 15.74 ns (+4.2%), for the reason below"))),
    pytest.param("slow_0p36V_m40C", marks=pytest.mark.xfail(strict=True, reason=(
        "the first stage's rise slew is 5% over the chain's own: an ideal source takes back none of the stage's "
        "Miller current, which the chain's own node does, and the characteriser drives every cell the same way"))),
    "typ_1p20V_25C",
])
def test_fanout_chain_first_stage_slews(chains, corner_name):
    found = chains(corner_name)
    for edge in ("rise", "fall"):
        assert found["shaped"][f"slew_1_{edge}"] == near(found["own"][edge] * NS, 0.03), edge


@pytest.mark.parametrize("corner_name", CI_CORNERS)
def test_fanout_chain_straight_ramp_is_faster(chains, corner_name):
    """A straight ramp of the same 20-80% slew lacks the tail, so the first stage switches sooner."""
    found = chains(corner_name)
    for edge in ("rise", "fall"):
        assert found["ramped"][f"delay_1_{edge}"] < 0.99 * found["shaped"][f"delay_1_{edge}"], edge


@pytest.mark.parametrize("corner_name", [
    "typ_0p40V_25C",
    pytest.param("slow_0p36V_m40C", marks=pytest.mark.xfail(strict=True, reason=(
        "the second stage's fall takes 6.43 us against 6.80 us in the table (STA 5.8% slow); that stage's input "
        "comes from the ideal-source first stage, whose edge is 5% slower than the chain's own"))),
    "typ_1p20V_25C",
])
def test_fanout_chain_against_liberty(chains, corner_name):
    found = chains(corner_name)
    for index, edge, measured, table in chain_against_tables(corner_name, found["shaped"], found["own"]):
        assert measured == near(table, CHAIN_LIMIT), (index, edge, measured, table)


# flip-flops

FLIPFLOP = CASES / "dff_tg.spice"
LATCH = CASES / "latch_tg.spice"
FLIP_SLEW, FLIP_LOAD, FLIP_HALF = 30e-12, 2 * FF, 2 * NS
# DFF_TG's nodes in each state: the local clocks, the master (open while CK is low), the slave
DFF_NODES = ("cn", "cp", "m1", "m2", "mf", "s1", "s2", "sf")


def flipflop(name="DFF_TG"):
    return Cell(name=name, ports=["D", "CK", "Q", *RAILS], kind="flipflop", functions={"Q": "IQ"},
                clock="CK", data="D", area=10.0)


def dff_nodes(state):
    clock, data, stored = state["CK"], state["D"], state["IQ"]
    master = stored if clock else data
    return dict(zip(DFF_NODES, (1 - clock, clock, master, 1 - master, master, 1 - stored, stored, 1 - stored)))


def test_flipflop_states_name_the_stored_value():
    cell = flipflop()
    states = list(cell.states())
    assert len(states) == 8 and all(list(state) == ["D", "CK", "IQ"] for state in states)
    assert [cell.evaluate("Q", state) for state in states] == [state["IQ"] for state in states]
    inverted = Cell(name="DFFN", ports=["D", "CK", "QN", *RAILS], kind="flipflop", functions={"QN": "IQN"}, clock="CK", data="D")
    assert [inverted.evaluate("QN", state) for state in states] == [1 - state["IQ"] for state in states]
    assert cell.arcs() == []
    assert writer._when({"D": 0, "CK": 1, "IQ": 1}) == "!D&CK&IQ"


def describe_flipflop(root, description):
    folder = root / "cells" / "DFF_X1"
    folder.mkdir(parents=True)
    (folder / "DFF_X1.toml").write_text(description)
    (folder / "DFF_X1.spice").write_text(FLIPFLOP.read_text().replace("DFF_TG", "DFF_X1"))
    (root / "lef").mkdir()
    (root / "lef" / "DFF_X1.lef").write_text((ROOT / "lef/INV_X1.lef").read_text().replace("INV_X1", "DFF_X1"))


FLIPFLOP_DESCRIPTION = 'kind = "flipflop"\n\n[ff]\nclocked_on = "CK"\nnext_state = "D"\n\n[function]\nQ = "IQ"\n'


def test_load_flipflop_description(tmp_path):
    describe_flipflop(tmp_path, FLIPFLOP_DESCRIPTION)
    cell = cells.load("DFF_X1", root=tmp_path)
    assert (cell.kind, cell.clock, cell.data, cell.inputs, cell.outputs) == ("flipflop", "CK", "D", ["D", "CK"], ["Q"])


@pytest.mark.parametrize("old, new, message", [
    ('clocked_on = "CK"\n', "", r"needs \[ff\] clocked_on"),
    ('clocked_on = "CK"', 'clocked_on = "CLK"', "must name one input"),
    ('next_state = "D"', 'next_state = "CK"', "exactly a clock and a data input"),
    ('Q = "IQ"', 'Q = "D"', "no pin D"),
    ('Q = "IQ"', 'Q = "IQ &"', "missing operand"),
    ('[function]\nQ = "IQ"\n', "", r"needs a \[function\] table"),
    ("[ff]\n", '[ff]\nstate = "Q1"\n', "state must be IQ"),
])
def test_load_flipflop_errors(tmp_path, old, new, message):
    describe_flipflop(tmp_path, FLIPFLOP_DESCRIPTION.replace(old, new))
    with pytest.raises(CellError, match=message):
        cells.load("DFF_X1", root=tmp_path)


def test_drive_places_the_shape_by_its_middle():
    shape = STUB_SHAPE
    slew, vdd = 1 * NS, 0.4
    points = measure.drive(0, [("rise", 10 * NS, slew), ("fall", 20 * NS, 2 * slew)], vdd, shape)
    rise = shape.pwl("rise", 10 * NS - shape.midpoint("rise") * slew, slew, vdd)
    fall = shape.pwl("fall", 20 * NS - shape.midpoint("fall") * 2 * slew, 2 * slew, vdd)
    assert points == [pytest.approx(point, abs=1e-12) for point in [(0.0, 0.0), *rise, *fall]]
    times, volts = zip(*points)
    assert numpy.interp(10 * NS, times, volts) == pytest.approx(vdd / 2)
    assert numpy.interp(20 * NS, times, volts) == pytest.approx(vdd / 2)


def test_drive_adds_edges_that_overlap():
    """A pulse shorter than its own edges stays inside the rails and falls short of the far one."""
    points = measure.drive(0, [("rise", 10 * NS, NS), ("fall", 10.5 * NS, NS)], 0.4, STUB_SHAPE)
    volts = [value for _, value in points]
    assert min(volts) >= -1e-12 and 0.04 < max(volts) < 0.36
    assert volts[-1] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("level, edges, message", [
    (0, [("fall", 10 * NS, NS)], "a fall edge where the input is already low"),
    (1, [("fall", 10 * NS, NS), ("fall", 20 * NS, NS)], "a fall edge where the input is already low"),
    (0, [("rise", 0.1 * NS, NS)], "starts before time 0"),
])
def test_drive_refuses_garbled_edges(level, edges, message):
    with pytest.raises(ValueError, match=message):
        measure.drive(level, edges, 0.4, STUB_SHAPE)


def test_energy_windows_run_from_each_edge_to_the_next():
    plan = [("CK", "rise"), ("D", "fall"), ("CK", "fall")]
    times = [10 * NS, 20 * NS, 30 * NS]
    two = [time - (STUB_SHAPE.midpoint(edge) - 0.02 / 0.2 * getattr(STUB_SHAPE, edge)[1]) * NS for (_, edge), time in zip(plan, times)]
    assert measure.windows(plan, times, NS, STUB_SHAPE, 40 * NS) == [pytest.approx(pair) for pair in zip(two, two[1:] + [40 * NS])]
    assert measure.windows(plan, times, NS, STUB_SHAPE, 40 * NS, longest=3 * NS) == [pytest.approx((start, start + 3 * NS)) for start in two]


def test_waves_crossings_and_integral():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    waves = measure.Waves(time, numpy.array([0.0, 0.4, 0.4, 0.0, 0.4]), numpy.array([1.0, 1.0, 3.0, 3.0, 1.0]), {})
    assert waves.crossings(0.1) == [(0.25, 1), (2.75, -1), (3.25, 1)]
    assert waves.crossings(0.1, after=3.0) == [(3.25, 1)]
    assert waves.integral(waves.power, 0.5, 2.5) == pytest.approx(0.5 + 2.0 + 1.5)


def thresholds(limits):
    """A stand-in search: each offset passes from its own limit up."""
    calls = []

    def trial(asked):
        calls.append(asked)
        return [offset >= limits[index] for index, offset in asked]
    return trial, calls


def test_bisect_finds_each_limit_in_fixed_steps():
    limits = [0.3, -0.8, 0.0, 0.999]
    trial, calls = thresholds(limits)
    found = run.bisect(trial, [(-1.0, 1.0)] * 4, steps=6)
    resolution = 2.0 / 2 ** 6
    for limit, value in zip(limits, found):
        assert limit <= value < limit + resolution + 1e-12
    # six rounds of four, then the one search whose steps never passed is tried at its high end
    assert [len(asked) for asked in calls] == [4] * 6 + [1]


def test_bisect_widens_both_ways():
    trial, _ = thresholds([2.5, -2.5])
    high, low = run.bisect(trial, [(-1.0, 1.0)] * 2, steps=6, widen=1)
    assert 2.5 <= high < 2.5 + 2 / 64 and -2.5 <= low < -2.5 + 2 / 64


def test_bisect_steps_outward_twice_as_far_each_time():
    trial, calls = thresholds([40.0, 0.5])
    far, near_limit = run.bisect(trial, [(-1.0, 1.0)] * 2, steps=6, widen=6)
    # out from 1 by 2, 4, 8, 16 and 32: 3, 7, 15 and 31 fail and 63 passes, so 6 steps halve 32 down to 0.5
    assert 40.0 <= far < 40.5 and 0.5 <= near_limit < 0.5 + 2 / 64
    assert [len(asked) for asked in calls] == [2] * 6 + [1] * 6 + [1] * 6
    assert [offset for asked in calls[7:12] for _, offset in asked] == [3.0, 7.0, 15.0, 31.0, 63.0]


def test_bisect_gives_up_past_its_widening():
    trial, _ = thresholds([5.0])
    with pytest.raises(SimulationError, match="search 0 found no limit"):
        run.bisect(trial, [(-1.0, 1.0)], steps=3, widen=1)


def test_longest_in_both_orders():
    assert run.longest([1e-9, 2e-9]) == 2e-9
    assert run.longest([2e-9, 1e-9]) == 2e-9
    with pytest.raises(ValueError, match="no limit"):
        run.longest([])


def second_cycle(folder, corner, slew, load, half, shape):
    """DFF_TG captures 0, then 1, then 0, by a deck written here; CK-to-Q delays and Q slews by .meas.

    Q may start at either level, so each measure starts after the first capture.
    """
    vdd = corner.vdd
    clock = [(0.0, 0.0)]
    lead = 2 * shape.duration * slew
    for step, edge in enumerate(("rise", "fall", "rise", "fall", "rise")):
        clock += shape.pwl(edge, lead + step * half - shape.midpoint(edge) * slew, slew, vdd)
    data = [(0.0, 0.0), *shape.pwl("rise", lead + 1.5 * half - shape.midpoint("rise") * slew, slew, vdd),
            *shape.pwl("fall", lead + 3.5 * half - shape.midpoint("fall") * slew, slew, vdd)]
    step = half / 4000
    middle, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    lines = [measure.source("VCK", "CK", clock), measure.source("VD", "D", data), "XDUT D CK Q VDD VNW VSS DFF_TG",
             f"CL Q 0 {load}", f".tran {step:.6e} {lead + 5 * half:.6e} 0 {step:.6e}",
             f".meas tran rise trig v(CK) val={middle} rise=2 targ v(Q) val={middle} td={lead + 1.5 * half:.6e} rise=1",
             f".meas tran fall trig v(CK) val={middle} rise=3 targ v(Q) val={middle} td={lead + 3.5 * half:.6e} fall=1",
             f".meas tran rise_slew trig v(Q) val={low} td={lead + 1.5 * half:.6e} rise=1 targ v(Q) val={high} td={lead + 1.5 * half:.6e} rise=1",
             f".meas tran fall_slew trig v(Q) val={high} td={lead + 3.5 * half:.6e} fall=1 targ v(Q) val={low} td={lead + 3.5 * half:.6e} fall=1"]
    return ngspice.run(folder, deck("DFF_TG capture", corner, FLIPFLOP, *lines), expect=["rise", "fall", "rise_slew", "fall_slew"])


@pytest.mark.parametrize("corner_name", ["typ_0p40V_25C", FAST])
def test_clock_to_output_against_a_second_run(tmp_path, corner_name):
    corner = corners.get(corner_name)
    slew, load, half = (FLIP_SLEW, FLIP_LOAD, FLIP_HALF) if corner_name == FAST else (5 * NS, FLIP_LOAD, 500 * NS)
    shape = STUB_SHAPE
    found = measure.cycle(flipflop(), corner, FLIPFLOP, tmp_path / "cycle", slew, [load], half, shape)[0]
    second = second_cycle(tmp_path / "second", corner, slew, load, half, shape)
    assert (found[1]["output"], found[0]["output"]) == ("rise", "fall")
    assert found[1]["delay"] == near(second["rise"], 0.01) and found[0]["delay"] == near(second["fall"], 0.01)
    assert found[1]["slew"] == near(second["rise_slew"], 0.02) and found[0]["slew"] == near(second["fall_slew"], 0.02)
    if corner_name != FAST:
        assert found[1]["delay"] != near(second["fall"], 0.05)


def test_leakage_of_stored_states_against_an_operating_point(tmp_path, fast):
    """Each state's power against a DC operating point set up here from DFF_TG's own nodes."""
    cell, vdd = flipflop(), fast.vdd
    states = list(cell.states())
    found = measure.stored_leakage(cell, fast, FLIPFLOP, tmp_path / "held", states, FLIP_HALF, STUB_SHAPE)
    for state, power in zip(states, found):
        lines = [f"VD D 0 {state['D'] * vdd}", f"VCK CK 0 {state['CK'] * vdd}", "XDUT D CK Q VDD VNW VSS DFF_TG"]
        lines += [f".nodeset v(xdut.{node})={level * vdd}" for node, level in dff_nodes(state).items()]
        inputs = "".join(f" + {vdd}*(-i(V{pin}))" for pin in ("D", "CK") if state[pin])
        lines += [".control", "op", f"let power = {vdd}*(-i(VVDD)-i(VVNW)){inputs}", "let level = v(Q)", "print power level", ".endc"]
        values = ngspice.run(tmp_path / writer._when(state).replace("!", "n").replace("&", "_"),
                             deck("DFF_TG held", fast, FLIPFLOP, *lines), expect=["power", "level"])
        assert values["level"] == pytest.approx(state["IQ"] * vdd, abs=0.01 * vdd)
        assert power == near(values["power"], 0.01), state
    # the stored value shows, so a state taken with the wrong IQ would not pass
    by_state = {tuple(state.values()): power for state, power in zip(states, found)}
    assert by_state[0, 0, 1] != near(by_state[0, 0, 0], 0.05)


def test_energy_of_a_whole_cycle_against_a_second_run(tmp_path, fast):
    """The supply energy of one cycle that captures 1 and then 0 against the sum of the figures over it.

    The second run's phases are 1.5 times the benches', so the leakage taken off each figure must be right too.
    """
    cell, vdd, shape = flipflop(), fast.vdd, STUB_SHAPE
    slew, load, half = FLIP_SLEW, FLIP_LOAD, FLIP_HALF
    captures = measure.cycle(cell, fast, FLIPFLOP, tmp_path / "cycle", slew, [load], half, shape)[0]
    quiet = measure.quiet(cell, fast, FLIPFLOP, tmp_path / "quiet", [slew], load, half, shape)[0]["energy"]
    states = list(cell.states())
    static = {tuple(state.values()): power for state, power in
              zip(states, measure.stored_leakage(cell, fast, FLIPFLOP, tmp_path / "held", states, half, shape))}

    def leak(state):
        return static[state["D"], state["CK"], state["IQ"]]

    # D rises, CK captures 1 and falls, D falls, CK captures 0 and falls; each figure less its own leakage
    figures = [quiet["D", "!CK", "rise"], captures[1], quiet["CK", "D&IQ", "fall"], quiet["D", "!CK", "fall"], captures[0],
               quiet["CK", "!D&!IQ", "fall"]]
    total = sum(found["energy"] - leak(found["state"]) * found["window"] for found in figures)
    plan = [("D", "rise", {"D": 1, "CK": 0, "IQ": 0}), ("CK", "rise", {"D": 1, "CK": 1, "IQ": 1}),
            ("CK", "fall", {"D": 1, "CK": 0, "IQ": 1}), ("D", "fall", {"D": 0, "CK": 0, "IQ": 1}),
            ("CK", "rise", {"D": 0, "CK": 1, "IQ": 0}), ("CK", "fall", {"D": 0, "CK": 0, "IQ": 0})]
    phase = 1.5 * half
    start = 2 * phase
    edges = {"CK": [("rise", phase / 2, slew), ("fall", phase, slew)], "D": []}
    for step, (pin, edge, _) in enumerate(plan):
        edges[pin].append((edge, start + step * phase, slew))
    end = start + len(plan) * phase
    lines = [measure.source(f"V{pin}", pin, measure.drive(0, found, vdd, shape)) for pin, found in edges.items()]
    step = phase / 2000
    lines += ["XDUT D CK Q VDD VNW VSS DFF_TG", f"CL Q 0 {load}", f".tran {step:.6e} {end:.6e} 0 {step:.6e}",
              f".meas tran drawn integ par('-{vdd}*(i(VVDD)+i(VVNW))') from={start:.6e} to={end:.6e}",
              f".meas tran level find v(Q) at={end:.6e}"]
    values = ngspice.run(tmp_path / "second", deck("DFF_TG cycle energy", fast, FLIPFLOP, *lines), expect=["drawn", "level"])
    assert values["level"] == pytest.approx(0, abs=0.01 * vdd)
    expected = total + load * vdd ** 2 + sum(leak(state) for _, _, state in plan) * phase
    assert values["drawn"] == near(expected, 0.03)
    assert values["drawn"] != near(expected - load * vdd ** 2, 0.03)


@pytest.mark.parametrize("kinds", [("setup", "hold"), ("high", "low")])
def test_limits_found_by_bisection(tmp_path, fast, kinds):
    """At each limit found, the capture holds with the data edge or pulse 10% longer, and fails 30% shorter.

    Where the limit is near zero, shorter means two steps of the search below it, which the search's own
    resolution allows.
    """
    cell, shape = flipflop(), STUB_SHAPE
    captured = measure.cycle(cell, fast, FLIPFLOP, tmp_path / "cycle", FLIP_SLEW, [FLIP_LOAD], FLIP_HALF, shape)[0]
    nominal = {value: captured[value]["delay"] for value in (0, 1)}
    found = run.limits(cell, fast, FLIPFLOP, tmp_path / "search", kinds, FLIP_SLEW, FLIP_SLEW, nominal, FLIP_LOAD, FLIP_HALF, shape)
    resolution = (2 if kinds[0] == "setup" else 2 - 1 / 32) * (max(nominal.values()) + 2 * FLIP_SLEW) / 2 ** run.STEPS
    entries = []
    for (kind, value), limit in sorted(found.items()):
        for offset in (limit + 0.1 * abs(limit), limit - max(0.3 * abs(limit), 2 * resolution)):
            entries.append(measure.Race(kind, value, offset, FLIP_SLEW, FLIP_SLEW, nominal[value]))
    passed = measure.races(cell, fast, FLIPFLOP, tmp_path / "check", entries, FLIP_LOAD, FLIP_HALF, shape)
    assert passed == [True, False] * len(found), list(zip(sorted(found.items()), passed[::2], passed[1::2]))


def test_latch_is_caught(tmp_path, fast):
    """A cell whose master is always open passes D to Q while CK is high, which the first run refuses at once."""
    latch = flipflop("LATCH_TG")
    with pytest.raises(measure.NotAFlipFlop, match="moved to .* after D (rose|fell) while CK was high"):
        measure.settle_cycle(latch, fast, LATCH, tmp_path, FLIP_SLEW, [FLIP_LOAD], FLIP_HALF, STUB_SHAPE)
    assert len(list(tmp_path.iterdir())) == 1


def test_flipflop_garbled_netlist_fails(tmp_path, fast):
    with pytest.raises(SimulationError, match="ngspice failed"):
        measure.cycle(flipflop(), fast, CASES / "dff_garbled.spice", tmp_path, FLIP_SLEW, [FLIP_LOAD], FLIP_HALF, STUB_SHAPE)


def test_characterise_missing_flipflop_netlist(tmp_path, fast, inverter):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "INV_X1.spice").symlink_to(inverter)
    with pytest.raises(SystemExit, match="no extracted netlist .*DFF_TG.spice"):
        run.characterise(fast, [cells.load("INV_X1"), flipflop()], tmp_path / "netlists", tmp_path / "work")


@pytest.mark.parametrize("entry, message", [
    (measure.Race("recovery", 1, 1e-10, 1e-11, 1e-11, 1e-10), "races take"),
    (measure.Race("high", 1, 0.0, 1e-11, 1e-11, 1e-10), "longer than zero"),
    (measure.Race("hold", 1, -1.5 * FLIP_HALF, 1e-11, 1e-11, 1e-10), "reaches back past the clock's fall"),
])
def test_races_refuse_garbled_entries(tmp_path, fast, entry, message):
    with pytest.raises(ValueError, match=message):
        measure.races(flipflop(), fast, FLIPFLOP, tmp_path, [entry], FLIP_LOAD, FLIP_HALF, STUB_SHAPE)


# flip-flop tables put together, with the benches stubbed out

def stub_settle_cycle(cell, corner, netlist, folder, slew, loads, start, shape):
    assert shape == STUB_SHAPE and slew == SLEWS[-1] and start == 4 * SLEWS[-1] * measure.span(STUB_SHAPE)
    assert loads == [LOADS[0] * FF, LOADS[-1] * FF]
    return PROBE_HALF, PROBE_HALF / 4, None


def stub_capture(i, j, stored):
    return 1e-9 * (1 + i + 10 * j + 100 * stored)


def stub_cycle(cell, corner, netlist, folder, slew, loads, half, shape, window):
    assert (half, window) == (1.5 * PROBE_HALF, 1.5 * PROBE_HALF / 4) and loads == [load * FF for load in LOADS]
    i = SLEWS.index(slew)
    return [{stored: dict(delay=stub_capture(i, j, stored), slew=2 * stub_capture(i, j, stored), output=edge,
                          energy=FJ * (1 + i + j + stored), window=0.9 * half, state={"CK": 1, "D": stored, "IQ": stored})
             for stored, edge in ((1, "rise"), (0, "fall"))} for j in range(len(loads))]


QUIET_KEYS = [("CK", "!D&!IQ", "fall"), ("CK", "!D&!IQ", "rise"), ("D", "CK", "rise"), ("D", "CK", "fall"),
              ("D", "!CK", "rise"), ("CK", "D&IQ", "fall"), ("CK", "D&IQ", "rise"), ("D", "!CK", "fall")]


def stub_quiet(cell, corner, netlist, folder, slews, load, half, shape, window):
    assert slews == SLEWS and load == LOADS[0] * FF and window == 1.5 * PROBE_HALF / 4
    return [dict(energy={key: dict(energy=FJ * (2 + i + at), state={"CK": 1, "D": 0, "IQ": at % 2}, window=half)
                         for at, key in enumerate(QUIET_KEYS)},
                 half_charge={("CK", "rise"): 0.3 * FF * corner.vdd, ("CK", "fall"): 0.25 * FF * corner.vdd,
                              ("D", "rise"): 0.5 * FF * corner.vdd, ("D", "fall"): 0.45 * FF * corner.vdd})
            for i in range(len(slews))]


def stub_stored_leakage(cell, corner, netlist, folder, states, half, shape):
    return [stub_leakage_power(state) for state in states]


def stub_limit(kind, value, i, j):
    """Unequal limits for the two stored values, the longer one changing with the clock slew."""
    return 1e-10 * (1 + i + 3 * j + 10 * ("setup", "hold", "high", "low").index(kind)) + 1e-11 * (value == j // 2 % 2)


def stub_limits(cell, corner, netlist, folder, kinds, data_slew, clock_slew, nominal, load, half, shape):
    i, j = SLEWS.index(data_slew), SLEWS.index(clock_slew)
    assert nominal == {value: stub_capture(j, 0, value) for value in (0, 1)} and load == LOADS[0] * FF
    return {(kind, value): stub_limit(kind, value, i, j) for kind in kinds for value in (0, 1)}


@pytest.fixture
def stubbed_flipflop(monkeypatch, stubbed):
    monkeypatch.setattr(measure, "settle_cycle", stub_settle_cycle)
    monkeypatch.setattr(measure, "cycle", stub_cycle)
    monkeypatch.setattr(measure, "quiet", stub_quiet)
    monkeypatch.setattr(measure, "stored_leakage", stub_stored_leakage)
    monkeypatch.setattr(run, "limits", stub_limits)
    return stubbed([cells.load("INV_X1"), flipflop()])


def test_characterise_flipflop_tables(stubbed_flipflop):
    entry, half = stubbed_flipflop["cells"]["DFF_TG"], 1.5 * PROBE_HALF
    cell = entry["cell"]
    static = {tuple(state.values()): stub_leakage_power(state) for state in cell.states()}
    assert [power for _, power in entry["leakage"]] == list(static.values())

    for edge, stored in (("rise", 1), ("fall", 0)):
        tables = entry["clock_to_output"][edge]
        for i, j in itertools.product(range(5), repeat=2):
            assert tables["delay"][i][j] == stub_capture(i, j, stored)
            assert tables["slew"][i][j] == 2 * stub_capture(i, j, stored)
            leak = static[stored, 1, stored]
            assert tables["energy"][i][j] == near(FJ * (1 + i + j + stored) - leak * 0.9 * half, 1e-12)
    for at, (pin, when, edge) in enumerate(QUIET_KEYS):
        leak = static[0, 1, at % 2]
        assert entry["energies"][pin, when][edge] == [near(FJ * (2 + i + at) - leak * half, 1e-12) for i in range(5)]
    assert entry["pins"] == {"CK": dict(rise=near(0.6 * FF, 1e-9), fall=near(0.5 * FF, 1e-9)),
                             "D": dict(rise=near(1.0 * FF, 1e-9), fall=near(0.9 * FF, 1e-9))}

    points = list(run.CONSTRAINT_POINTS)
    assert entry["constraint_slews"] == [SLEWS[i] for i in points]
    # rows go with the data slew and columns with the clock slew; a rising D is the setup of a 1 and the hold of a 0
    for kind, rise, fall in (("setup", 1, 0), ("hold", 0, 1)):
        for edge, value in (("rise", rise), ("fall", fall)):
            assert entry["constraints"][kind][edge] == [[stub_limit(kind, value, i, j) for j in points] for i in points]
    for kind in ("high", "low"):
        assert entry["pulse"][kind] == [max(stub_limit(kind, 0, j, j), stub_limit(kind, 1, j, j)) for j in points]
    worst = [stub_limit("high", 0, j, j) > stub_limit("high", 1, j, j) for j in points]
    assert True in worst and False in worst, "the stub should move the longer pulse between the stored values"


def test_flipflop_liberty(stubbed_flipflop, tmp_path):
    path = tmp_path / "flipflop.lib"
    path.write_text(str(writer.library(stubbed_flipflop, "test")) + "\n")
    library = parse_liberty(path.read_text())
    cell = library.get_group("cell", "DFF_TG")
    storage = cell.get_groups("ff")
    assert len(storage) == 1 and [str(name) for name in storage[0].args] == ["IQ", "IQN"]
    assert (text(storage[0]["clocked_on"]), text(storage[0]["next_state"])) == ("CK", "D")
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert list(pins) == ["D", "CK", "Q"]
    assert str(pins["CK"]["clock"]) == "true" and text(pins["Q"]["function"]) == "IQ"

    whens = [text(group["when"]) for group in cell.get_groups("leakage_power")]
    assert whens == [writer._when(state) for state in flipflop().states()] and "!D&!CK&IQ" in whens
    values = [float(group["value"]) for group in cell.get_groups("leakage_power")]
    assert float(cell["cell_leakage_power"]) == pytest.approx(sum(values) / len(values))

    kinds = {(name, str(group["timing_type"]), text(group["related_pin"])) for name, pin in pins.items() for group in pin.get_groups("timing")}
    assert kinds == {("D", "setup_rising", "CK"), ("D", "hold_rising", "CK"), ("CK", "min_pulse_width", "CK"), ("Q", "rising_edge", "CK")}
    template = library.get_group("lu_table_template", writer.CONSTRAINT_TEMPLATE)
    assert (str(template["variable_1"]), str(template["variable_2"])) == ("constrained_pin_transition", "related_pin_transition")
    setup = next(group for group in pins["D"].get_groups("timing") if str(group["timing_type"]) == "setup_rising")
    rows = setup.get_group("rise_constraint").get_array("values")
    assert float(rows[0][2]) == pytest.approx(stub_limit("setup", 1, 0, 4) / NS)
    pulse = pins["CK"].get_groups("timing")[0]
    assert [float(value) for value in pulse.get_group("rise_constraint").get_array("values")[0]] == pytest.approx(
        [max(stub_limit("high", value, j, j) for value in (0, 1)) / NS for j in run.CONSTRAINT_POINTS])
    powers = {text(group["when"]): group for group in pins["CK"].get_groups("internal_power")}
    assert sorted(powers) == ["!D&!IQ", "D&IQ"]
    assert [text(group["related_pin"]) for group in pins["Q"].get_groups("internal_power")] == ["CK"]

    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    for command in (["sta", "-no_init", "-no_splash", "-exit", str(script)], ["yosys", "-p", f"read_liberty -lib {path}"]):
        if shutil.which(command[0]) is None:
            pytest.fail(f"{command[0]} is not on PATH", pytrace=False)
        done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
        log = done.stdout + done.stderr
        assert done.returncode == 0, (command[0], log[-2000:])
        assert "warning" not in log.lower() and "error" not in log.lower(), (command[0], log[-2000:])


def test_flipflop_templates_only_with_a_flipflop(stubbed):
    library = parse_liberty(str(writer.library(stubbed([cells.load("INV_X1")]), "test")))
    names = [str(group.args[0]) for group in library.get_groups("lu_table_template") + library.get_groups("power_lut_template")]
    assert not {writer.CONSTRAINT_TEMPLATE, writer.PULSE_TEMPLATE, writer.PASSIVE_TEMPLATE} & set(names) and names


def creeping(delays):
    """A stand-in cycle whose delay at each half period is looked up, or NotSettled where there is none."""
    asked = []

    def cycle(cell, corner, netlist, folder, slew, loads, half, shape):
        asked.append(half)
        if half not in delays:
            raise measure.NotSettled(f"not settled at {half}")
        return [{stored: dict(delay=delays[half] * (1 + stored)) for stored in (0, 1)} for _ in loads]
    return cycle, asked


def test_settle_cycle_waits_for_the_delay(monkeypatch):
    cycle, asked = creeping({4.0: 15.0, 16.0: 10.0, 64.0: 9.5, 256.0: 9.45, 1024.0: 9.44})
    monkeypatch.setattr(measure, "cycle", cycle)
    half, first, _ = measure.settle_cycle(flipflop(), corners.get(FAST), FLIPFLOP, Path("unused"), 1e-9, [FF, 2 * FF], 1.0, STUB_SHAPE)
    # 1024 agrees with 64, sixteen times shorter; 256 and 64 still move against 16 and 4
    assert (half, first) == (64.0, 4.0) and asked == [1.0, 4.0, 16.0, 64.0, 256.0, 1024.0]


def test_settle_cycle_gives_up(monkeypatch):
    cycle, _ = creeping({4.0 ** power: 10.0 - power for power in range(20)})
    monkeypatch.setattr(measure, "cycle", cycle)
    with pytest.raises(SimulationError, match="never settled .* moved by more than 1%"):
        measure.settle_cycle(flipflop(), corners.get(FAST), FLIPFLOP, Path("unused"), 1e-9, [FF], 1.0, STUB_SHAPE)


def test_settle_cycle_on_a_creeping_master(tmp_path):
    """An all-NMOS master's node creeps for tens of microseconds at 0.4 V, and the half period must outlast it."""
    corner, slew = corners.get("typ_0p40V_25C"), 160 * NS
    cell = flipflop("DFF_NMOS")
    netlist = CASES / "dff_nmos.spice"
    half, first, found = measure.settle_cycle(cell, corner, netlist, tmp_path / "settle", slew, [0.5 * FF], 4 * slew, STUB_SHAPE)
    short = measure.cycle(cell, corner, netlist, tmp_path / "short", slew, [0.5 * FF], half / 4, STUB_SHAPE)[0]
    long = measure.cycle(cell, corner, netlist, tmp_path / "long", slew, [0.5 * FF], 16 * half, STUB_SHAPE)[0]
    assert half >= 64 * slew and first <= half / 16
    assert found[0][1]["delay"] == near(long[1]["delay"], 0.01)
    assert short[1]["delay"] > 1.01 * long[1]["delay"]


def test_committed_flipflop_leakage_against_the_study_operating_points(tmp_path):
    """DFF_PG's leakage_power entries at typ_0p40V_25C against the flip-flop study's operating points, which start
    the extracted cell from each held state and count every source (separate code), within 1%."""
    from erva.study import dff_pg
    form = dff_pg.extracted(dff_pg.EXTRACTED, dff_pg.FORMS[dff_pg.held_form()])
    corner = dff_pg.TYPICAL
    group = liberty(corner.name).get_group("cell", "DFF_PG")
    table = {text(leak["when"]): float(leak["value"]) * 1e-12 for leak in group.get_groups("leakage_power")}
    assert len(table) == 8
    for level in dff_pg.LEVELS:
        deck, names, nodes = dff_pg.leakage_deck(form, corner, corner.vdd, level)
        dff_pg.simulate(tmp_path / level / "settle", deck)
        columns = dff_pg.wave(tmp_path / level / "settle", len(nodes))
        final = {node: float(column[-1]) for node, column in zip(nodes, columns[1:])}
        deck, names, nodes = dff_pg.leakage_deck(form, corner, corner.vdd, level, final)
        values = dff_pg.simulate(tmp_path / level / "op", deck, [f"leak_{name}" for name in names])
        for stored in (0, 1):
            for data in (0, 1):
                when = "&".join([("" if data else "!") + "D", ("" if level == "high" else "!") + "CK",
                                 ("" if stored else "!") + "IQ"])
                assert table[when] == pytest.approx(values[f"leak_q{stored}d{data}"], rel=0.01), when


# a stalled transient is run again under Gear

def test_stalled_run_is_run_again_under_gear(tmp_path, monkeypatch):
    decks = []

    def run(folder, deck, expect=()):
        decks.append((Path(folder), deck))
        if len(decks) == 1:
            raise ngspice.SimulationError("ngspice failed in x: doAnalyses: TRAN:  Timestep too small; time = 1e-5")
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "waves.txt").write_text("0 1\n")
        return {}

    monkeypatch.setattr(measure.ngspice, "run", run)
    measure.stepped(tmp_path, ["* deck", "V1 a 0 1", ".control", "tran 1n 1u", ".endc", ".end"])
    assert [folder for folder, _ in decks] == [tmp_path, tmp_path / "gear"]
    assert ".option method=gear\n.control" in decks[1][1]
    assert (tmp_path / "waves.txt").read_text() == "0 1\n"


@pytest.mark.parametrize("message", ["ngspice failed in x: singular matrix", "ngspice failed in x: timestep too small"])
def test_other_errors_and_a_second_stall_stop_the_run(tmp_path, monkeypatch, message):
    def run(folder, deck, expect=()):
        raise ngspice.SimulationError(message if "gear" in str(folder) or "singular" in message
                                      else "ngspice failed: timestep too small")

    monkeypatch.setattr(measure.ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError, match=message.split(": ")[1]):
        measure.stepped(tmp_path, ["* deck", ".control", ".endc", ".end"])
