"""Flip-flop study: forms, judging, search and choice on made-up data, and a few short real runs."""

import json
import re
import tomllib
from pathlib import Path

import numpy
import pytest

from erva import spice
from erva.char import ngspice
from erva.study import dff_pg, sizing
from erva.study.dff_pg import CAPTURE_CORNERS, FORMS, LEVELS, RETENTION_CORNERS, SAMPLES, StudyError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "study_dff"
CELL = ROOT / "cells" / "DFF_PG"
VDD = 0.40


def chosen_key():
    """The form that the committed study page names, which the committed schematic must hold."""
    text = (ROOT / "doc" / "study" / "dff_pg.md").read_text()
    match = re.search(r"The study chose the \*\*(.+?) form\*\*", text)
    assert match, "doc/study/dff_pg.md names no chosen form"
    names = {name: key for key, name in dff_pg.NAMES.items()}
    return names[match.group(1)]


# forms

def test_device_counts_and_bodies():
    assert {key: len(form.devices) for key, form in FORMS.items()} == dict(
        thesis=12, nmos=14, complementary=14, differential=23, tgate=20)
    for form in FORMS.values():
        for line in dff_pg.subckt(form)[1:-1]:
            words = line.split()
            assert words[4] == ("VNW" if words[5] == "sg13_lv_pmos" else "VSS"), line


def test_the_thesis_form_has_one_clock_phase():
    form = FORMS["thesis"]
    assert {device.gate for device in form.devices} - set(form.nodes) == {"CK", "Q"}
    assert not {"cn", "cp"} & set(form.nodes)


def test_area_in_the_manner_of_the_drawn_cells():
    def form(nmos, pmos):
        devices = [dff_pg.Device("nmos", "a", "b", "VSS", 0.25, length) for length in nmos]
        devices += [dff_pg.Device("pmos", "a", "b", "VDD", 0.20, length) for length in pmos]
        return dff_pg.Form("made_up", "", tuple(devices))

    assert dff_pg.area(form([0.13], [0.30]))[0] == 3
    assert dff_pg.area(form([0.13] * 2, [0.30] * 2))[0] == 4
    assert dff_pg.area(form([0.13] * 3, [0.30] * 3))[0] == 5
    # a 0.50 um gate widens its column by 0.20 um; two of them cost one site more
    assert dff_pg.area(form([0.50], [0.30]))[0] == 4
    assert dff_pg.area(form([0.50, 0.50], [0.30, 0.30]))[0] == 5
    assert dff_pg.area(form([0.13] * 3, [0.30]))[0] == 5


def test_resized_copy_and_unknown_device():
    form = FORMS["nmos"].resized("XN1", 0.15, 0.13)
    assert dict(form.named)["XN1"].width == 0.15 and dict(form.named)["XN1"].length == 0.13
    assert dict(FORMS["nmos"].named)["XN1"].length == 0.50
    with pytest.raises(dff_pg.FormError):
        FORMS["nmos"].resized("XN99", 0.15)


# the committed cell

def test_schematic_holds_the_chosen_form():
    key = chosen_key()
    path = CELL / "DFF_PG.spice"
    ports, devices = spice.subckt(path, "DFF_PG")
    assert ports == ["D", "CK", "Q", "VDD", "VNW", "VSS"]
    for name, device in devices.items():
        assert device["body"] == ("VNW" if device["model"] == "sg13_lv_pmos" else "VSS"), name
        assert device["ng"] == 1 and device["m"] == 1
    assert dff_pg.matches(path, FORMS[key])
    assert path.read_text() == dff_pg.schematic(FORMS[key])


def test_schematic_check_refuses_a_changed_cell():
    assert not dff_pg.matches(CASES / "DFF_PG_resized.spice", FORMS["nmos"])
    assert not dff_pg.matches(CASES / "DFF_PG_ports.spice", FORMS["nmos"])
    with pytest.raises(spice.SchematicError):
        dff_pg.matches(CASES / "missing.spice", FORMS["nmos"])


def test_cell_table():
    with open(CELL / "DFF_PG.toml", "rb") as handle:
        table = tomllib.load(handle)
    assert table["kind"] == "flipflop"
    assert table["kit"] == "sg13g2_dfrbpq_1"
    assert table["ff"] == dict(state="IQ", next_state="D", clocked_on="CK")
    assert table["function"] == dict(Q="IQ")


