import re
import shutil
import subprocess

import klayout.db as db
import pytest

from erva import layers, spice
from erva.pcells import sweep

ENTRIES = sweep.load()
ROWS = [entry for entry in ENTRIES if entry["pcell"] == "MosRow"]
ARRAYS = [entry for entry in ENTRIES if entry["pcell"] == "ContactArray"]
TIES = [entry for entry in ENTRIES if entry["pcell"] == "WellTapStrip"]

NMOS = dict(name="N0", pcell="MosRow", type="nmos", fingers=1, w=0.15, l=0.13, contacts=1)
PMOS = dict(name="P0", pcell="MosRow", type="pmos", fingers=1, w=0.30, l=0.30, contacts=1)
ARRAY = dict(name="C0", pcell="ContactArray", layers="via1", rows=1, columns=1)
TIE = dict(name="T0", pcell="WellTapStrip", type="ntap", length=1.0, contacts=1)


# coverage of the table

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_rows_cover_the_required_ends(kind):
    rows = [entry for entry in ROWS if entry["type"] == kind]
    fingers = {entry["fingers"] for entry in rows}
    widths = {entry["w"] for entry in rows}
    lengths = {entry["l"] for entry in rows}
    contacts = {entry["contacts"] for entry in rows}
    assert {1, 4} <= fingers
    assert {0.15, 0.25, 0.30} <= widths and max(widths) >= 1.0
    assert min(lengths) == 0.13 and max(lengths) >= 0.50
    assert {0, 1} <= contacts and max(contacts) >= 2
    assert any(re.search("co+c", entry["diffusion"]) for entry in rows), "no series stack"
    assert any(entry["diffusion"][0] == "o" for entry in rows if entry["contacts"]), "no open end"


@pytest.mark.parametrize("pair", list(layers.CUTS))
def test_arrays_cover_every_layer_pair_past_the_large_array_rule(pair):
    arrays = [(entry["rows"], entry["columns"]) for entry in ARRAYS if entry["layers"] == pair]
    limit = layers.CUTS[pair]["array_over"]
    assert (1, 1) in arrays
    assert any(rows > limit and columns > limit for rows, columns in arrays)


@pytest.mark.parametrize("kind", ["ntap", "ptap"])
def test_ties_cover_both_types_in_several_sizes(kind):
    ties = [entry for entry in TIES if entry["type"] == kind]
    assert len({entry["length"] for entry in ties}) >= 3
    assert len({entry["contacts"] for entry in ties}) >= 3


# schematic

def written(tmp_path, entries=ENTRIES):
    path = tmp_path / "sweep.spice"
    path.write_text(sweep.schematic(entries, "pytest"))
    return spice.subckt(path, sweep.TOP)


def owner(device):
    match = re.fullmatch(r"X([A-Za-z]+\d+)(_\d+)?", device)
    assert match, f"unexpected device name {device}"
    return match.group(1)


def test_schematic_has_one_device_group_for_every_table_device(tmp_path):
    ports, devices = written(tmp_path)
    assert ports == sweep.ports(ENTRIES)
    by_entry = {}
    for name, device in devices.items():
        by_entry.setdefault(owner(name), []).append(device)
    assert set(by_entry) == {entry["name"] for entry in ROWS}

    for entry in ROWS:
        found = by_entry[entry["name"]]
        assert sum(device["ng"] for device in found) == entry["fingers"], entry["name"]
        for device in found:
            assert device["model"] == sweep.MODELS[entry["type"]]
            assert device["w"] == pytest.approx(entry["w"] * device["ng"])
            assert device["l"] == pytest.approx(entry["l"])
            assert device["m"] == 1
            assert device["gate"] == f"{entry['name']}_G"
            assert device["body"] == sweep.bulk(entry)


def test_series_stack_shares_its_open_diffusion(tmp_path):
    stack = dict(NMOS, fingers=2, w=0.25, diffusion="coc")
    _, devices = written(tmp_path, sweep.load([stack]))
    assert len(devices) == 2
    nets = [{device["drain"], device["source"]} for device in devices.values()]
    assert nets[0] & nets[1] == {"N0_1"}
    assert nets[0] ^ nets[1] == {"N0_S", "N0_D"}


def test_parallel_fingers_merge_into_one_device(tmp_path):
    _, devices = written(tmp_path, sweep.load([dict(NMOS, fingers=4, w=0.30)]))
    assert list(devices.values()) == [dict(model="sg13_lv_nmos", drain="N0_D", gate="N0_G", source="N0_S",
                                           body="SUB", w=1.2, l=0.13, ng=4, m=1)]


