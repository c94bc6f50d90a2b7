"""erva retention: its judgement, the raw-file reader, a dynamic flip-flop that must lose its state, and the
figure against the flip-flop study's own retention bench."""

import re
from pathlib import Path

import pytest

from erva import retention, vmin
from erva.char.cells import Cell

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
INVERTER = CASES / "vmin" / "INV_X1.spice"
PORTS = ["D", "CK", "Q", "VDD", "VNW", "VSS"]


def flipflop(name):
    return Cell(name=name, ports=PORTS, kind="flipflop", functions={"Q": "IQ"}, clock="CK", data="D")


def outcome(level, worst, value=1):
    return retention.Outcome(retention.Case(value, level, 1 - value), True, worst, 0.0)


# judgement

def test_drift_just_past_ten_percent_in_either_direction():
    supply = 0.40
    assert retention.drift([supply * 0.9001], 1, supply) == pytest.approx(0.0999)
    assert retention.drift([supply * 0.8999], 1, supply) == pytest.approx(0.1001)
    assert retention.drift([supply * 0.0999], 0, supply) == pytest.approx(0.0999)
    assert retention.drift([supply * 0.1001], 0, supply) == pytest.approx(0.1001)


def test_overshoot_past_the_own_rail_does_not_count():
    assert retention.drift([0.37, 0.36, 0.355], 1, 0.36) == pytest.approx(0.005 / 0.36)
    assert retention.drift([-0.01, 0.0], 0, 0.36) == 0.0
    with pytest.raises(retention.RetentionError):
        retention.drift([], 1, 0.36)


def test_worst_case_of_a_level_in_either_order():
    small, large = outcome("high", 0.02), outcome("high", 0.07)
    other = outcome("low", 0.5)
    assert retention.worst_of([small, large, other], "high") is large
    assert retention.worst_of([large, small, other], "high") is large
    assert retention.worst_of([large, other], "low") is other
    with pytest.raises(retention.RetentionError):
        retention.worst_of([small], "low")


def test_a_state_that_was_never_written_is_lost():
    missed = retention.Outcome(retention.Case(1, "low", 0), False, 0.0, 0.0)
    assert missed.worst == 1.0


def test_every_case_covers_both_values_levels_and_data():
    cases = retention.every_case()
    assert len(cases) == len(set(cases)) == 8
    assert {(case.value, case.level, case.data) for case in cases} == {
        (value, level, data) for value in (0, 1) for level in ("low", "high") for data in (0, 1)}


def test_figures_are_printed_for_the_named_level(capsys):
    outcomes = [outcome("high", 0.03), outcome("low", 0.4, value=0)]
    retention.print_outcomes("DFF", "typ_0p40V_25C", "high", outcomes)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert figures == {"retention_worst": "0.030000", "retention_other": "0.400000"}


# inputs

RAW = """Title: test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(out_q)\tvoltage
\t2\tv(n.xcell.x0.nsg13_lv_pmos#gp)\tvoltage
\t3\ti(vsupply)\tcurrent
Values:
 0\t0.000000e+00
\t1.0e-01
\t2.0e-01
\t1.0e-09
 1\t1.000000e-03
\t3.5e-01
\t3.0e-01
\t2.0e-09
"""


def test_raw_state_reads_the_last_point_and_keeps_node_voltages(tmp_path):
    path = tmp_path / "hold.raw"
    path.write_text(RAW)
    state = retention.raw_state(path)
    assert state["v(out_q)"] == pytest.approx(0.35)
    assert retention.node_voltages(state) == {"out_q": pytest.approx(0.35)}


@pytest.mark.parametrize("text", ["", RAW.replace("No. Points: 2", "No. Points: 3"),
                                  RAW.replace("3.5e-01", "3.5e-0x"), RAW.replace("Values:", "Numbers:")])
def test_a_garbled_or_missing_raw_file_fails(tmp_path, text):
    path = tmp_path / "hold.raw"
    if text:
        path.write_text(text)
    with pytest.raises(retention.RetentionError):
        retention.raw_state(path)


