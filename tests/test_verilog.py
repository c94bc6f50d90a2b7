"""Verilog models: expressions, compilation, truth tables and specify delays."""

import re
import subprocess
import tomllib
from pathlib import Path

import pytest
from liberty.parser import LibertyParserError, parse_liberty

from erva import corners, verilog
from erva.char import cells, waveform
from erva.char import liberty as writer

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "lib" / "erva_typ_0p40V_25C.lib"
# by the description alone, so a cell still without its LEF fails in its own tests and not here
LOGIC = [folder.name for folder in sorted((ROOT / "cells").iterdir())
         if tomllib.loads((folder / f"{folder.name}.toml").read_text()).get("kind", "logic") == "logic"]
SETTLE = 1000  # ns, past every specify delay at 0.4 V
SPECIFY = re.compile(r"\((\w+) ([-+]?)=> (\w+)\) = \(([0-9.]+), ([0-9.]+)\);")


def simulate(folder, bench, *sources, defines=(), allowed=()):
    """Compile and run; the compiler may say nothing but the allowed lines."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text(bench)
    image = folder / "bench.vvp"
    command = ["iverilog", "-gspecify", *(f"-D{name}" for name in defines), "-o", str(image), str(folder / "bench.v"),
               *map(str, sources)]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=60)
    said = [line for line in compiled.stderr.splitlines() if not any(text in line for text in allowed)]
    assert compiled.returncode == 0 and not said, compiled.stderr
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return [line for line in done.stdout.splitlines() if "$finish called" not in line]


def instance(cell, power):
    connections = [f".{name}({name})" for name in cell.inputs + cell.outputs]
    if power:
        connections += [f".{name}({name})" for name in verilog.SUPPLIES]
    return f"    {cell.name} dut ({', '.join(connections)});"


def declarations(cell):
    lines = [f"    reg {name} = 0;" for name in cell.inputs] + [f"    wire {name};" for name in cell.outputs]
    return lines + ["    supply1 VDD, VNW;", "    supply0 VSS;"]


def middle(cell_name, pin, output):
    library = parse_liberty(TYPICAL.read_text())
    for timing in library.get_group("cell", cell_name).get_group("pin", output).get_groups("timing"):
        if str(timing["related_pin"]).strip('"') == pin:
            return {edge: float(timing.get_group(f"cell_{edge}").get_array("values")[2][2]) for edge in ("rise", "fall")}
    raise KeyError(pin)


# expressions

@pytest.mark.parametrize("function, expected", [
    ("A", "A"),
    ("!A", "~A"),
    ("!(A & B)", "~(A & B)"),
    ("!A & B | C", "((~A & B) | C)"),
    ("!!A", "~~A"),
])
def test_expression(function, expected):
    assert verilog.expression(function) == expected


@pytest.mark.parametrize("function, reference", [
    ("!A & B | C", lambda a, b, c: ((1 - a) & b) | c),
    ("!(A | B) & C", lambda a, b, c: (1 - (a | b)) & c),
    ("A | B ^ C", lambda a, b, c: a | (b ^ c)),
    ("A ^ B & C", lambda a, b, c: (a ^ b) & c),
])
def test_expression_keeps_liberty_precedence(tmp_path, function, reference):
    bench = "\n".join([
        "module bench;",
        "    reg A, B, C;",
        f"    wire Y = {verilog.expression(function)};",
        "    integer state;",
        "    initial for (state = 0; state < 8; state = state + 1) begin",
        "        {A, B, C} = state;",
        '        #1 $display("%b%b%b %b", A, B, C, Y);',
        "    end",
        "endmodule",
        "",
    ])
    for line in simulate(tmp_path, bench):
        inputs, output = line.split()
        a, b, c = map(int, inputs)
        assert int(output) == reference(a, b, c), line


# committed models

@pytest.mark.parametrize("power", [False, True])
def test_models_compile(tmp_path, cell, power):
    model = cells.load(cell)
    bench = "\n".join(["`timescale 1ns/1ps", "module bench;", *declarations(model), instance(model, power),
                       "endmodule", ""])
    simulate(tmp_path, bench, ROOT / "verilog" / f"{cell}.v", defines=["USE_POWER_PINS"] if power else [],
             allowed=UNSUPPORTED if model.sequential else ())


def test_models_are_current(tmp_path, cell):
    verilog.main([cell, "--liberty", str(TYPICAL), "--out", str(tmp_path / "{cell}.v")])
    regenerated = (tmp_path / f"{cell}.v").read_text()
    assert (ROOT / "verilog" / f"{cell}.v").read_text() == regenerated


@pytest.mark.parametrize("name", LOGIC)
@pytest.mark.parametrize("power", [False, True])
def test_truth_table(tmp_path, name, power):
    model = cells.load(name)
    inputs = model.inputs
    shown = ", ".join(inputs + model.outputs)
    bench = "\n".join([
        "`timescale 1ns/1ps", "module bench;", *declarations(model), instance(model, power),
        "    integer state;",
        f"    initial for (state = 0; state < {2 ** len(inputs)}; state = state + 1) begin",
        f"        {{{', '.join(inputs)}}} = state;",
        f'        #{SETTLE} $display("{"%b " * (len(inputs) + len(model.outputs))}", {shown});',
        "    end",
        "endmodule",
        "",
    ])
    lines = simulate(tmp_path, bench, ROOT / "verilog" / f"{name}.v", defines=["USE_POWER_PINS"] if power else [])
    assert len(lines) == 2 ** len(inputs)
    for line in lines:
        values = [int(value) for value in line.split()]
        state = dict(zip(inputs, values))
        for output, value in zip(model.outputs, values[len(inputs):]):
            assert value == model.evaluate(output, state), (line, output)


@pytest.mark.parametrize("name", LOGIC)
def test_specify_delays_equal_the_liberty(name):
    model = cells.load(name)
    found = {(pin, output): (sign, float(rise), float(fall))
             for pin, sign, output, rise, fall in SPECIFY.findall((ROOT / "verilog" / f"{name}.v").read_text())}
    signs = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}
    assert sorted(found) == sorted((pin, output) for pin, output, _, _ in model.arcs())
    for pin, output, sense, _ in model.arcs():
        expected = middle(name, pin, output)
        assert found[(pin, output)] == (signs[sense], pytest.approx(expected["rise"], abs=5e-4),
                                        pytest.approx(expected["fall"], abs=5e-4)), pin


@pytest.mark.parametrize("name", LOGIC)
def test_specify_delays_per_output_edge(tmp_path, name):
    """Each arc is toggled once each way; the output must move after the Liberty delay of its own edge."""
    model = cells.load(name)
    output_names = ", ".join(model.outputs)
    lines = ["`timescale 1ns/1ps", "module bench;", *declarations(model), instance(model, False),
             f'    always @({" or ".join(model.outputs)}) $display("%0.3f {"%b " * len(model.outputs)}", $realtime, '
             f"{output_names});",
             "    initial begin"]
    steps = []
    for pin, output, sense, sides in model.arcs():
        settings = {**dict.fromkeys(model.inputs, 0), **sides[0], pin: 0}
        steps.append((" ".join(f"{key} = {value};" for key, value in settings.items()), None))
        for level in (1, 0):
            rises = (level == 1) == (sense == "positive_unate")
            steps.append((f"{pin} = {level};", (pin, output, rises)))
    lines += [f"        #{SETTLE} {statement}" for statement, _ in steps]
    lines += [f"        #{SETTLE} $finish;", "    end", "endmodule", ""]
    edges = [(SETTLE * (index + 1), *edge) for index, (_, edge) in enumerate(steps) if edge]
    events = [(float(stamp), values) for stamp, *values in
              (line.split() for line in simulate(tmp_path, "\n".join(lines), ROOT / "verilog" / f"{name}.v"))]
    assert edges
    for moment, pin, output, rises in edges:
        index = model.outputs.index(output)
        after = next((stamp, values) for stamp, values in events if stamp > moment)
        expected = middle(name, pin, output)["rise" if rises else "fall"]
        assert after[1][index] == ("1" if rises else "0"), (pin, moment)
        assert after[0] - moment == pytest.approx(expected, abs=1.5e-3), (pin, "rise" if rises else "fall")


def test_missing_liberty(tmp_path):
    with pytest.raises(SystemExit, match="no Liberty"):
        verilog.main(["INV_X1", "--liberty", str(tmp_path / "absent.lib"), "--out", str(tmp_path / "{cell}.v")])


def test_garbled_liberty(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(TYPICAL.read_text()[:2000])
    with pytest.raises(LibertyParserError):
        verilog.main(["INV_X1", "--liberty", str(garbled), "--out", str(tmp_path / "{cell}.v")])


def test_liberty_without_the_arc():
    library = parse_liberty(TYPICAL.read_text())
    with pytest.raises(SystemExit, match="no arc C -> Y in NAND2_X1"):
        verilog.middle_delays(library, "NAND2_X1", "C", "Y")


# flip-flops, from a Liberty written here

FLIPFLOP = cells.Cell(name="DFF_TG", ports=["D", "CK", "Q", "VDD", "VNW", "VSS"], kind="flipflop", functions={"Q": "IQ"},
                      clock="CK", data="D", area=10.0)
SLEWS = [1e-9, 2e-9, 4e-9, 8e-9, 16e-9]
LOADS = [1.0, 2.0, 4.0, 8.0, 16.0]
UNSUPPORTED = ("Timing checks are not supported",)


def grid(base, step):
    return [[base + step * (i + 2 * j) for j in range(5)] for i in range(5)]


def flipflop_library(folder, hold=5e-9):
    """A typical Liberty with DFF_TG alone: clock-to-Q 40 ns rising and 30 ns falling at the tables' centre."""
    points = [SLEWS[0], SLEWS[2], SLEWS[4]]
    square = [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]]
    entry = dict(
        cell=FLIPFLOP, pins={pin: dict(rise=1e-15, fall=1e-15) for pin in ("D", "CK")},
        leakage=[(state, 1e-12) for state in FLIPFLOP.states()],
        clock_to_output={edge: dict(delay=grid(base - 6e-9, 1e-9), slew=grid(10e-9, 1e-9), energy=grid(1e-15, 0))
                         for edge, base in (("rise", 40e-9), ("fall", 30e-9))},
        energies={key: dict(rise=[1e-16] * 5, fall=[1e-16] * 5) for key in (("CK", "!D&!IQ"), ("CK", "D&IQ"), ("D", "CK"), ("D", "!CK"))},
        constraint_slews=points,
        constraints={"setup": dict(rise=[[10e-9 * value for value in row] for row in square], fall=[[1e-9 * value for value in row] for row in square]),
                     "hold": dict(rise=[[hold + 1e-9 * value - 5e-9 for value in row] for row in square],
                                  fall=[[hold - 1e-9 for _ in row] for row in square])},
        pulse=dict(high=[20e-9] * 3, low=[15e-9] * 3))
    data = dict(corner=corners.get("typ_0p40V_25C"), slews=SLEWS, loads=LOADS, shape=waveform.ramp(), cells={"DFF_TG": entry})
    path = folder / "flipflop.lib"
    path.write_text(str(writer.library(data, "test")) + "\n")
    return parse_liberty(path.read_text())


