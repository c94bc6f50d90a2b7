"""erva vmin: the search, its judgement, signoff's report, and one Vmin against DC transfer curves."""

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from erva import vmin
from erva.char.cells import Cell

CASES = Path(__file__).parent / "cases" / "vmin"
INVERTER = CASES / "INV_X1.spice"
TYPICAL = "typ_0p40V_25C"
SLOW = "slow_0p36V_m40C"
STEP = (vmin.HIGHEST - vmin.LOWEST) / 2 ** vmin.STEPS
BUFFER_PORTS = ["A", "Y", "VDD", "VNW", "VSS"]


def case_cell(name, function):
    return Cell(name=name, ports=BUFFER_PORTS, functions={"Y": function})


def case_setup(tmp_path, name, corner=TYPICAL):
    return vmin.standalone(name, corner, CASES / f"{name}.spice", INVERTER, tmp_path / name)


def run(capsys, *argv):
    code = vmin.main([str(word) for word in argv])
    return code, capsys.readouterr().out


def figures(out):
    return dict(re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE))


# input walk

@pytest.mark.parametrize("count", [0, 1, 2, 3])
def test_walk_takes_every_single_input_change_both_ways(count):
    inputs = [f"I{index}" for index in range(count)]
    states = [tuple(state[pin] for pin in inputs) for state in vmin.walk(inputs)]
    assert states[0] == states[-1] == (0,) * count
    steps = list(zip(states, states[1:]))
    assert all(sum(a != b for a, b in zip(before, after)) == 1 for before, after in steps)
    assert len(steps) == len(set(steps)) == count * 2 ** count
    assert len(set(states)) == 2 ** count


# judgement and vector length

def test_output_within_ten_percent_of_its_rail_passes_and_just_past_fails():
    cell = case_cell("WIRE", "A")
    states = [{"A": 0}, {"A": 1}]
    supply = 0.2
    assert vmin.judge(cell, states, [{"Y": 0.0199}, {"Y": 0.1801}], supply) == []
    misses = vmin.judge(cell, states, [{"Y": 0.0201}, {"Y": 0.1799}], supply)
    assert len(misses) == 2
    assert "vector 1 (A=0)" in misses[0] and "vector 2 (A=1)" in misses[1]


def test_vectors_last_a_hundred_fo4_delays_and_never_under_a_millisecond():
    short = vmin.Reference(0.3, 9.99e-6, 2e-6, 1e-4)
    long = vmin.Reference(0.2, 10.01e-6, 3e-6, 1e-4)
    assert vmin.vector_length(short) == (vmin.VECTOR_FLOOR, 2e-6)
    assert vmin.vector_length(long) == (pytest.approx(1.001e-3), 3e-6)
    assert vmin.vector_length(None) == (vmin.VECTOR_FLOOR, vmin.VECTOR_FLOOR * vmin.RAMP_SHARE)


# the search on a stand-in for the simulation

class Threshold:
    def __init__(self, threshold):
        self.threshold, self.supplies = threshold, []

    def __call__(self, supply):
        self.supplies.append(supply)
        return supply >= self.threshold


@pytest.mark.parametrize("threshold", [0.1, 0.4, 0.0201, 0.5999])
def test_search_returns_the_least_passing_supply(threshold):
    functional = Threshold(threshold)
    supply, bound = vmin.search(functional, parallel=False)
    assert bound == 0
    assert threshold <= supply < threshold + STEP
    assert len(functional.supplies) == 2 + vmin.STEPS
    assert functional.supplies[:2] == [vmin.HIGHEST, vmin.LOWEST]


def test_search_in_parallel_gives_the_same_supply():
    assert vmin.search(Threshold(0.1234)) == vmin.search(Threshold(0.1234), parallel=False)


