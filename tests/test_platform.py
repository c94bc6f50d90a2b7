import os
import re
import subprocess
from pathlib import Path

import pytest

from erva import platform, template

ROOT = Path(__file__).resolve().parent.parent
TABLE = template.load()
FIXTURE = ROOT / "tests/fixtures/blockcheck/wake4_final.def"


def stripes(text, net, layer):
    """(offset, pitch, width) of every add_pdn_stripe of one net on one layer."""
    found = []
    for line in text.splitlines():
        if not line.startswith("add_pdn_stripe") or f"-nets {{{net}}}" not in line or f"-layer {{{layer}}}" not in line:
            continue
        values = dict(re.findall(r"-(offset|pitch|width) \{([-0-9.]+)\}", line))
        found.append((float(values["offset"]), float(values["pitch"]), float(values["width"])))
    return found


def test_committed_files_are_current():
    for name, text in (("make_tracks.tcl", platform.make_tracks(TABLE)), ("pdn.tcl", platform.pdn(TABLE))):
        assert (ROOT / "platform/erva" / name).read_text() == text, name


def test_tracks_follow_the_template():
    tracks = TABLE["tracks"]
    text = platform.make_tracks(TABLE)
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        line = next(line for line in text.splitlines() if line.startswith(f"make_tracks {layer} "))
        assert f"-x_offset {tracks['vertical_offset']} -x_pitch {tracks['vertical_pitch']}" in line
        assert f"-y_offset {tracks['horizontal_offset']} -y_pitch {tracks['horizontal_pitch']}" in line


def test_vnw_stripes_lie_on_the_cell_rails():
    height = TABLE["site"]["height"]
    rail = TABLE["rails"]["VNW"]
    found = sorted(stripes(platform.pdn(TABLE), "VNW", "Metal1"))
    expected = [(rail["center"], 2 * height, rail["width"]), (2 * height - rail["center"], 2 * height, rail["width"])]
    assert len(found) == 2
    for got, want in zip(found, expected):
        assert got == pytest.approx(want)


def test_vnw_stripes_move_with_the_template():
    table = {**TABLE, "rails": {**TABLE["rails"], "VNW": {**TABLE["rails"]["VNW"], "center": 3.78}}}
    found = sorted(offset for offset, _, _ in stripes(platform.pdn(table), "VNW", "Metal1"))
    assert found == [3.78, pytest.approx(4.62)]


def test_metal2_straps_sit_on_tracks():
    tracks = TABLE["tracks"]
    text = platform.pdn(TABLE)
    offsets = []
    for net in ("VDD", "VNW", "VSS"):
        (offset, pitch, width), = stripes(text, net, "Metal2")
        steps = (offset - tracks["vertical_offset"]) / tracks["vertical_pitch"]
        assert steps == pytest.approx(round(steps)), net
        assert (pitch / tracks["vertical_pitch"]) == pytest.approx(round(pitch / tracks["vertical_pitch"])), net
        offsets.append(offset)
    assert len(set(offsets)) == 3


def test_check_flags_a_stale_file(tmp_path):
    (tmp_path / "make_tracks.tcl").write_text(platform.make_tracks(TABLE))
    (tmp_path / "pdn.tcl").write_text(platform.pdn(TABLE).replace("3.36", "3.255"))
    assert platform.main([str(tmp_path), "--check"]) == 1
    (tmp_path / "pdn.tcl").write_text(platform.pdn(TABLE))
    assert platform.main([str(tmp_path), "--check"]) == 0


def test_routed_vnw_wires_on_the_rails():
    """In the routed block every VNW Metal1 stripe lies on a row's VNW rail, both orientations present."""
    text = FIXTURE.read_text()
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    rows = [float(y) / units for y in re.findall(r"^ROW \S+ ErvaCore \d+ (\d+)", text, re.M)]
    assert rows, "no ErvaCore rows in the fixture"
    bottom, height = min(rows), TABLE["site"]["height"]
    rail = TABLE["rails"]["VNW"]["center"]
    section = re.search(r"^\s*- VNW .*?;\s*$", text.split("SPECIALNETS")[1], re.S | re.M).group(0)
    ys = {float(y) / units for width, y in re.findall(r"Metal1 (\d+) \+ SHAPE STRIPE \( \d+ (\d+) \)", section)
          if float(width) / units == TABLE["rails"]["VNW"]["width"]}
    assert ys
    expected = {round(bottom + row * height + (rail if row % 2 == 0 else height - rail), 4)
                for row in range(len(set(rows)))}
    assert {round(y, 4) for y in ys} <= expected
    assert len({round((y - bottom) % (2 * height), 4) for y in ys}) == 2


# a design's own values win over the platform's

ASSIGNMENT = re.compile(r"^\s*(?:export\s+)?([A-Z][A-Z0-9_]*)\s*(\?=|\+=|:=|::=|!=|=)")


def assignments(config):
    return [match.groups() for match in map(ASSIGNMENT.match, config.read_text().splitlines()) if match]


def not_giving_way(config, tmp_path):
    """Variables whose design value the platform's config.mk replaces, read back through make."""
    names = sorted({name for name, _ in assignments(config)})
    lines = [f"export {name} = design_{name}" for name in names]
    lines += [f"include {config}", "", "show:"]
    lines += [f"\t@echo '{name}=$({name})'" for name in names]
    makefile = tmp_path / "design.mk"
    makefile.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["make", "--no-print-directory", "-f", str(makefile), "show"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    values = dict(line.split("=", 1) for line in result.stdout.splitlines())
    assert set(values) == set(names), result.stdout
    return sorted(name for name in names if not values[name].startswith(f"design_{name}"))


def test_platform_values_are_defaults(tmp_path):
    config = ROOT / "platform/erva/config.mk"
    assert assignments(config)
    assert not_giving_way(config, tmp_path) == []
    assert {operator for _, operator in assignments(config)} <= {"?=", "+="}


def test_plain_assignment_is_caught(tmp_path):
    text = (ROOT / "platform/erva/config.mk").read_text()
    assert "export PLACE_DENSITY ?= " in text
    config = tmp_path / "config.mk"
    config.write_text(text.replace("export PLACE_DENSITY ?= ", "export PLACE_DENSITY = "))
    assert not_giving_way(config, tmp_path) == ["PLACE_DENSITY"]
    config.write_text(text.replace("export DONT_USE_CELLS ?= ", "export DONT_USE_CELLS := "))
    assert not_giving_way(config, tmp_path) == ["DONT_USE_CELLS"]


def test_design_density_reaches_orfs(tmp_path):
    flow = os.environ.get("FLOW_HOME")
    assert flow and Path(flow, "Makefile").is_file(), "FLOW_HOME must point at OpenROAD-flow-scripts"
    result = subprocess.run(["make", "--no-print-directory", "-f", f"{flow}/Makefile",
                             f"DESIGN_CONFIG={ROOT}/tests/cases/platform/config.mk", f"ERVA_ROOT={ROOT}",
                             f"WORK_HOME={tmp_path}", "print-PLACE_DENSITY"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "PLACE_DENSITY: 0.37" in result.stdout.splitlines()
