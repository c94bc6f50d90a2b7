"""erva driven: setup and hold with library cells on D and CK."""

import os
import shutil
from pathlib import Path

import pytest

from erva import driven, template
from erva.char import cells

ROOT = template.ROOT
EXTRACTED = ROOT / "build" / "extracted"

# the coefficients of tests/cases/driven/linear.lib: value = a + b * slew (ns) + c * load (fF)
INV = {"cell_rise": (1, 0.5, 2), "cell_fall": (2, 0.25, 3), "rise_transition": (0.5, 0.1, 4),
       "fall_transition": (1, 0.2, 1)}
NAND = {"cell_rise": (3, 0.5, 5), "cell_fall": (4, 0.5, 6), "rise_transition": (2, 0.3, 2),
        "fall_transition": (1.5, 0.1, 3)}
CAPS = {("INV_X1", "rise"): 2, ("INV_X1", "fall"): 3, ("NAND2_X1", "rise"): 4, ("NAND2_X1", "fall"): 5,
        ("D", "rise"): 6, ("D", "fall"): 7, ("CK", "rise"): 8, ("CK", "fall"): 9}
CONSTRAINTS = {("setup", "rise"): (10, 1, 0.5), ("setup", "fall"): (20, 2, 0.1), ("hold", "rise"): (-5, 0.2, 0.3),
               ("hold", "fall"): (-7, 0.4, 0.6)}


def linear(coefficients, slew, load):
    a, b, c = coefficients
    return a + b * slew + c * load


def by_hand(driver, pin, edge, source_slew):
    middle = "fall" if edge == "rise" else "rise"
    first_load = 3 * CAPS[("INV_X1", middle)] + CAPS[(driver, middle)]
    first_delay = linear(INV[f"cell_{middle}"], source_slew, first_load)
    first_slew = linear(INV[f"{middle}_transition"], source_slew, first_load)
    tables = INV if driver == "INV_X1" else NAND
    second_delay = linear(tables[f"cell_{edge}"], first_slew, CAPS[(pin, edge)])
    second_slew = linear(tables[f"{edge}_transition"], first_slew, CAPS[(pin, edge)])
    return first_delay + second_delay, second_slew


# a Liberty whose tables are linear in slew and load, so that STA's bilinear reading is exact
SLEWS, LOADS = (0.1, 100.0), (0.0001, 0.1)


def table(name, template, value, second):
    rows = ", \\\n".join('"' + ", ".join(f"{value(slew, other):.6g}" for other in second) + '"' for slew in SLEWS)
    return f"        {name} ({template}) {{\n          values ( \\\n{rows} \\\n          );\n        }}\n"