def test_search_reports_bounds_and_never_a_measured_value_beyond_them():
    below = Threshold(0.0199)
    assert vmin.search(below, parallel=False) == (vmin.LOWEST, -1)
    assert len(below.supplies) == 2
    above = Threshold(0.6001)
    assert vmin.search(above, parallel=False) == (vmin.HIGHEST, 1)
    assert len(above.supplies) == 2


def test_search_calls_a_cell_failing_at_the_top_not_functional_even_if_it_works_at_the_bottom():
    assert vmin.search(lambda supply: supply < 0.1, parallel=False) == (vmin.HIGHEST, 1)


# signoff's report

def report_copy(tmp_path, change):
    report = json.loads((CASES / "report.json").read_text())
    change(report["checks"]["spec"]["items"])
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def test_report_lists_a_cell_just_above_the_target_and_not_one_just_below(capsys):
    code, out = run(capsys, "--report", CASES / "report.json")
    assert code == 1
    assert "INV_X1: Vmin 0.2501 V at slow_0p36V_m40C (least 0.1 V over 2 corners)" in out
    assert "NAND2_X1" not in out and "BUF_X2" not in out
    assert "1 of 3 cells above 0.25 V" in out


def test_report_names_the_worst_corner_whichever_it_is(capsys):
    code, out = run(capsys, "--report", CASES / "report.json", "--target", 0.2)
    assert code == 1
    assert "INV_X1: Vmin 0.2501 V at slow_0p36V_m40C" in out
    assert "NAND2_X1: Vmin 0.2499 V at typ_0p40V_25C (least 0.2 V over 2 corners)" in out


def test_report_target_met_exactly_is_not_above(capsys):
    code, out = run(capsys, "--report", CASES / "report.json", "--target", 0.2501)
    assert code == 0
    assert "0 of 3 cells above" in out


def test_report_of_a_measured_run_below_the_target(capsys):
    code, out = run(capsys, "--report", CASES / "report_measured.json")
    assert code == 0
    assert "0 of 3 cells above 0.25 V" in out
    code, out = run(capsys, "--report", CASES / "report_measured.json", "--target", 0.15)
    assert code == 1
    assert "NAND2_X1: Vmin 0.1582 V at slow_0p36V_m40C" in out


@pytest.mark.parametrize("name, says", [
    ("report_bench_error.json", "vmin_BUF_X2 was not measured"),
    ("report_truncated.json", "not JSON"),
    ("missing.json", "no such report"),
])
def test_report_that_cannot_be_read_fails(capsys, name, says):
    code, out = run(capsys, "--report", CASES / name)
    assert code == 2
    assert says in out


def test_report_with_garbled_items_fails(capsys, tmp_path):
    def garble(items):
        items[1]["text"] = "about a quarter of a volt"
    code, out = run(capsys, "--report", report_copy(tmp_path, garble))
    assert code == 2 and "cannot read the text of vmin_NAND2_X1" in out

    def disagree(items):
        items[0]["text"] = "0.2501 (at most 0.25) at slow_0p36V_m40C; 2 values from 0.1 to 0.3"
    code, out = run(capsys, "--report", report_copy(tmp_path, disagree))
    assert code == 2 and "worst" in out

    def rename(items):
        for item in items:
            item["name"] = item["name"].replace("vmin_", "leak_")
    code, out = run(capsys, "--report", report_copy(tmp_path, rename))
    assert code == 2 and "no vmin_CELL rows" in out


# ngspice runs and their logs

def plain_init():
    return "set num_threads=1\n"


def test_clean_run_passes_and_a_failed_operating_point_in_a_log_is_an_error(tmp_path):
    clean = "* clean\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho erva_vmin_done\n.endc\n.end\n"
    vmin.simulate(tmp_path / "clean", plain_init(), clean)
    looped = "* two sources in parallel\nv1 a 0 1\nv2 a 0 2\n.control\nop\necho erva_vmin_done\n.endc\n.end\n"
    with pytest.raises(vmin.VminError, match="singular"):
        vmin.simulate(tmp_path / "looped", plain_init(), looped)