def test_a_state_without_node_voltages_fails():
    with pytest.raises(retention.RetentionError):
        retention.node_voltages({"time": 1.0, "i(vsupply)": 1e-9})


def test_printed_value_must_be_there_and_readable(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("v(out_q) = 3.590000e-01\n")
    assert retention.read_printed(log, "v(out_q)") == pytest.approx(0.359)
    log.write_text("nothing\n")
    with pytest.raises(retention.RetentionError):
        retention.read_printed(log, "v(out_q)")
    log.write_text("v(out_q) = nan\n")
    with pytest.raises(retention.RetentionError):
        retention.read_printed(log, "v(out_q)")


def test_standby_level_comes_from_the_datasheet_table(tmp_path):
    assert retention.standby_level("DFF_PG", ROOT) in retention.LEVELS
    folder = tmp_path / "cells" / "DFF"
    folder.mkdir(parents=True)
    (folder / "DFF.toml").write_text('[datasheet]\nstandby_clock = "parked"\n')
    with pytest.raises(retention.RetentionError, match="low or high"):
        retention.standby_level("DFF", tmp_path)
    (folder / "DFF.toml").write_text("[datasheet\n")
    with pytest.raises(retention.RetentionError):
        retention.standby_level("DFF", tmp_path)


def test_missing_netlist_is_a_tool_error(capsys, tmp_path):
    code = retention.main(["--cell", "DFF_PG", "--corner", "typ_0p40V_25C", "--netlist", str(tmp_path / "none.spice"),
                           "--loads", str(INVERTER), "--work", str(tmp_path / "work")])
    assert code == 2 and "retention: error:" in capsys.readouterr().out


def test_a_combinational_cell_is_refused(tmp_path):
    setup = vmin.standalone("INV_X1", "typ_0p40V_25C", INVERTER, INVERTER, tmp_path)
    with pytest.raises(retention.RetentionError, match="not a flip-flop"):
        retention.Bench(Cell(name="INV_X1", ports=["A", "Y", "VDD", "VNW", "VSS"], functions={"Y": "!A"}), setup, 0.40)


# cells on the kit's models

def test_a_dynamic_flip_flop_loses_its_state(tmp_path):
    setup = vmin.standalone("DYN", "typ_0p40V_25C", CASES / "retention" / "DYN.spice", INVERTER, tmp_path / "dyn")
    bench = retention.Bench(flipflop("DYN"), setup, 0.40, hold=0.05, log=lambda line: None)
    cases = [retention.Case(1, "low", 0), retention.Case(0, "high", 1)]
    outcomes = bench.every(cases)
    assert all(found.worst > retention.LIMIT for found in outcomes), [found.worst for found in outcomes]


def test_retention_against_the_flip_flop_study(tmp_path):
    """The study's retention bench (INV_X1 drivers, separate code) and ours on the extracted DFF_PG at fs, 125 C,
    where the stored 1 with CK high sits some 5% of VDD off its rail, agree within 0.5% of VDD."""
    from erva.study import dff_pg
    corner = next(corner for corner in dff_pg.RETENTION_CORNERS if corner.name == "fs_0p36V_125C")
    form = dff_pg.extracted(dff_pg.EXTRACTED, dff_pg.FORMS[dff_pg.held_form()])
    theirs = dff_pg.retention_job(tmp_path / "study", form, corner, 1, "high", hold=0.05)
    assert theirs["written"]

    work = tmp_path / "ours"
    work.mkdir()
    header = work / "header.spice"
    header.write_text(f".lib {vmin.kit_folder() / 'models' / 'cornerMOSlv.lib'} mos_fs\n.temp 125\n")
    setup = vmin.Setup(corner.name, header, vmin.own_init(), dff_pg.EXTRACTED, ROOT / "build" / "extracted" / "INV_X1.spice",
                       work)
    (ours,) = retention.Bench(flipflop("DFF_PG"), setup, corner.vdd, hold=0.05, log=lambda line: None).every(
        [retention.Case(1, "high", 0)])
    assert ours.written
    assert ours.worst == pytest.approx(theirs["worst"], abs=0.005)
    assert ours.worst > 0.02