def flipflop_model(folder, hold=5e-9):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "DFF_TG.v"
    path.write_text(verilog.module(FLIPFLOP, flipflop_library(folder, hold), "test"))
    return path


def test_flipflop_specify_from_the_tables(tmp_path):
    text = flipflop_model(tmp_path).read_text()
    assert "(posedge CK => (Q +: D)) = (40.000, 30.000);" in text
    # the larger of the rising and falling data's limit at the tables' centre
    assert "$setup(D, posedge CK, 50.000);" in text and "$hold(posedge CK, D, 5.000);" in text
    assert "always @(posedge CK) IQ <= D;" in text and "assign Q = IQ;" in text


def test_flipflop_negative_hold_takes_setuphold(tmp_path):
    text = flipflop_model(tmp_path, hold=-3e-9).read_text()
    assert "$setuphold(posedge CK, D, 50.000, -3.000);" in text and "$hold(" not in text


def test_flipflop_liberty_without_the_hold(tmp_path):
    library = flipflop_library(tmp_path)
    pin = library.get_group("cell", "DFF_TG").get_group("pin", "D")
    pin.groups = [group for group in pin.groups if not (group.group_name == "timing" and str(group["timing_type"]) == "hold_rising")]
    with pytest.raises(SystemExit, match="no hold_rising CK -> D in DFF_TG"):
        verilog.module(FLIPFLOP, library, "test")