# stimuli

def test_clock_and_data_points():
    phase, ramp = 1.0, 0.01
    clock = dff_pg.clock_points(phase, 2, VDD, ramp)
    assert clock == [(0.0, 0.0), (1.0, 0.0), (1.01, VDD), (2.0, VDD), (2.01, 0.0), (3.0, 0.0), (3.01, VDD),
                     (4.0, VDD), (4.01, 0.0)]
    assert dff_pg.clock_points(phase, 1, VDD, ramp, tail="high") == [(0.0, 0.0), (1.0, 0.0), (1.01, VDD)]
    # D is set up for each rising edge and changes at the falling edge before it
    assert dff_pg.data_points([0, 1, 1, 0], phase, VDD, ramp) == [(0.0, 0.0), (2.0, 0.0), (2.01, VDD),
                                                                    (6.0, VDD), (6.01, 0.0)]


def test_pwl_refuses_falling_times():
    with pytest.raises(StudyError):
        dff_pg.pwl([(0.0, 0.0), (2.0, 0.4), (1.0, 0.0)])


# judging

def test_judge_at_the_limit():
    times = numpy.array([0.0, 1.0, 2.0])
    limit = dff_pg.LEVEL * VDD
    inside = numpy.array([0.0, VDD - limit + 1e-6, limit - 1e-6])
    outside = numpy.array([0.0, VDD - limit - 1e-6, limit - 1e-6])
    checks = [(1.0, 1), (2.0, 0)]
    assert dff_pg.judge(times, inside, checks, VDD) <= dff_pg.LEVEL
    assert dff_pg.judge(times, outside, checks, VDD) > dff_pg.LEVEL


def test_judge_takes_the_worst_probe_in_either_order():
    times = numpy.array([0.0, 1.0, 2.0])
    for q in ([0.0, 0.30, 0.05], [0.0, 0.35, 0.10]):
        for checks in ([(1.0, 1), (2.0, 0)], [(2.0, 0), (1.0, 1)]):
            assert dff_pg.judge(times, numpy.array(q), checks, VDD) == pytest.approx(0.25)


def test_judge_refuses_missing_probes():
    times = numpy.array([0.0, 1.0])
    with pytest.raises(StudyError):
        dff_pg.judge(times, numpy.zeros(2), [], VDD)
    with pytest.raises(StudyError):
        dff_pg.judge(times, numpy.zeros(2), [(2.0, 0)], VDD)


