"""erva blockcheck on small DEF cases and on copies of the wake4 flow run."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from erva import blockcheck

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "blockcheck"
FIXTURES = Path(__file__).parent / "fixtures" / "blockcheck"
LEF = CASES / "lef"
CONFIG = CASES / "erva.toml"
TEMPLATE = CASES / "template.toml"


def run(capsys, design, stage="routed", lef_dir=LEF, config=CONFIG, template=TEMPLATE):
    code = blockcheck.main(["--def", str(design), "--stage", stage, "--lef-dir", str(lef_dir),
                            "--config", str(config), "--template", str(template)])
    out, err = capsys.readouterr()
    return code, out, err


def results(out):
    """Status and message of every item, by item."""
    found = {}
    for line in out.splitlines()[:-1]:
        status, rest = line.split("  ", 1)
        item, message = rest.split(": ", 1)
        found[item] = (status, message)
    return found


def failures(out):
    return {item: message for item, (status, message) in results(out).items() if status == "FAIL"}


def variant(tmp_path, case, *replacements, scale=1):
    text = (CASES / case).read_text()
    for old, new in replacements:
        assert old in text, old
        text = text.replace(old, new)
    if scale != 1:
        text = text.replace("MICRONS 1000", f"MICRONS {1000 * scale}").replace("STEP 480 0", f"STEP {480 * scale} 0")
        text = re.sub(r"\( (\d+) (\d+) \)", lambda match: f"( {int(match[1]) * scale} {int(match[2]) * scale} )", text)
    path = tmp_path / case
    path.write_text(text)
    return path


# clean cases

@pytest.mark.parametrize("stage", blockcheck.STAGES)
def test_good_block_passes(capsys, stage):
    code, out, err = run(capsys, CASES / "good.def", stage)
    assert code == 0, out + err
    assert not failures(out)
    checks = 11 if stage == "routed" else 9
    assert out.splitlines()[-1] == f"blockcheck: {checks} checks, 0 failed"


def test_fillers_exempt_only_when_placed(capsys):
    code, out, _ = run(capsys, CASES / "placed.def", "placed")
    assert code == 0, out
    status, message = results(out)["cell FILL"]
    assert status == "SKIP" and "exempt at the placed stage" in message

    code, out, _ = run(capsys, CASES / "placed.def", "routed")
    assert code == 1
    assert failures(out) == {"cell FILL": "no instance"}


# cell list

@pytest.mark.parametrize("stage", blockcheck.STAGES)
def test_every_cell_but_one(capsys, tmp_path, stage):
    design = variant(tmp_path, "good.def", ("- u1 INV_X1", "- u1 BUF_X2"))
    code, out, _ = run(capsys, design, stage)
    assert code == 1
    assert failures(out) == {"cell INV_X1": "no instance"}


# taps

@pytest.mark.parametrize("scale", [1, 2])
@pytest.mark.parametrize("x, passes", [(20000, True), (20005, False), (27040, True), (27035, False)])
def test_tap_distance_limit(capsys, tmp_path, x, passes, scale):
    design = variant(tmp_path, "reach.def", ("( 20000 0 )", f"( {x} 0 )"), scale=scale)
    _, out, _ = run(capsys, design, "placed")
    assert results(out)["row ROW_0 (x 0.000 to 48.000 um)"][0] == "PASS"
    status, message = results(out)["tap distance"]
    assert status == ("PASS" if passes else "FAIL"), message
    tap = "tap_left" if x < 24000 else "tap_right"
    distance = (x - 20000) / 1000 + 20.0 if x < 24000 else 20.0 + (27040 - x) / 1000
    assert f"worst {distance:.3f} um from u_a (INV_X1) to {tap}" in message


@pytest.mark.parametrize("a, b, worst", [(19000, 5000, "u_a"), (5000, 19000, "u_b")])
def test_worst_cell_in_either_order(capsys, tmp_path, a, b, worst):
    design = variant(tmp_path, "reach.def", ("u_a INV_X1 + PLACED ( 20000 0 )", f"u_a INV_X1 + PLACED ( {a} 0 )"),
                     ("u_b INV_X1 + PLACED ( 5000 0 )", f"u_b INV_X1 + PLACED ( {b} 0 )"))
    _, out, _ = run(capsys, design, "placed")
    status, message = results(out)["tap distance"]
    assert status == "PASS"
    assert message.startswith(f"worst 19.000 um from {worst} ")


@pytest.mark.parametrize("tap, moved, end", [("( 0 0 )", "( 480 0 )", "left"),
                                             ("( 47040 0 )", "( 46560 0 )", "right")])
def test_row_end_without_tap(capsys, tmp_path, tap, moved, end):
    design = variant(tmp_path, "reach.def", (tap, moved))
    _, out, _ = run(capsys, design, "placed")
    assert failures(out)["row ROW_0 (x 0.000 to 48.000 um)"] == f"no TAP_VNW at the {end} end"


def test_segment_without_taps(capsys, tmp_path):
    design = variant(tmp_path, "reach.def", ("tap_left TAP_VNW", "tap_left FILL"),
                     ("tap_right TAP_VNW", "tap_right FILL"))
    _, out, _ = run(capsys, design, "placed")
    assert failures(out)["tap distance"].endswith("has no TAP_VNW in row ROW_0 (x 0.000 to 48.000 um)")


def test_macro_cuts_rows(capsys):
    _, out, _ = run(capsys, CASES / "macro.def", "placed")
    found = results(out)
    rows = {item for item in found if item.startswith("row ")}
    assert rows == {"row ROW_0 (x 0.000 to 23.040 um)", "row ROW_0 (x 31.200 to 48.000 um)",
                    "row ROW_2 (x 0.000 to 23.040 um)", "row ROW_3 (x 31.200 to 48.000 um)",
                    "row ROW_4 (x 0.000 to 48.000 um)"}
    assert all(found[item][0] == "PASS" for item in rows | {"placement", "tap distance"})


@pytest.mark.parametrize("tap, moved, row, end", [
    ("tap_0_macro_left TAP_VNW + FIXED ( 22080 0 )", "tap_0_macro_left TAP_VNW + FIXED ( 21600 0 )",
     "row ROW_0 (x 0.000 to 23.040 um)", "right"),
    ("tap_1_macro_right TAP_VNW + FIXED ( 31200 4200 )", "tap_1_macro_right TAP_VNW + FIXED ( 31680 4200 )",
     "row ROW_3 (x 31.200 to 48.000 um)", "left"),
])
def test_segment_end_beside_macro(capsys, tmp_path, tap, moved, row, end):
    design = variant(tmp_path, "macro.def", (tap, moved))
    _, out, _ = run(capsys, design, "placed")
    assert failures(out)[row] == f"no TAP_VNW at the {end} end"


def test_macro_halo_is_read(capsys, tmp_path):
    design = variant(tmp_path, "macro.def", (" + HALO 960 0 960 0", ""))
    _, out, _ = run(capsys, design, "placed")
    assert failures(out)["row ROW_0 (x 0.000 to 24.000 um)"] == "no TAP_VNW at the right end"


def test_rotated_macro(capsys, tmp_path):
    design = variant(tmp_path, "macro.def", ("LSUP + FIXED ( 24000 0 ) N", "LSUP + FIXED ( 24000 0 ) E"))
    _, out, _ = run(capsys, design, "placed")
    found = failures(out)
    assert found["row ROW_0 (x 33.360 to 48.000 um)"] == "no TAP_VNW at the left end"
    assert "tap_0_macro_right" in found["placement"]


@pytest.mark.parametrize("placement", ["+ PLACED ( 2400 100 ) N", "+ UNPLACED"])
def test_cell_outside_rows(capsys, tmp_path, placement):
    design = variant(tmp_path, "good.def", ("+ PLACED ( 2400 0 ) N", placement))
    _, out, _ = run(capsys, design)
    assert "u1" in failures(out)["placement"]


# outputs

def test_kit_cell_driver(capsys):
    code, out, _ = run(capsys, CASES / "kit_driver.def")
    assert code == 1
    assert failures(out) == {
        "foreign cells": "1 instance of cells outside the library: u4 (sg13g2_buf_1)",
        "output y": "driven by u4 X (sg13g2_buf_1), which is not a row cell of the library",
    }


@pytest.mark.parametrize("replacements, says", [
    ([("- y ( PIN y ) ( u3 Y )", "- y ( PIN y )")], "net y has no driver"),
    ([("- y ( PIN y ) ( u3 Y )", "- y ( u3 Y )")], "on no net"),
    ([("- y ( PIN y ) ( u3 Y )", "- y ( PIN y ) ( PIN b )"), ("- b ( PIN b ) ( u2 B )", "- b ( u2 B )")],
     "net y also holds input port b"),
    ([("- y ( PIN y ) ( u3 Y )", "- y ( u3 Y )"), ("- b ( PIN b ) ( u2 B )", "- b ( PIN b ) ( u2 B ) ( PIN y )")],
     "net b also holds input port b"),
    ([("- y ( PIN y ) ( u3 Y )", "- y ( PIN y ) ( u3 Y ) ( u1 Y )"), ("- n1 ( u1 Y ) ( u2 A )", "- n1 ( u2 A )")],
     "net y has 2 drivers: u3 Y (BUF_X2), u1 Y (INV_X1)"),
], ids=["undriven", "no net", "port only", "feed-through", "two drivers"])
def test_output_faults(capsys, tmp_path, replacements, says):
    design = variant(tmp_path, "good.def", *replacements)
    code, out, _ = run(capsys, design)
    assert code == 1
    assert failures(out) == {"output y": says}


def test_outputs_not_checked_when_placed(capsys, tmp_path):
    design = variant(tmp_path, "good.def", ("- y ( PIN y ) ( u3 Y )", "- y ( PIN y )"))
    code, out, _ = run(capsys, design, "placed")
    assert code == 0
    assert "output y" not in results(out)


# missing and garbled inputs

def cut_at(text, marker):
    return text[:text.index(marker)]


@pytest.mark.parametrize("edit, says", [
    (lambda text: cut_at(text, "    - u2 "), "ends early"),
    (lambda text: cut_at(text, "END DESIGN"), "without END DESIGN"),
    (lambda text: text.replace("( 2400 0 ) N", "( 2400 ) N"), "cannot read the placement of u1"),
    (lambda text: text.replace("    - u2 NAND2_X1", "    u2 NAND2_X1"), "cannot read the component"),
    (lambda text: text.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""), "no UNITS DISTANCE MICRONS"),
    (lambda text: text.replace("COMPONENTS 9", "COMPONENTS 10"), "COMPONENTS says 10 items but holds 9"),
    (lambda text: text.replace("( u3 Y )", "( u9 Y )"), "unknown instance u9"),
    (lambda text: text.replace("( u2 B )", "( u2 C )"), "NAND2_X1 has no pin C"),
    (lambda text: text.replace("( u1 Y ) ( u2 A )", "( u1 Y ) ( u2 A ) ( u3 Y )"), "u3 Y is on both net"),
    (lambda text: text.replace("ErvaCore 0 4200", "OtherSite 0 4200"), "no LEF defines"),
], ids=["truncated", "no end", "placement", "component", "no units", "count", "instance", "pin", "two nets", "site"])
def test_garbled_def(capsys, tmp_path, edit, says):
    design = tmp_path / "garbled.def"
    design.write_text(edit((CASES / "good.def").read_text()))
    code, out, err = run(capsys, design)
    assert code == 2
    assert says in err and not out


def test_missing_def(capsys, tmp_path):
    code, out, err = run(capsys, tmp_path / "none.def")
    assert code == 2
    assert "no such DEF file" in err and not out


def lef_without(tmp_path, macro):
    text = (LEF / "cells.lef").read_text()
    start = text.index(f"MACRO {macro}\n")
    end = text.index(f"END {macro}\n") + len(f"END {macro}\n")
    folder = tmp_path / "lef"
    folder.mkdir()
    (folder / "cells.lef").write_text(text[:start] + text[end:])
    return folder


def test_missing_lef(capsys, tmp_path):
    code, _, err = run(capsys, CASES / "good.def", lef_dir=lef_without(tmp_path, "FILL"))
    assert code == 2
    assert "no LEF of the library cell FILL" in err


def test_garbled_lef(capsys, tmp_path):
    folder = tmp_path / "lef"
    folder.mkdir()
    text = (LEF / "cells.lef").read_text()
    (folder / "cells.lef").write_text(cut_at(text, "END NAND2_X1"))
    code, _, err = run(capsys, CASES / "good.def", lef_dir=folder)
    assert code == 2
    assert "ends early" in err


@pytest.mark.parametrize("name, text, says", [
    ("erva.toml", "[library]\ntap = \"TAP_VNW\"\n", "no [library] cells list"),
    ("erva.toml", "[library\ncells = []\n", "cannot parse"),
    ("template.toml", "[taps]\ncell = \"TAP_VNW\"\n", "[taps] needs cell and latchup_max"),
    ("template.toml", "[taps]\ncell = \"TAP_VNW\"\nlatchup_max = \"20\"\n", "[taps] needs cell and latchup_max"),
])
def test_garbled_config(capsys, tmp_path, name, text, says):
    shutil.copy(CONFIG, tmp_path / "erva.toml")
    shutil.copy(TEMPLATE, tmp_path / "template.toml")
    (tmp_path / name).write_text(text)
    code, _, err = run(capsys, CASES / "good.def", config=tmp_path / "erva.toml", template=tmp_path / "template.toml")
    assert code == 2
    assert says in err


def test_missing_config(capsys, tmp_path):
    code, _, err = run(capsys, CASES / "good.def", config=tmp_path / "erva.toml")
    assert code == 2
    assert "no such file" in err


# the wake4 flow run

@pytest.mark.parametrize("design, stage", [("wake4_final.def", "routed"), ("wake4_final.def", "placed"),
                                           ("wake4_place.def", "placed")])
def test_wake4(capsys, design, stage):
    code, out, err = run(capsys, FIXTURES / design, stage, lef_dir=FIXTURES / "lef", template=ROOT / "template.toml")
    assert code == 0, out + err
    found = results(out)
    assert found["tap distance"][0] == "PASS"
    assert sum(item.startswith("row ROW_") for item in found) == 6
    if stage == "routed":
        assert found["output wake"] == ("PASS", "driven by u_wake Y (BUF_X2)")


def test_command_line():
    path = os.pathsep.join(filter(None, (str(ROOT), os.environ.get("PYTHONPATH"))))
    command = [sys.executable, "-m", "erva", "blockcheck", "--def", str(CASES / "good.def"), "--lef-dir", str(LEF),
               "--config", str(CONFIG), "--template", str(TEMPLATE)]
    done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, PYTHONPATH=path), text=True, capture_output=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == "blockcheck: 11 checks, 0 failed"