def test_failed_gmin_stepping_counts_only_without_a_later_homotopy():
    failed = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    assert vmin.trouble(failed + "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n") == []
    assert vmin.trouble(failed + "Warning: True gmin stepping failed\nNote: Source stepping completed\n") == []
    assert vmin.trouble(failed + "Warning: True gmin stepping failed\n") == [
        "Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed"]
    assert vmin.trouble("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n"
                        "Warning: singular matrix\n") == ["Warning: singular matrix"]


def test_run_that_stops_before_the_end_of_its_script_is_an_error(tmp_path):
    cut = "* no end marker\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(vmin.VminError, match="before the end"):
        vmin.simulate(tmp_path / "cut", plain_init(), cut)


def test_garbled_or_missing_data_is_an_error(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(out_y)\n 0.0 0.1\n 1e-3 nan\n")
    with pytest.raises(vmin.VminError, match="cannot read"):
        vmin.read_columns(path)
    path.write_text(" time v(out_y)\n 0.0 0.1 0.2\n")
    with pytest.raises(vmin.VminError, match="cannot read"):
        vmin.read_columns(path)
    with pytest.raises(vmin.VminError, match="no data"):
        vmin.read_columns(tmp_path / "missing.txt")


# cells on the kit's models

def test_wire_is_reported_below_the_search(tmp_path):
    result = vmin.find(case_cell("WIRE", "A"), case_setup(tmp_path, "WIRE"), log=lambda line: None)
    assert (result.vmin, result.bound) == (vmin.LOWEST, -1)
    assert [trial.supply for trial in result.trials] == [vmin.LOWEST, vmin.HIGHEST]
    assert result.fo4 is None


def test_output_tied_to_ground_is_reported_not_functional(tmp_path):
    result = vmin.find(case_cell("STUCK", "!A"), case_setup(tmp_path, "STUCK"), log=lambda line: None)
    assert (result.vmin, result.bound) == (vmin.HIGHEST, 1)
    assert result.trials[-1].misses and "A=0" in result.trials[-1].misses[0]


def test_slow_but_correct_cell_passes_where_one_millisecond_vectors_would_fail(tmp_path, monkeypatch):
    search = vmin.Search(case_cell("SLOW", "A"), case_setup(tmp_path, "SLOW", SLOW), log=lambda line: None)
    assert search.functional(0.25)
    assert 1.5e-4 < search.references[0.25].delay < 6e-4
    monkeypatch.setattr(vmin, "VECTOR_DELAYS", 1)
    assert not search.functional(0.25)


def test_failed_operating_point_is_a_tool_error_and_not_a_failing_cell(capsys, tmp_path):
    code, out = run(capsys, "--cell", "INV_X1", "--corner", TYPICAL, "--netlist", CASES / "INV_X1_no_op.spice",
                    "--loads", INVERTER, "--work", tmp_path)
    assert code == 2
    assert re.search(r"gmin stepping failed|op failed", out)
    assert not figures(out)


@pytest.mark.parametrize("netlist, loads, says", [
    ("INV_X1_truncated.spice", "INV_X1.spice", "has no .ends"),
    ("INV_X1_no_vnw.spice", "INV_X1.spice", "has ports A Y VDD VSS"),
    ("missing.spice", "INV_X1.spice", "no such netlist"),
    ("INV_X1.spice", "INV_X1_truncated.spice", "has no .ends"),
])
def test_garbled_netlist_is_a_tool_error(capsys, tmp_path, netlist, loads, says):
    code, out = run(capsys, "--cell", "INV_X1", "--corner", TYPICAL, "--netlist", CASES / netlist,
                    "--loads", CASES / loads, "--work", tmp_path)
    assert code == 2
    assert says in out
    assert not figures(out)


@pytest.mark.parametrize("name", ["TAP_VNW", "FILL"])
def test_cells_without_outputs_are_left_out(capsys, tmp_path, name):
    code, out = run(capsys, "--cell", name, "--corner", TYPICAL, "--work", tmp_path)
    assert code == 0
    assert "left out" in out
    assert not figures(out)


# signoff's environment

def test_signoff_environment_gives_header_netlist_and_one_thread(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.lib models.lib mos_tt\n.temp 25\n.param vdd=0.4\n")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=4\nosdi psp103.osdi\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_CORNER": TYPICAL, "SIGNOFF_NETLIST": str(INVERTER),
                   "SIGNOFF_DIR": str(tmp_path / "run"), "SPICE_USERINIT_DIR": str(init)}
    setup = vmin.from_signoff(None, INVERTER, None, environment)
    assert (setup.corner, setup.netlist, setup.work) == (TYPICAL, INVERTER, tmp_path / "run")
    assert setup.init.splitlines()[-1] == "set num_threads=1"
    assert [line for line in setup.init.splitlines() if line.startswith("osdi")] == ["osdi psp103.osdi"]

    # the header holds the models, so a deck adds none of its own
    text = vmin.deck("check", setup, ["r1 a 0 1k"], ["op"])
    assert text.count(".include") == 2 and ".lib" not in text

    with pytest.raises(vmin.VminError, match="SIGNOFF_HEADER"):
        vmin.from_signoff(None, INVERTER, None, {"SIGNOFF_CORNER": TYPICAL})


def test_without_corner_or_signoff_environment_is_a_tool_error(capsys, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_CORNER"):
        monkeypatch.delenv(key, raising=False)
    code, out = run(capsys, "--cell", "INV_X1")
    assert code == 2 and "no --corner" in out


# a second, independent simulation

@pytest.mark.parametrize("supply, half, slower", [(0.4, 2e-6, "rise"), (0.12, 4e-4, "fall")])
def test_fo4_delay_is_the_slower_edge_of_a_measure_run(tmp_path, supply, half, slower):
    setup = case_setup(tmp_path, "INV_X1")
    search = vmin.Search(case_cell("INV_X1", "!A"), setup, log=lambda line: None)
    delay = search.reference(supply).delay

    folder = tmp_path / "measure"
    folder.mkdir()
    step = half / 2000
    lines = [
        "* INV_X1 fanout-of-4 by measure",
        f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        ".temp 25",
        f".include {INVERTER}",
        f"vdd vdd 0 {supply}",
        f"vin in 0 pulse(0 {supply} {step} {step} {step} {half} {2 * half})",
        "x1 in a vdd vdd 0 INV_X1",
        *[f"xa{index} a a{index} vdd vdd 0 INV_X1" for index in range(3)],
        "x2 a b vdd vdd 0 INV_X1",
        *[f"xb{index} b b{index} vdd vdd 0 INV_X1" for index in range(4)],
        f".tran {step} {2 * half} 0 {step}",
        f".meas tran rise trig v(a) val={supply / 2} fall=1 targ v(b) val={supply / 2} rise=1",
        f".meas tran fall trig v(a) val={supply / 2} rise=1 targ v(b) val={supply / 2} fall=1",
        ".end",
    ]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(setup.init)
    log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True).stdout
    measured = {name: float(value) for name, value in re.findall(r"^(rise|fall)\s*=\s*(\S+)", log, re.MULTILINE)}
    assert set(measured) == {"rise", "fall"}, log
    assert max(measured, key=measured.get) == slower
    assert delay == pytest.approx(measured[slower], rel=0.05)


def dc_margins(folder, supplies):
    """VOH and VOL of INV_X1 loaded by four INV_X1, from a transfer curve at each supply."""
    folder.mkdir()
    lines = [
        "* INV_X1 transfer curves",
        f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        ".temp 25",
        f".include {INVERTER}",
        "vdd vdd 0 0.4",
        "vin in 0 0",
        "xdut in y vdd vdd 0 INV_X1",
        *[f"xload{index} y load{index} vdd vdd 0 INV_X1" for index in range(4)],
        ".option abstol=1e-16 vntol=1e-8 reltol=1e-6",
        ".control",
    ]
    # the sweep runs half a step past the supply, so that its last point is the supply itself
    for index, supply in enumerate(supplies):
        lines += [f"alter vdd dc = {supply:.9g}", f"dc vin 0 {supply * 1.0125:.9g} {supply / 40:.9g}",
                  "let last = length(v(y)) - 1", "let top = v(in)[last]", "let high = v(y)[0]", "let low = v(y)[last]",
                  f"echo curve {index} $&top $&high $&low"]
    lines += [".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(vmin.own_init())
    log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True).stdout
    assert not re.search(r"error|warning|fail", log, re.IGNORECASE), log
    found = {int(index): (float(top), float(high), float(low))
             for index, top, high, low in re.findall(r"^curve (\d+) (\S+) (\S+) (\S+)$", log, re.MULTILINE)}
    assert sorted(found) == list(range(len(supplies))), log
    assert all(found[index][0] == pytest.approx(supply, rel=1e-6) for index, supply in enumerate(supplies))
    return [found[index][1] >= 0.9 * supply and found[index][2] <= 0.1 * supply
            for index, supply in enumerate(supplies)]


def test_inverter_vmin_agrees_with_dc_transfer_curves(tmp_path):
    result = vmin.find(case_cell("INV_X1", "!A"), case_setup(tmp_path, "INV_X1"), log=lambda line: None)
    assert result.bound == 0

    # coarse curves over the whole search, then fine ones a few bisection steps either side
    coarse = [round(0.02 + 0.01 * index, 2) for index in range(59)]
    fine = [result.vmin + offset * STEP for offset in range(-6, 7)]
    passes = dc_margins(tmp_path / "dc", coarse + fine)
    coarse_passes, fine_passes = passes[:len(coarse)], passes[len(coarse):]
    assert all(ok == (supply > result.vmin) for supply, ok in zip(coarse, coarse_passes))
    first = fine_passes.index(True)
    assert all(fine_passes[first:])
    assert abs(fine[first] - result.vmin) <= 2 * STEP


# flip-flops

FLIPFLOP_PORTS = ["D", "CK", "Q", "VDD", "VNW", "VSS"]
FLIPFLOP = CASES.parent / "pathcheck" / "flipflop" / "DFF_TG.spice"


def clocked_cell(name):
    return Cell(name=name, ports=FLIPFLOP_PORTS, kind="flipflop", functions={"Q": "IQ"}, clock="CK", data="D")


def clocked_search(tmp_path, name, netlist, corner=TYPICAL):
    setup = vmin.standalone(name, corner, netlist, INVERTER, tmp_path / name)
    return vmin.Search(clocked_cell(name), setup, log=lambda line: None)


def test_a_latch_fails_where_a_flip_flop_works(tmp_path):
    latch = clocked_search(tmp_path, "LATCH", CASES / "LATCH.spice")
    assert not latch.functional(0.40)
    assert "ends the high phase of cycle 1" in latch.trials[0.40].misses[0]
    assert clocked_search(tmp_path, "DFF_TG", FLIPFLOP).functional(0.40)


def test_clocked_worst_takes_the_larger_distance_in_either_order():
    cell = clocked_cell("DFF_TG")
    ends = [(1, "high", 0.40 * 0.95), (0, "low", 0.40 * 0.08)]
    assert vmin.clocked_worst(cell, ends, 0.40) == pytest.approx(0.08)
    assert vmin.clocked_worst(cell, ends[::-1], 0.40) == pytest.approx(0.08)
    with pytest.raises(vmin.VminError):
        vmin.clocked_worst(cell, [], 0.40)


def test_capture_run_of_a_latch_and_of_a_flip_flop(tmp_path):
    for name, netlist, fails in (("LATCH", CASES / "LATCH.spice", True), ("DFF_TG", FLIPFLOP, False)):
        search = clocked_search(tmp_path, name, netlist)
        ends = vmin.clocked(search.cell, search.setup, search.ports, 0.40, tmp_path / name / "capture", 1e-3, 1e-6)
        assert (vmin.clocked_worst(search.cell, ends, 0.40) > vmin.SETTLED) is fails


def test_clocked_judgement_just_past_ten_percent():
    cell = clocked_cell("DFF_TG")
    assert vmin.judge_clocked(cell, [(1, "high", 0.40 * 0.9001), (0, "low", 0.40 * 0.0999)], 0.40) == []
    misses = vmin.judge_clocked(cell, [(1, "high", 0.40 * 0.8999), (0, "low", 0.40 * 0.1001)], 0.40)
    assert [miss.split(" ends the ")[1].split(" at ")[0] for miss in misses] == [
        "high phase of cycle 1", "low phase of cycle 1"]


@pytest.mark.parametrize("threshold", [3.3e-8, 2.7e-6, 4.1e-4])
def test_clock_search_finds_the_shortest_working_phase(threshold):
    phase, bound = vmin.clock_search(lambda phase: phase >= threshold)
    ratio = (vmin.VECTOR_FLOOR / vmin.CLOCK_SHORTEST) ** (1 / 2 ** vmin.CLOCK_STEPS)
    assert bound == 0 and threshold <= phase <= threshold * ratio * (1 + 1e-9)


def test_clock_search_bounds_in_both_directions():
    assert vmin.clock_search(lambda phase: True) == (vmin.CLOCK_SHORTEST, 1)
    assert vmin.clock_search(lambda phase: False) == (vmin.VECTOR_FLOOR, -1)


def test_signoff_supply_must_be_readable():
    with pytest.raises(vmin.VminError, match="SIGNOFF_VDD"):
        vmin.corner_supply({})
    with pytest.raises(vmin.VminError, match="SIGNOFF_VDD"):
        vmin.corner_supply({"SIGNOFF_VDD": "0.4V"})
    assert vmin.corner_supply({"SIGNOFF_VDD": "0.36"}) == 0.36


def test_flip_flop_vmin_against_the_flip_flop_study(tmp_path):
    """A second bench of separate code, the flip-flop study's capture run with 1 ms phases, must capture two
    search steps above the Vmin found here and fail two steps below it."""
    from dataclasses import replace
    from erva.study import dff_pg
    result = clocked_search(tmp_path, "DFF_TG", FLIPFLOP).run(parallel=False)
    assert result.bound == 0
    body = [line for line in FLIPFLOP.read_text().splitlines() if line.startswith("X")]
    form = dff_pg.Form("case", "DFF_TG case", (), source=str(FLIPFLOP), netlist=tuple(body))
    for supply, captures in ((result.vmin + 2 * STEP, True), (result.vmin - 2 * STEP, False)):
        corner = replace(dff_pg.TYPICAL, name=f"tt_{supply:.4f}V", vdd=supply, ramp=1e-6)
        record = dff_pg.capture_job(tmp_path / "study", form, corner, phase=1e-3)
        assert record["captures"] == captures, (supply, record["worst"])


# setup and hold at the Liberty's limits

FLIPFLOP_LIBERTY = CASES.parent / "pathcheck" / "flipflop" / "erva_typ_0p40V_25C.lib"


def test_constraints_are_read_at_one_slew():
    from erva import datasheet
    limits = vmin.constraints(FLIPFLOP_LIBERTY, clocked_cell("DFF_TG"), 10e-9)
    library = datasheet.Library(FLIPFLOP_LIBERTY)
    group, where = datasheet.timing_group(library, "DFF_TG", "D", "CK", "setup_rising")
    grid = datasheet.read_grid(datasheet.one_table(group, "rise_constraint", where), library.templates,
                               library.units, library.units.time, where)
    expected = datasheet.look_up(grid, {datasheet.CONSTRAINED: 10.0, datasheet.RELATED: 10.0}) * 1e-9
    assert limits[("setup", 1)] == pytest.approx(expected)
    assert set(limits) == {("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)}


def test_constraints_of_a_missing_liberty_or_cell_fail(tmp_path):
    with pytest.raises(vmin.VminError):
        vmin.constraints(tmp_path / "none.lib", clocked_cell("DFF_TG"), 10e-9)
    with pytest.raises(vmin.VminError):
        vmin.constraints(FLIPFLOP_LIBERTY, clocked_cell("LATCH"), 10e-9)


def test_race_at_the_limits_passes_and_data_after_the_edge_fails(tmp_path):
    search = clocked_search(tmp_path, "DFF_TG", FLIPFLOP)
    phase, ramp = 1e-4, 1e-7
    good = dict.fromkeys([("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)], 2e-6)
    ends = vmin.raced(search.cell, search.setup, search.ports, 0.40, tmp_path / "good", phase, ramp, good)
    assert vmin.clocked_worst(search.cell, ends, 0.40) <= vmin.SETTLED
    late = {**good, ("setup", 1): -phase / 4}
    ends = vmin.raced(search.cell, search.setup, search.ports, 0.40, tmp_path / "late", phase, ramp, late)
    assert vmin.clocked_worst(search.cell, ends, 0.40) > vmin.SETTLED
    with pytest.raises(vmin.VminError, match="leave no room"):
        vmin.raced(search.cell, search.setup, search.ports, 0.40, tmp_path / "none", phase, ramp,
                   {**good, ("hold", 1): -phase})


def test_a_stalled_flip_flop_run_tries_each_stepping_in_turn(tmp_path, monkeypatch):
    decks = []

    def stalled(folder, init, deck):
        decks.append((Path(folder), deck))
        if len(decks) < len(vmin.STEPPINGS):
            raise vmin.VminError("ngspice reports 'doAnalyses: TRAN:  Timestep too small; time = 11.07'")

    monkeypatch.setattr(vmin, "simulate", stalled)
    setup = vmin.Setup("typ_0p40V_25C", tmp_path / "header.spice", "", tmp_path / "cell.spice", INVERTER, tmp_path)
    found = vmin.stepped(tmp_path / "run", setup, [], 1.0, 0.1, "data.txt", "title")
    assert [folder for folder, _ in decks] == [tmp_path / "run", tmp_path / "run" / "finer",
                                               tmp_path / "run" / "second_order", tmp_path / "run" / "finest"]
    assert found == decks[-1][0]
    assert "tran 5.000000e-04 " in decks[0][1] and "tran 1.000000e-04 " in decks[1][1]
    assert ".option trtol=1" in decks[0][1] and ".option maxord=2" in decks[2][1]
    assert "tran 2.000000e-05 " in decks[3][1]

    def always(folder, init, deck):
        raise vmin.VminError("ngspice reports 'doAnalyses: TRAN:  Timestep too small; time = 11.07'")

    monkeypatch.setattr(vmin, "simulate", always)
    with pytest.raises(vmin.VminError, match="Timestep too small"):
        vmin.stepped(tmp_path / "again", setup, [], 1.0, 0.1, "data.txt", "title")


def test_a_flip_flop_run_that_fails_otherwise_is_not_run_again(tmp_path, monkeypatch):
    def broken(folder, init, deck):
        raise vmin.VminError("ngspice reports 'singular matrix'")

    monkeypatch.setattr(vmin, "simulate", broken)
    setup = vmin.Setup("typ_0p40V_25C", tmp_path / "header.spice", "", tmp_path / "cell.spice", INVERTER, tmp_path)
    with pytest.raises(vmin.VminError, match="singular matrix"):
        vmin.stepped(tmp_path / "run", setup, [], 1.0, 0.1, "data.txt", "title")