def test_rows_without_contacts_keep_both_ends_as_terminals():
    entry = sweep.check(dict(NMOS, fingers=3, contacts=0))
    assert sweep.column_nets(entry) == ["N0_S", "N0_1", "N0_2", "N0_D"]


# garbled tables

@pytest.mark.parametrize("entry, message", [
    ({key: value for key, value in NMOS.items() if key != "w"}, "w missing"),
    (dict(NMOS, w=None), "w is missing"),
    (dict(NMOS, w="wide"), "w is not a number"),
    (dict(NMOS, fingers=0), "fingers must be a whole number of at least 1"),
    (dict(NMOS, fingers=1.5), "fingers must be a whole number"),
    (dict(NMOS, contacts=-1), "contacts must be a whole number of at least 0"),
    (dict(NMOS, type="cmos"), "type must be nmos or pmos"),
    (dict(NMOS, diffusion="cxc"), "diffusion must be 2 letters"),
    (dict(NMOS, gate="poly"), "unknown gate"),
    (dict(NMOS, pcell="Resistor"), "pcell must be one of"),
    (dict(NMOS, name=""), "no usable name"),
    (dict(ARRAY, rows=0), "rows must be a whole number of at least 1"),
    (dict(ARRAY, layers="via3"), "layers must be one of"),
    (dict(TIE, contacts=0), "at least one contact"),
    (dict(TIE, type="ztap"), "type must be ntap or ptap"),
    (dict(TIE, length=0), "must be positive"),
    ("N0 nmos 0.15 0.13", "not a table"),
])
def test_garbled_entry_fails_with_its_name_and_reason(entry, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.load([entry])


@pytest.mark.parametrize("entry", [
    dict(NMOS, fingers=1), dict(NMOS, contacts=0), dict(ARRAY, rows=1), dict(TIE, contacts=1),
])
def test_entries_at_the_limits_pass(entry):
    assert sweep.load([entry])


def test_name_used_twice_fails():
    with pytest.raises(sweep.SweepError, match="N0: name used twice"):
        sweep.load([NMOS, dict(NMOS, w=0.30)])


def test_empty_table_fails():
    with pytest.raises(sweep.SweepError, match="empty"):
        sweep.load([])


def test_command_line_refuses_a_garbled_table(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "SWEEP", [dict(NMOS, fingers=0)])
    with pytest.raises(SystemExit, match="sweep: sweep entry N0: fingers"):
        sweep.main(["--gds", str(tmp_path / "s.gds"), "--spice", str(tmp_path / "s.spice")])
    assert not (tmp_path / "s.gds").exists()


# outputs

def test_command_line_writes_a_flat_layout_and_names_itself(tmp_path):
    gds, schematic, deck = tmp_path / "s.gds", tmp_path / "s.spice", tmp_path / "s.sp"
    sweep.main(["--gds", str(gds), "--spice", str(schematic), "--bench", str(deck)])
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.each_cell()] == [sweep.TOP]
    assert schematic.read_text().splitlines()[0].startswith("* made by python -m erva.pcells.sweep --gds")
    assert "made by python -m erva.pcells.sweep" in deck.read_text().splitlines()[0]


# the bench's least ratio, run on behavioural stand-ins for the two devices

def stand_in(nmos_ratio, pmos_ratio):
    off = 1e-12
    return "\n".join([
        f".subckt {sweep.TOP} SUB N0_D N0_G N0_S P0_D P0_G P0_S P0_B",
        f"bn N0_D N0_S i = {off} + {off * (nmos_ratio - 1)} * v(N0_G) / 0.4",
        f"bp P0_S P0_D i = {off} + {off * (pmos_ratio - 1)} * (v(P0_S) - v(P0_G)) / 0.4",
        f".ends {sweep.TOP}",
    ])


def least_ratio(tmp_path, nmos_ratio, pmos_ratio):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    title, *body = sweep.bench(sweep.load([NMOS, PMOS]), "pytest").splitlines()
    deck = tmp_path / "bench.sp"
    deck.write_text("\n".join([title, ".param vdd=0.4", stand_in(nmos_ratio, pmos_ratio), *body]) + "\n")
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.search(r"^on_off_min\s*=\s*(\S+)", run.stdout, re.MULTILINE)
    assert run.returncode == 0 and found, run.stdout + run.stderr
    return float(found.group(1))


@pytest.mark.parametrize("nmos_ratio, pmos_ratio", [(50, 2000), (2000, 50)])
def test_bench_reports_the_least_ratio_in_either_order(tmp_path, nmos_ratio, pmos_ratio):
    assert least_ratio(tmp_path, nmos_ratio, pmos_ratio) == pytest.approx(50, rel=1e-3)