def synthetic_capture(delay_rise, delay_fall, values=(0, 1, 0, 1), phase=1.0, driver=0.05):
    """CK at the pin, a driver delay after the ideal edges, and an ideal flip-flop's Q on a fine grid,
    Q moving by a step after its delay."""
    times = numpy.linspace(0, (2 * len(values) + 1) * phase, 90001)
    ck = numpy.where((((times - driver) // phase) % 2) == 1, VDD, 0.0)
    q = numpy.full(times.shape, VDD * (1 - values[0]))
    for cycle, value in enumerate(values):
        edge = (2 * cycle + 1) * phase + driver + (delay_rise if value else delay_fall)
        q[times >= edge] = value * VDD
    return times, ck, q


def test_clock_to_q_of_a_synthetic_flip_flop():
    times, ck, q = synthetic_capture(0.10, 0.20)
    rise, fall = dff_pg.clock_to_q(times, ck, q, (0, 1, 0, 1), 1.0, VDD)
    assert rise == pytest.approx(0.10, abs=2e-3)
    assert fall == pytest.approx(0.20, abs=2e-3)


def test_clock_to_q_without_a_q_edge_is_none():
    times, ck, _ = synthetic_capture(0.10, 0.20)
    assert dff_pg.clock_to_q(times, ck, numpy.zeros(times.shape), (0, 1, 0, 1), 1.0, VDD) is None


def test_clock_to_q_needs_both_directions():
    times, ck, q = synthetic_capture(0.10, 0.20, (0, 0, 0))
    with pytest.raises(StudyError):
        dff_pg.clock_to_q(times, ck, q, (0, 0, 0), 1.0, VDD)


def test_a_garbled_waveform_is_refused(tmp_path):
    (tmp_path / "curve.txt").write_text((CASES / "curve_garbled.txt").read_text())
    with pytest.raises(StudyError):
        dff_pg.wave(tmp_path, 5)
    with pytest.raises(StudyError):
        dff_pg.wave(tmp_path / "none", 5)


# search and choice on made-up data

def fake_rounds(monkeypatch, thresholds):
    """Samples that all capture at or above a form's threshold phase, and one that fails below it."""
    rounds = []

    def sample_round(pool, work, phases, forms):
        rounds.append(dict(phases))
        return {key: SAMPLES if phase >= thresholds[key] else SAMPLES - 1 for key, phase in phases.items()}, []

    monkeypatch.setattr(dff_pg, "sample_round", sample_round)
    return rounds


def test_search_between_61_us_and_1_ms(monkeypatch):
    rounds = fake_rounds(monkeypatch, dict(slow=80e-6))
    found, _ = dff_pg.search(None, None, dict(slow=None))
    ratio = (dff_pg.SAMPLE_PHASE / dff_pg.PHASE) ** (1 / 2 ** dff_pg.SEARCH_STEPS)
    assert found["slow"]["bound"] == "measured"
    assert 80e-6 <= found["slow"]["phase"] <= 80e-6 * ratio * 1.000001
    assert len(rounds) == 2 + dff_pg.SEARCH_STEPS


def test_search_below_61_us(monkeypatch):
    fake_rounds(monkeypatch, dict(fast=20e-6))
    found, _ = dff_pg.search(None, None, dict(fast=None))
    assert found["fast"]["bound"] == "measured"
    assert 20e-6 <= found["fast"]["phase"] < 21e-6
    assert dff_pg.clock_of(found["fast"]["phase"]) > dff_pg.CLOCK


def test_search_bounds_and_a_form_that_fails_at_1_ms(monkeypatch):
    fake_rounds(monkeypatch, dict(fastest=1e-6, failing=2e-3))
    found, _ = dff_pg.search(None, None, dict(fastest=None, failing=None))
    assert found["fastest"] == dict(phase=dff_pg.SHORTEST_PHASE, bound="below", tried=found["fastest"]["tried"])
    assert found["failing"]["phase"] is None
    assert dff_pg.clock_text(found["failing"]) == "none"


def made_up_results(lost=(), failing=(), samples=None, leakage=None, phases=None, pushed=None, unpaired=()):
    """Results in which every form and the extracted cell pass, except the (form, corner, level, value)
    retentions in lost and the (form, corner) captures in failing; samples maps a form to its 1 ms count,
    phases to its all-sample phase and pushed to its settled clock-to-Q of a 1 (1 ns with 61 us phases);
    unpaired holds the (form, corner) pairs that fail."""
    records = []
    keys = list(FORMS) + [dff_pg.EXTRACTED_KEY]
    for key in keys:
        for corner in CAPTURE_CORNERS:
            captures = (key, corner.name) not in failing
            records.append(dict(bench="capture", form=key, corner=corner.name, worst=0.0 if captures else 1.0,
                                captures=captures, rise=1e-9, fall=1e-9))
        records.append(dict(bench="settle", form=key, corner=dff_pg.SLOW.name, worst=0.0, captures=True,
                            rise=(pushed or {}).get(key, 1e-9), fall=1e-9))
        for corner in dff_pg.CI_CORNERS:
            captures = (key, corner.name) not in unpaired
            records.append(dict(bench="pair", form=key, corner=corner.name, worst=0.0 if captures else 0.4,
                                captures=captures))
        for corner in RETENTION_CORNERS:
            for level in LEVELS:
                for value in (0, 1):
                    holds = (key, corner.name, level, value) not in lost
                    records.append(dict(bench="retention", form=key, corner=corner.name, level=level, value=value,
                                        hold=1.0, written=True, q_end=value * corner.vdd if holds else 0.2,
                                        q_op=value * corner.vdd if holds else 0.2, worst=0.0 if holds else 0.5,
                                        holds=holds))
        records.append(dict(bench="energy", form=key, toggle=1e-15, steady=5e-16, captures=True))
        for vnw in (VDD, dff_pg.VNW_STANDBY):
            for level in LEVELS:
                power = (leakage or {}).get((key, level), 1e-11)
                records.append(dict(bench="leakage", form=key, vnw=vnw, level=level, states={"0": power, "1": power}))
    search = {key: dict(phase=(phases or {}).get(key, 1e-4), bound="measured", tried={
        f"{dff_pg.SAMPLE_PHASE:.12g}": (samples or {}).get(key, SAMPLES), f"{dff_pg.PHASE:.12g}": SAMPLES - 1})
        for key in keys}
    offsets = {str(seed): {"X0": dict(delvto=shift, factuo=1.01)} for seed, shift in ((1101, 3e-3), (1102, -2e-3))}
    extracted = dict(path="build/extracted/DFF_PG.spice", sha256="0123456789ab", base="nmos", devices=14,
                     capacitors=73, capacitance=6.9e-15, resistors=0, offsets=offsets)
    meta = dict(commit="0000000", dirty=False, seconds=60.0, workers=3, cores=8, runs=1000, extracted=extracted)
    return dict(meta=meta, records=records, samples=[], search=search)


def test_push_out_takes_the_later_edge_in_either_order():
    settled = dict(rise=1.0e-6, fall=20e-6)
    assert dff_pg.push_out(dict(rise=1.5e-6, fall=21e-6), settled) == pytest.approx(0.5)
    assert dff_pg.push_out(dict(rise=1.01e-6, fall=30e-6), settled) == pytest.approx(0.5)
    assert dff_pg.push_out(dict(rise=None, fall=21e-6), settled) is None
    assert dff_pg.push_out(dict(rise=1e-6, fall=21e-6), dict(rise=None, fall=20e-6)) is None
    with pytest.raises(StudyError):
        dff_pg.push_out(dict(rise=1e-6, fall=21e-6), dict(rise=0.0, fall=20e-6))


def test_push_out_just_past_its_limit_is_a_miss():
    slow = dff_pg.SLOW.name
    # 1 ns against 0.9088 ns is +10.04%, and against 0.9095 ns +9.95%
    found = dff_pg.verdicts(made_up_results(pushed=dict(nmos=0.9088e-9, complementary=0.9095e-9)))
    assert found["nmos"]["misses"] == [(f"clock-to-Q at {slow}, D set up 61 us against 16 ms ahead", "+10.0%")]
    assert not found["nmos"]["accepted"]
    assert found["complementary"]["accepted"]


def test_pair_probes_follow_the_first_flip_flop_one_cycle_late():
    phase = dff_pg.PHASE
    found = dff_pg.pair_probes((0, 1, 1), phase)
    assert found == [(4 * phase, 0), (5 * phase, 0), (6 * phase, 1), (7 * phase, 1)]


def test_a_failing_pair_is_a_miss():
    slow = dff_pg.SLOW.name
    found = dff_pg.verdicts(made_up_results(unpaired=[("differential", slow)]))
    assert found["differential"]["misses"] == [(f"a pair at {slow}", "second Q 40% of VDD off its rail")]
    results = made_up_results(unpaired=[(dff_pg.EXTRACTED_KEY, slow)])
    found = dff_pg.verdicts(results)
    kept = dff_pg.extracted_verdict(results, found, dff_pg.CLOCK / 2)
    assert f"a pair of it fails at {slow}" in kept["short"]


def test_a_form_that_does_not_capture_at_the_settled_phase_misses():
    results = made_up_results()
    for record in results["records"]:
        if record["bench"] == "settle" and record["form"] == "differential":
            record.update(captures=False, rise=None, fall=None)
    found = dff_pg.verdicts(results)
    assert found["differential"]["misses"][-1][1] == "no capture"


def test_choose_takes_the_smallest_accepted_form_in_either_order():
    found = {key: dict(accepted=True, sites=10, devices=14, misses=[]) for key in FORMS}
    found["thesis"].update(sites=8)
    assert dff_pg.choose(found) == ("thesis", True)
    found["thesis"].update(sites=12)
    found["complementary"].update(sites=9)
    assert dff_pg.choose(found) == ("complementary", True)


def test_choose_never_takes_the_comparison_form():
    found = {key: dict(accepted=False, sites=10, devices=14, misses=[("a", "b")] * 2) for key in FORMS}
    found["tgate"].update(accepted=True, sites=5, misses=[])
    found["nmos"].update(misses=[("a", "b")])
    assert dff_pg.choose(found) == ("nmos", False)
    found["thesis"].update(misses=[])
    found["thesis"].update(accepted=True)
    assert dff_pg.choose(found) == ("thesis", True)


def test_verdicts_list_each_miss_with_its_figure():
    slow = dff_pg.SLOW.name
    results = made_up_results(lost=[("nmos", slow, "low", 1), ("nmos", slow, "high", 0), ("nmos", slow, "high", 1)],
                              failing=[("thesis", slow)], samples=dict(complementary=29))
    found = dff_pg.verdicts(results)
    assert found["nmos"]["standby"] == "low"
    assert [row for row, _ in found["nmos"]["misses"]] == [f"retention of 1 at {slow}, CK low"]
    assert found["thesis"]["misses"] == [(f"capture at {slow}", "Q 100% of VDD off its rail")]
    assert found["complementary"]["misses"] == [("mismatch capture with 1 ms phases", "29 of 30 samples capture")]
    assert found["tgate"]["accepted"]


def test_standby_level_follows_leakage_between_equals_in_either_order():
    results = made_up_results(leakage={("nmos", "low"): 2e-11, ("nmos", "high"): 1e-11})
    assert dff_pg.verdicts(results)["nmos"]["standby"] == "high"
    results = made_up_results(leakage={("nmos", "low"): 1e-11, ("nmos", "high"): 2e-11})
    assert dff_pg.verdicts(results)["nmos"]["standby"] == "low"


def test_document_names_its_run_and_choice():
    text = dff_pg.document(made_up_results(failing=[("nmos", dff_pg.SLOW.name)]))
    assert text.splitlines()[0].startswith("<!-- made by `python -m erva.study.dff_pg")
    assert "at commit 0000000" in text
    assert "The study chose the **thesis form**" in text
    assert "| all-NMOS | capture at slow_0p36V_m40C | Q 100% of VDD off its rail |" in text


def test_garbled_results_are_refused():
    results = made_up_results()
    results["records"].append(dict(bench="nobench"))
    with pytest.raises(StudyError):
        dff_pg.verdicts(results)


def test_results_without_the_extracted_row_are_refused():
    results = made_up_results()
    del results["meta"]["extracted"]
    with pytest.raises(StudyError, match="no extracted row"):
        dff_pg.verdicts(results)
    results = made_up_results()
    results["records"] = [record for record in results["records"] if not (
        record["form"] == dff_pg.EXTRACTED_KEY and record["bench"] == "energy")]
    with pytest.raises(StudyError, match="energy"):
        dff_pg.verdicts(results)


# the extracted cell on made-up data

# the smaller pass-gate forms fail, so the study chooses the all-NMOS form that the drawn cell holds
SMALLER_FAIL = [("thesis", dff_pg.SLOW.name), ("complementary", dff_pg.SLOW.name)]


def test_extracted_cell_is_judged_at_the_named_level():
    slow = dff_pg.SLOW.name
    results = made_up_results(lost=[("nmos", slow, "low", 1), (dff_pg.EXTRACTED_KEY, slow, "low", 0)])
    found = dff_pg.verdicts(results)
    assert found["nmos"]["standby"] == found[dff_pg.EXTRACTED_KEY]["standby"] == "high"
    assert found[dff_pg.EXTRACTED_KEY]["accepted"]
    results = made_up_results(lost=[("nmos", slow, "low", 1), (dff_pg.EXTRACTED_KEY, slow, "high", 0)])
    found = dff_pg.verdicts(results)
    assert [row for row, _ in found[dff_pg.EXTRACTED_KEY]["misses"]] == [f"retention of 0 at {slow}, CK high"]


def test_extracted_clock_just_past_the_block_clock():
    """A block clock of 4.096 kHz that the schematic's samples set must hold for the drawn cell too, and a
    phase 0.1% too long for it misses."""
    block = dff_pg.CLOCK / 2
    for factor, keeps in ((1.0, True), (1.001, False)):
        results = made_up_results(failing=SMALLER_FAIL, phases={dff_pg.EXTRACTED_KEY: factor * 0.5 / block})
        found = dff_pg.verdicts(results)
        assert dff_pg.choose(found) == ("nmos", True)
        kept = dff_pg.extracted_verdict(results, found, dff_pg.block_clock(results["search"]["nmos"]))
        assert kept["keeps"] is keeps and kept["clock"] is keeps


def test_block_clock_in_either_direction_of_its_limits():
    assert dff_pg.block_clock(dict(phase=0.5 / dff_pg.CLOCK)) == dff_pg.CLOCK
    assert dff_pg.block_clock(dict(phase=0.5 / dff_pg.CLOCK * 1.001)) == dff_pg.CLOCK / 2
    assert dff_pg.block_clock(dict(phase=1.0 / dff_pg.CLOCK)) == dff_pg.CLOCK / 2
    assert dff_pg.block_clock(dict(phase=1.0 / dff_pg.CLOCK * 1.001)) is None
    assert dff_pg.block_clock(dict(phase=None)) is None


def test_document_states_whether_the_drawn_cell_keeps_the_choice():
    text = dff_pg.document(made_up_results(failing=SMALLER_FAIL))
    assert "On the extracted netlist of the drawn cell it **keeps the choice**" in text
    assert "On its extracted netlist the all-NMOS form keeps the choice." in text
    assert "(SHA-256 0123456789ab...)" in text
    slow = dff_pg.SLOW.name
    text = dff_pg.document(made_up_results(failing=SMALLER_FAIL + [(dff_pg.EXTRACTED_KEY, slow)]))
    assert "it **does not keep the choice**" in text
    assert f"| all-NMOS, extracted | capture at {slow} | Q 100% of VDD off its rail |" in text
    fs = RETENTION_CORNERS[3].name
    lost = [(dff_pg.EXTRACTED_KEY, fs, "high", 1), (dff_pg.EXTRACTED_KEY, fs, "low", 0)]
    text = dff_pg.document(made_up_results(failing=SMALLER_FAIL, lost=lost))
    assert f"it **does not keep the choice**, because it loses a stored 1 at {fs} with CK high" in text
    assert f"It loses a stored 1 at {fs} (Q 0.200 V after 1 s and 0.200 V at DC, rail 0.36 V)." in text
    assert "With CK low it loses 1 of the 8 states, so neither level keeps every state." in text
    # a drawn cell of a form the study no longer chooses does not keep the choice
    text = dff_pg.document(made_up_results(failing=[("nmos", slow)]))
    assert "The drawn cell holds the all-NMOS form, not the chosen thesis form" in text


def test_offsets_must_be_drawn_and_differ_in_either_order():
    def offsets(shift, factor=None):
        return {"X0": dict(delvto=3e-3 + shift, factuo=1.02 + shift),
                "X1": dict(delvto=shift, factuo=1.01 + shift if factor is None else factor)}

    dff_pg.judge_offsets(offsets(1e-12), offsets(-1e-12))
    for first, second in ((offsets(0.0), offsets(1e-3)), (offsets(2e-3), offsets(2e-3)),
                          (offsets(1e-3, 1.0), offsets(2e-3)), (offsets(1e-3), {"X0": dict(delvto=1e-3, factuo=1.0)})):
        for pair in ((first, second), (second, first)):
            with pytest.raises(StudyError):
                dff_pg.judge_offsets(*pair)
    with pytest.raises(StudyError):
        dff_pg.judge_offsets({}, {})


def test_reuse_without_results_fails(tmp_path):
    assert dff_pg.main(["--reuse", "--work", str(tmp_path), "--out", str(tmp_path)]) == 2


# the extracted netlist

def test_the_bench_instantiates_the_extracted_netlist():
    forms, base = dff_pg.study_forms()
    assert base == chosen_key()
    form = forms[dff_pg.EXTRACTED_KEY]
    assert form.nodes == FORMS[chosen_key()].nodes and len(form.devices) == len(FORMS[chosen_key()].devices)
    deck = dff_pg.capture_deck(form, dff_pg.SLOW, dff_pg.PHASE)
    body = dff_pg.EXTRACTED.read_text().partition(".subckt DFF_PG D CK Q VDD VNW VSS\n")[2]
    body = body.partition(".ends")[0].splitlines()
    assert sum(line.startswith("C") for line in body) > 0
    assert "\n.subckt DUT D CK Q VDD VNW VSS\n" + "\n".join(body) + "\n.ends DUT\n" in deck
    assert "XFF d ck q vdd_cell vnw_cell VSS DUT" in deck
    assert not any(line.startswith("XN1 ") for line in deck.splitlines())
    assert dff_pg.parasitics(form)["capacitors"] == sum(line.startswith("C") for line in body)


def test_a_missing_extracted_netlist_fails(tmp_path, capsys):
    missing = tmp_path / "none.spice"
    with pytest.raises(dff_pg.FormError, match="signoff extract signoff/erva.toml DFF_PG"):
        dff_pg.extracted(missing, FORMS["nmos"])
    out = tmp_path / "doc"
    assert dff_pg.main(["--extracted", str(missing), "--work", str(tmp_path / "work"), "--out", str(out)]) == 2
    assert "no extracted DFF_PG" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("case", ["DFF_PG_ports.spice", "DFF_PG_resized.spice", "DFF_PG_extracted_renamed.spice",
                                  "DFF_PG_extracted_no_mismatch.spice"])
def test_an_extracted_netlist_of_another_cell_is_refused(case):
    if case == "DFF_PG_extracted_no_mismatch.spice":
        # the same cell with mismatch switched off is read, and the offsets check refuses it instead
        assert dff_pg.extracted(CASES / case, FORMS["nmos"]).nodes == FORMS["nmos"].nodes
        return
    with pytest.raises(dff_pg.FormError):
        dff_pg.extracted(CASES / case, FORMS["nmos"])


def test_the_drawn_cell_keeps_a_stored_1_at_the_hot_fs_corner(tmp_path):
    form = dff_pg.extracted(dff_pg.EXTRACTED, FORMS[chosen_key()])
    corner = next(corner for corner in RETENTION_CORNERS if corner.name == "fs_0p36V_125C")
    assert dff_pg.retention_job(tmp_path, form, corner, 1, "high", hold=0.02)["holds"]


def test_mismatch_reaches_the_extracted_devices(tmp_path):
    form = dff_pg.extracted(dff_pg.EXTRACTED, FORMS[chosen_key()])
    found = dff_pg.mismatch_check(tmp_path, form)
    assert set(found) == {str(dff_pg.SEED), str(dff_pg.SEED + 1)}
    assert set(found[str(dff_pg.SEED)]) == {name for name, _ in form.named}
    plain = dff_pg.extracted(CASES / "DFF_PG_extracted_no_mismatch.spice", FORMS["nmos"])
    with pytest.raises(StudyError, match="keeps the nominal delvto"):
        dff_pg.mismatch_check(tmp_path, plain)


# real runs

def test_a_failing_deck_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        dff_pg.capture_job(tmp_path, FORMS["tgate"], dff_pg.corner("nokit", 25, VDD, 20e-9), 1e-6)


def test_capture_of_a_too_weak_pass_gate_fails(tmp_path):
    """A 0.15 / 0.13 pass gate is some 200 times weaker than 0.25 / 0.50 at the slow corner, too weak to pass a
    1 within a 61 us phase."""
    form = FORMS[chosen_key()]
    assert dff_pg.capture_job(tmp_path, form, dff_pg.SLOW)["captures"]
    passing = [name for name, device in form.named if device.kind == "nmos" and (
        (device.gate == "cn" and device.source in ("m1", "m2")) or (device.gate == "CK" and device.source == "s1"))]
    assert len(passing) >= 2
    weak = form
    for name in passing:
        weak = weak.resized(name, 0.15, 0.13)
    assert not dff_pg.capture_job(tmp_path, weak, dff_pg.SLOW)["captures"]


def test_the_thesis_form_fails_to_capture_at_the_slow_corner(tmp_path):
    record = dff_pg.capture_job(tmp_path, FORMS["thesis"], dff_pg.SLOW)
    assert not record["captures"]


def test_clock_to_q_against_two_inverter_stages(tmp_path):
    """The slave's pass gate and its reader are two stages, each about an INV_X1 at a fanout of four.

    Q falls only after the slave's pass gate has lifted a weak 1 past the reader's threshold, so the two
    edges differ several times over, and it is their mean that is compared.
    """
    record = dff_pg.capture_job(tmp_path, FORMS[chosen_key()], dff_pg.TYPICAL, 1e-6)
    assert record["captures"]
    inverter = sizing.delay_job(tmp_path, "INV_X1", sizing.Size(0.25, 0.20, 0.30), "tt", 25, VDD)
    estimate = inverter["rise"] + inverter["fall"]
    mean = (record["rise"] + record["fall"]) / 2
    assert 0.5 * estimate < mean < 2.0 * estimate, (mean, estimate)
    assert record["fall"] > record["rise"]


def test_retention_against_a_second_simulation(tmp_path):
    """Q after a 20 ms hold agrees with the same standby circuit started at the ideal stored state."""
    form = FORMS[chosen_key()]
    corner = RETENTION_CORNERS[1]
    vdd = corner.vdd
    for value in (0, 1):
        record = dff_pg.retention_job(tmp_path, form, corner, value, "high", hold=0.02)
        assert record["holds"]
        ideal = dff_pg.cell_nodes(form, dff_pg.stored(value, value, 1), vdd)
        lines = dff_pg.header(f"{form.key} standby from the ideal state", corner)
        lines += dff_pg.circuit(form, corner, vdd, (1 - value) * vdd, dff_pg.VNW_STANDBY, initial=ideal)
        folder = tmp_path / f"estimate_{value}"
        sizing.simulate(folder, dff_pg.transient(lines, 0.02, 1e-3, ["q"]))
        times, q = dff_pg.wave(folder, 1)
        assert abs(record["q_end"] - q[-1]) < 0.01 * vdd
        assert abs(record["q_op"] - q[-1]) < 0.01 * vdd


# the push-out row against the characteriser

def test_characterised_setup_at_slow_is_shorter_than_one_phase():
    """The study's push-out row passes for the chosen form, so the characteriser's setup times at
    slow_0p36V_m40C, taken by its own 10% push-out search, must all lie below one 61 us phase."""
    from erva import datasheet
    text = (ROOT / "doc" / "study" / "dff_pg.md").read_text()
    assert re.search(rf"^\| {dff_pg.NAMES[chosen_key()]} \| [^|]+ \| [^|]+ \| [^|]+ \| yes \|$", text, re.M)
    library = datasheet.Library(ROOT / "lib" / "erva_slow_0p36V_m40C.lib")
    setup, where = datasheet.timing_group(library, "DFF_PG", "D", "CK", "setup_rising")
    for name in ("rise_constraint", "fall_constraint"):
        grid = datasheet.read_grid(datasheet.one_table(setup, name, where), library.templates, library.units,
                                   library.units.time, where)
        worst = max(value for row in grid.values for value in row) * 1e-9
        assert 0 < worst < dff_pg.PHASE, (name, worst)


def test_a_stalled_capture_runs_once_more_with_finer_steps(tmp_path, monkeypatch):
    decks = []

    def stalled(folder, deck, expect=()):
        decks.append((Path(folder), deck))
        if len(decks) == 1:
            raise ngspice.SimulationError(f"ngspice failed in {folder}: doAnalyses: TRAN:  Timestep too small")
        raise StudyError("stop here")

    monkeypatch.setattr(dff_pg, "simulate", stalled)
    with pytest.raises(StudyError, match="stop here"):
        dff_pg.capture_job(tmp_path, FORMS["nmos"], dff_pg.SLOW)
    assert decks[1][0] == decks[0][0] / "finer"
    step = dff_pg.PHASE / 20
    assert f" 0 {step:.6g}\n" in decks[0][1] and f" 0 {step / 3:.6g}\n" in decks[1][1]


def test_a_capture_that_fails_otherwise_is_not_run_again(tmp_path, monkeypatch):
    def broken(folder, deck, expect=()):
        raise ngspice.SimulationError(f"ngspice failed in {folder}: singular matrix")

    monkeypatch.setattr(dff_pg, "simulate", broken)
    with pytest.raises(ngspice.SimulationError, match="singular matrix"):
        dff_pg.capture_job(tmp_path, FORMS["nmos"], dff_pg.SLOW)