def arc(pin, coefficients):
    delays = "".join(table(name, "delay_2x2", lambda slew, load, c=coefficients[name]: linear(c, slew, load * 1000),
                           LOADS) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
    energies = "".join(table(name, "energy_2x2", lambda slew, load: 0.001, LOADS) for name in ("rise_power", "fall_power"))
    return (f'      timing () {{\n        related_pin : "{pin}";\n        timing_sense : negative_unate;\n{delays}      }}\n'
            f'      internal_power () {{\n        related_pin : "{pin}";\n{energies}      }}\n')


def input_pin(name, rise, fall):
    return (f"    pin ({name}) {{\n      direction : input;\n      capacitance : {(rise + fall) / 2000:g};\n"
            f"      rise_capacitance : {rise / 1000:g};\n      fall_capacitance : {fall / 1000:g};\n")


def constraint(kind):
    tables = "".join(table(f"{edge}_constraint", "constraint_2x2",
                           lambda data, clock, c=CONSTRAINTS[(kind, edge)]: linear(c, data, clock), SLEWS)
                     for edge in ("rise", "fall"))
    return f'      timing () {{\n        related_pin : "CK";\n        timing_type : {kind}_rising;\n{tables}      }}\n'


def linear_library(path):
    templates = "".join(
        f"  {kind} ({name}) {{\n    variable_1 : {first};\n    variable_2 : {second};\n"
        f'    index_1 ("{", ".join(map(str, one))}");\n    index_2 ("{", ".join(map(str, two))}");\n  }}\n'
        for kind, name, first, second, one, two in (
            ("lu_table_template", "delay_2x2", "input_net_transition", "total_output_net_capacitance", SLEWS, LOADS),
            ("power_lut_template", "energy_2x2", "input_transition_time", "total_output_net_capacitance", SLEWS, LOADS),
            ("lu_table_template", "constraint_2x2", "constrained_pin_transition", "related_pin_transition", SLEWS,
             SLEWS)))
    cells = (f"  cell (INV_X1) {{\n{input_pin('A', *[CAPS[('INV_X1', edge)] for edge in ('rise', 'fall')])}    }}\n"
             f'    pin (Y) {{\n      direction : output;\n      function : "!A";\n{arc("A", INV)}    }}\n  }}\n'
             f"  cell (NAND2_X1) {{\n"
             + "".join(f"{input_pin(pin, *[CAPS[('NAND2_X1', edge)] for edge in ('rise', 'fall')])}    }}\n"
                       for pin in ("A", "B"))
             + f'    pin (Y) {{\n      direction : output;\n      function : "!(A & B)";\n{arc("A", NAND)}    }}\n  }}\n'
             f'  cell (DFF_PG) {{\n    ff (IQ, IQN) {{\n      clocked_on : "CK";\n      next_state : "D";\n    }}\n'
             f"{input_pin('D', CAPS[('D', 'rise')], CAPS[('D', 'fall')])}{constraint('setup')}{constraint('hold')}    }}\n"
             f"{input_pin('CK', CAPS[('CK', 'rise')], CAPS[('CK', 'fall')])}    }}\n"
             f'    pin (Q) {{\n      direction : output;\n      function : "IQ";\n    }}\n  }}\n')
    path.write_text("library (linear) {\n  delay_model : table_lookup;\n  time_unit : \"1ns\";\n"
                    "  voltage_unit : \"1V\";\n  current_unit : \"1uA\";\n  leakage_power_unit : \"1pW\";\n"
                    "  capacitive_load_unit (1, pf);\n  nom_temperature : 25.0;\n  nom_voltage : 0.4;\n"
                    "  voltage_map (VDD, 0.4);\n  voltage_map (VSS, 0.0);\n" + templates + cells + "}\n")
    return path


@pytest.fixture(scope="module")
def flipflop():
    return cells.load("DFF_PG")


@pytest.fixture(scope="module")
def linear_path(tmp_path_factory):
    return linear_library(tmp_path_factory.mktemp("driven") / "linear.lib")


@pytest.fixture(scope="module")
def library(flipflop, linear_path):
    return driven.read_library(linear_path, flipflop)


# the Liberty, read as STA reads it

@pytest.mark.parametrize("driver", ["INV_X1", "NAND2_X1"])
@pytest.mark.parametrize("pin", ["D", "CK"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_propagated_slew_matches_the_closed_form(library, driver, pin, edge):
    found = driven.propagated(library, driver, "DFF_PG", pin, edge, 6.0)
    assert found == pytest.approx(by_hand(driver, pin, edge, 6.0), rel=1e-9)


def test_propagation_tells_the_edges_apart(library):
    # a swapped edge anywhere in the two stages moves the result
    assert driven.propagated(library, "INV_X1", "DFF_PG", "D", "fall", 6.0) != pytest.approx(
        driven.propagated(library, "INV_X1", "DFF_PG", "D", "rise", 6.0), rel=1e-3)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_constraint_reads_the_table_of_its_kind_and_edge(library, flipflop, kind, edge):
    d_slew, ck_slew = 14.62, 3.0
    a, b, c = CONSTRAINTS[(kind, edge)]
    assert driven.liberty_constraint(library, flipflop, kind, edge, d_slew, ck_slew) == pytest.approx(
        a + b * d_slew + c * ck_slew, rel=1e-9)


def test_case_edge_follows_the_kind():
    made = dict(needed=0, bound=0, liberty=0, d_slew=0, ck_slew=0, d_slew_spice=0, ck_slew_spice=0)
    assert driven.Case("INV_X1", "setup", 0, **made).edge == "fall"
    assert driven.Case("INV_X1", "setup", 1, **made).edge == "rise"
    assert driven.Case("INV_X1", "hold", 0, **made).edge == "rise"
    assert driven.Case("INV_X1", "hold", 1, **made).edge == "fall"


def test_library_without_a_driver_cell_is_refused(tmp_path, flipflop, linear_path):
    text = linear_path.read_text()
    start = text.index("  cell (NAND2_X1)")
    path = tmp_path / "short.lib"
    path.write_text(text[:start] + text[text.index("  cell (DFF_PG)"):])
    with pytest.raises(driven.DrivenError, match="NAND2_X1"):
        driven.read_library(path, flipflop)


def test_garbled_library_is_refused(tmp_path, flipflop, linear_path):
    path = tmp_path / "garbled.lib"
    path.write_text(linear_path.read_text()[:2000])
    with pytest.raises(driven.DrivenError):
        driven.read_library(path, flipflop)


def test_pin_without_edge_capacitance_is_refused(tmp_path, flipflop, linear_path):
    path = tmp_path / "no_fall.lib"
    path.write_text(linear_path.read_text().replace("      fall_capacitance : 0.007;\n", ""))
    with pytest.raises(driven.DrivenError, match="fall_capacitance"):
        driven.propagated(driven.read_library(path, flipflop), "INV_X1", "DFF_PG", "D", "fall", 6.0)


# judging one run

PHASE = 100.0


def waveforms(kind, value, d_cross, ck_cross=3 * PHASE + 2, q_points=None, span=10.0):
    """Piecewise-linear CK, D and Q at one-unit steps, supply 1 V; D and CK ramp over span (0 to 100%)."""
    times = [float(step) for step in range(int(4 * PHASE) + 1)]

    def ramp(moment, middle, before, after):
        share = min(max((moment - (middle - span / 2)) / span, 0.0), 1.0)
        return before + share * (after - before)

    ck = [ramp(time, PHASE + 2, 0, 1) if time < 2 * PHASE else ramp(time, ck_cross, 0, 1) for time in times]
    if kind == "setup":
        d = [ramp(time, d_cross, 1 - value, value) for time in times]
    else:
        d = [ramp(time, 1.5 * PHASE, 1 - value, value) if time < 2.5 * PHASE else ramp(time, d_cross, value, 1 - value)
             for time in times]
    q_points = q_points or [(0, 1 - value), (3 * PHASE + 4, 1 - value), (3 * PHASE + 8, value), (4 * PHASE, value)]
    q = [interpolate(q_points, time) for time in times]
    return {"time": times, "v(ck_pin)": ck, "v(d_pin)": d, "v(q)": q}


def interpolate(points, moment):
    for (left, low), (right, high) in zip(points, points[1:]):
        if left <= moment <= right:
            return low + (moment - left) / (right - left) * (high - low)
    return points[-1][1]


def test_setup_is_clock_minus_data_at_mid_rail():
    captured, constraint, d_slew, ck_slew, clock_to_q = driven.judge(waveforms("setup", 0, 3 * PHASE - 10), "setup",
                                                                     0, PHASE, 1.0)
    assert captured
    assert constraint == pytest.approx(12.0)
    assert d_slew == pytest.approx(6.0) and ck_slew == pytest.approx(6.0)
    assert clock_to_q == pytest.approx(4.0)


def test_hold_is_data_minus_clock_at_mid_rail():
    captured, constraint, _, _, _ = driven.judge(waveforms("hold", 1, 3 * PHASE + 7), "hold", 1, PHASE, 1.0)
    assert captured
    assert constraint == pytest.approx(5.0)


def test_negative_hold_keeps_its_sign():
    _, constraint, _, _, _ = driven.judge(waveforms("hold", 0, 3 * PHASE - 6), "hold", 0, PHASE, 1.0)
    assert constraint == pytest.approx(-8.0)


def test_q_that_comes_back_through_mid_rail_fails():
    points = [(0, 1), (304, 1), (306, 0), (310, 0), (314, 1), (330, 0), (400, 0)]
    captured, _, _, _, clock_to_q = driven.judge(waveforms("setup", 0, 290, q_points=points), "setup", 0, PHASE, 1.0)
    assert not captured
    assert clock_to_q == pytest.approx(322.0 - 302.0)


@pytest.mark.parametrize("end, captured", [(0.099, True), (0.101, False)])
def test_q_must_end_within_ten_percent_of_its_rail(end, captured):
    points = [(0, 1), (304, 1), (308, end), (400, end)]
    assert driven.judge(waveforms("setup", 0, 290, q_points=points), "setup", 0, PHASE, 1.0)[0] is captured


def test_q_off_its_first_rail_is_an_error():
    points = [(0, 0.5), (304, 0.5), (308, 0), (400, 0)]
    with pytest.raises(driven.DrivenError, match="before the capturing edge"):
        driven.judge(waveforms("setup", 0, 290, q_points=points), "setup", 0, PHASE, 1.0)


def test_data_that_never_moves_is_an_error():
    data = waveforms("setup", 0, 290)
    data["v(d_pin)"] = [1.0] * len(data["time"])
    with pytest.raises(driven.DrivenError, match="never crosses"):
        driven.judge(data, "setup", 0, PHASE, 1.0)


# the search and the worst case

def bench_stub(threshold, library, flipflop, clock_to_q=lambda offset: 1.0):
    """A Bench whose runs capture when the source offset is at least threshold, without ngspice."""
    bench = object.__new__(driven.Bench)
    bench.cell, bench.library, bench.fo4, bench.length, bench.log = flipflop, library, 10.0, 5.0e-9, lambda line: None
    runs = []

    def run(driver, kind, value, offset, name):
        runs.append(offset)
        return driven.Run(offset, offset >= threshold, offset * 1e-9 + 1e-9, 1e-9, 1e-9, clock_to_q(offset))

    bench.run = run
    return bench, runs


def resolution(bench, window=driven.SETUP_WINDOW):
    return (window[1] - window[0]) * bench.fo4 / 2 ** driven.HALVINGS


def test_search_ends_at_the_least_passing_offset(library, flipflop):
    bench, runs = bench_stub(13.0, library, flipflop)
    found = bench.case("INV_X1", "setup", 0)
    least = min(offset for offset in runs if offset >= 13.0)
    assert 13.0 <= least < 13.0 + resolution(bench)
    assert found.offset == least and found.needed == pytest.approx(least + 1)
    assert found.bound == 0
    assert len(runs) == driven.HALVINGS + 2


def test_search_that_passes_at_its_low_end_reports_the_bound(library, flipflop):
    bench, _ = bench_stub(-1e9, library, flipflop)
    found = bench.case("INV_X1", "setup", 0)
    assert found.bound == -1
    assert found.needed == pytest.approx(driven.SETUP_WINDOW[0] * bench.fo4 + 1)


def test_search_that_fails_at_its_high_end_is_an_error(library, flipflop):
    bench, _ = bench_stub(1e9, library, flipflop)
    with pytest.raises(driven.DrivenError, match="fails to capture"):
        bench.case("INV_X1", "hold", 1)


@pytest.mark.parametrize("driver", ["INV_X1", "NAND2_X1"])
@pytest.mark.parametrize("kind, value", [("setup", 0), ("setup", 1), ("hold", 0), ("hold", 1)])
def test_sta_offset_matches_the_closed_form(library, flipflop, driver, kind, value):
    bench, _ = bench_stub(13.0, library, flipflop)
    found = bench.case(driver, kind, value)
    source_slew = 0.6 * 5.0
    d_arrival, d_slew = by_hand(driver, "D", found.edge, source_slew)
    ck_arrival, ck_slew = by_hand("INV_X1", "CK", "rise", source_slew)
    a, b, c = CONSTRAINTS[(kind, found.edge)]
    table = a + b * d_slew + c * ck_slew
    lead = d_arrival - ck_arrival if kind == "setup" else ck_arrival - d_arrival
    assert found.liberty == pytest.approx(table, rel=1e-9)
    assert found.sta_offset == pytest.approx((table + lead) * 1e-9, rel=1e-9)
    assert found.sta_margin == pytest.approx((table + lead) - found.offset * 1e9, rel=1e-9)


def made_case(kind, needed, liberty, driver="INV_X1", offset=0.0, sta_offset=0.0):
    return driven.Case(driver, kind, 0, needed, 0, liberty, 1, 1, 1, 1, offset, sta_offset)


def test_worst_takes_the_least_margin_in_either_order():
    tight, loose = made_case("setup", 10, 11), made_case("setup", 10, 30, "NAND2_X1")
    assert driven.worst([tight, loose], "setup") is tight
    assert driven.worst([loose, tight], "setup") is tight


def test_worst_at_the_sources_in_either_order():
    tight = made_case("setup", 10, 30, offset=5e-9, sta_offset=6e-9)
    loose = made_case("setup", 10, 11, "NAND2_X1", offset=5e-9, sta_offset=9e-9)
    assert driven.worst([tight, loose], "setup", "sta_margin") is tight
    assert driven.worst([loose, tight], "setup", "sta_margin") is tight


def test_worst_keeps_kinds_apart():
    with pytest.raises(driven.DrivenError, match="no hold case"):
        driven.worst([made_case("setup", 1, 2)], "hold")


def test_figures_name_the_least_margin(capsys):
    driven.print_figures([made_case("setup", 10, 11), made_case("setup", 10, 9, "NAND2_X1"),
                          made_case("hold", 1, 4)])
    printed = capsys.readouterr().out
    assert "setup_margin_ns = -1\n" in printed and "hold_margin_ns = 3\n" in printed
    assert "setup_sta_margin_ns = 0\n" in printed and "hold_sta_margin_ns = 0\n" in printed


# the command

def test_command_refuses_a_cell_that_is_no_flipflop(capsys):
    assert driven.main(["--cell", "INV_X1", "--corner", "typ_0p40V_25C"]) == 2
    assert "not a flip-flop" in capsys.readouterr().out


def test_command_refuses_a_missing_liberty(tmp_path, capsys):
    assert driven.main(["--cell", "DFF_PG", "--corner", "typ_0p40V_25C", "--liberty", str(tmp_path / "none.lib"),
                        "--work", str(tmp_path)]) == 2
    assert "no such Liberty" in capsys.readouterr().out


def test_command_refuses_garbled_cases(tmp_path, capsys):
    assert driven.main(["--cell", "DFF_PG", "--corner", "typ_0p40V_25C", "--work", str(tmp_path),
                        "--cases", "INV_X1:setup:2"]) == 2
    assert "cannot read" in capsys.readouterr().out


def test_command_refuses_a_missing_netlist(tmp_path, capsys):
    assert driven.main(["--cell", "DFF_PG", "--corner", "typ_0p40V_25C", "--work", str(tmp_path),
                        "--netlist", str(tmp_path / "none.spice"), "--cases", "INV_X1:setup:0"]) == 2
    assert "error" in capsys.readouterr().out


def test_missing_driver_netlist_is_refused(tmp_path):
    with pytest.raises(driven.DrivenError, match="no netlist of INV_X1"):
        driven.netlist_paths(tmp_path)


# one search in ngspice, run again either side of its answer

@pytest.mark.skipif(shutil.which("ngspice") is None or not (EXTRACTED / "DFF_PG.spice").is_file(),
                    reason="needs ngspice and make's extracted netlists")
def test_search_answer_passes_and_a_little_less_fails(tmp_path):
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    flipflop = cells.load("DFF_PG")
    setup = driven.vmin.standalone("DFF_PG", "typ_0p40V_25C", None, None, tmp_path)
    library = driven.read_library(ROOT / "lib" / "erva_typ_0p40V_25C.lib", flipflop)
    bench = driven.Bench(flipflop, setup, driven.netlist_paths(ROOT), library, 0.40, log=lambda line: None)
    found = bench.case("INV_X1", "setup", 0)
    assert found.bound == 0 and 0 < found.needed < 2 * bench.fo4 * 1e9

    step = (driven.SETUP_WINDOW[1] - driven.SETUP_WINDOW[0]) * bench.fo4 / 2 ** driven.HALVINGS
    again = bench.run("INV_X1", "setup", 0, found.offset, "again")
    short = bench.run("INV_X1", "setup", 0, found.offset - 2 * step, "short")
    assert again.captured and again.constraint * 1e9 == pytest.approx(found.needed, rel=1e-6)
    assert not short.captured

    # the falling D's slew in ngspice against the one that STA propagates through the tables
    assert found.d_slew_spice == pytest.approx(found.d_slew, rel=0.4)
