"""Verilog models: expressions, compilation, truth tables and specify delays."""

import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import LibertyParserError, parse_liberty

from erva import verilog
from erva.char import cells

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "lib" / "erva_typ_0p40V_25C.lib"
LOGIC = [folder.name for folder in sorted((ROOT / "cells").iterdir()) if cells.load(folder.name).kind == "logic"]
SETTLE = 1000  # ns, past every specify delay at 0.4 V
SPECIFY = re.compile(r"\((\w+) ([-+]?)=> (\w+)\) = \(([0-9.]+), ([0-9.]+)\);")


def simulate(folder, bench, *sources, defines=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text(bench)
    image = folder / "bench.vvp"
    command = ["iverilog", "-gspecify", *(f"-D{name}" for name in defines), "-o", str(image), str(folder / "bench.v"),
               *map(str, sources)]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0 and not compiled.stderr, compiled.stderr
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
    simulate(tmp_path, bench, ROOT / "verilog" / f"{cell}.v", defines=["USE_POWER_PINS"] if power else [])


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