@pytest.mark.parametrize("power", [False, True])
def test_flipflop_model_clocks(tmp_path, power):
    """Q takes D at each rising CK, 40 ns later for a 1 and 30 ns for a 0, and never between edges."""
    model = flipflop_model(tmp_path / "model")
    period = 1000
    # D for each clock period, changed a quarter period after each rising edge and again just before the next
    values = [1, 1, 0, 1, 0, 0, 1]
    lines = ["`timescale 1ns/1ps", "module bench;", *declarations(FLIPFLOP), instance(FLIPFLOP, power),
             '    always @(Q) $display("%0.3f %b", $realtime, Q);', "    initial begin"]
    for value in values:
        lines += [f"        D = {value}; #{period // 4} CK = 1; #{period // 4} D = {1 - value};",
                  f"        #{period // 4} CK = 0; #{period // 4 - 10} D = {value};", "        #10;"]
    lines += ["        $finish;", "    end", "endmodule", ""]
    events = [(float(stamp), int(level)) for stamp, level in
              (line.split() for line in simulate(tmp_path, "\n".join(lines), model, defines=["USE_POWER_PINS"] if power else [],
                                                 allowed=UNSUPPORTED))]
    wanted, level = [], None
    for at, value in enumerate(values):
        if value != level:
            wanted.append((at * period + period / 4 + (40 if value else 30), value))
            level = value
    assert events == [pytest.approx(event, abs=1e-3) for event in wanted]


def test_liberty_without_the_cell(tmp_path):
    with pytest.raises(SystemExit, match="0 pins Q in DFF_TG, not one"):
        verilog.module(FLIPFLOP, parse_liberty(TYPICAL.read_text()), "test")
