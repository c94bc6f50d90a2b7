"""Every built cell against template.toml, and the checks against small layouts drawn just past each limit."""

from pathlib import Path

import klayout.db as db
import pytest

from erva import layers, template
from template_checks import (Drawn, LayoutError, check_activ_ends, check_nwell, check_outline, check_pins,
                             check_psd, check_rails, check_side_edges, check_tap_psd, check_vnw_rail_clear)

CASES = Path(__file__).parent / "cases"
TABLE = template.load()
ROW_CHECKS = (check_outline, check_rails, check_nwell, check_side_edges, check_activ_ends, check_pins,
              check_vnw_rail_clear)


# built cells

@pytest.mark.parametrize("check", ROW_CHECKS, ids=lambda check: check.__name__)
def test_cell(gds, cell, check):
    assert check(Drawn(gds[cell]), TABLE) == []


def test_cell_psd(gds, cell):
    check = check_tap_psd if cell == TABLE["taps"]["cell"] else check_psd
    assert check(Drawn(gds[cell]), TABLE) == []


# sketches

WIDTH = round(3 * TABLE["site"]["width"], 3)
HEIGHT = TABLE["site"]["height"]


def box(layer, x0, y0, x1, y1):
    return layer, db.DBox(x0, y0, x1, y1)


def pin(name, x0, y0, x1, y1):
    return [box(layers.METAL1, x0, y0, x1, y1), box(layers.METAL1_PIN, x0, y0, x1, y1),
            (layers.METAL1_TEXT, db.DText(name, (x0 + x1) / 2, (y0 + y1) / 2))]


def sketch():
    """A three-site cell drawn from template.toml with a shape at each limit, so every row check passes it."""
    edges, edge = TABLE["edges"], TABLE["contacts"]["edge_activ"]
    nwell, psd = TABLE["nwell"], TABLE["psd"]
    parts = {"outline": [box(layers.PR_BOUNDARY, 0, 0, WIDTH, HEIGHT)]}
    for name, rail in TABLE["rails"].items():
        half = rail["width"] / 2
        parts[name] = pin(name, 0, rail["center"] - half, WIDTH, rail["center"] + half)
    well = (-nwell["side_overhang"], nwell["bottom"], WIDTH + nwell["side_overhang"], HEIGHT + nwell["top_overhang"])
    parts["nwell"] = [box(layers.NWELL, *well), box(layers.NWELL_PIN, *well),
                      (layers.NWELL_PIN, db.DText("VNW", WIDTH / 2, (nwell["bottom"] + HEIGHT) / 2))]
    parts["psd"] = [box(layers.PSD, -psd["side_overhang"], psd["bottom"],
                        WIDTH + psd["side_overhang"], HEIGHT + psd["top_overhang"])]
    parts["nactiv"] = [box(layers.ACTIV, edge, edge, 0.60, 0.50)]
    parts["pactiv"] = [box(layers.ACTIV, 0.60, TABLE["contacts"]["vdd_band"][0], WIDTH - edge, HEIGHT - edge)]
    parts["gate_left"] = [box(layers.GATPOLY, edges["gatpoly"], 1.00, 0.30, 1.20)]
    parts["gate_right"] = [box(layers.GATPOLY, WIDTH - 0.30, 1.00, WIDTH - edges["gatpoly"], 1.20)]
    parts["wire_left"] = [box(layers.METAL1, edges["metal1"], 0.60, 0.30, 0.80)]
    parts["wire_right"] = [box(layers.METAL1, WIDTH - 0.30, 0.60, WIDTH - edges["metal1"], 0.80)]
    parts["A"] = pin("A", 0.615, 1.40, 0.825, 1.96)
    return parts


def tap_sketch():
    """The sketch with a tap's pSD: the band under the top edge and two ptaps kept tap_inset from the edges."""
    psd, parts = TABLE["psd"], sketch()
    top, inset = HEIGHT + psd["top_overhang"], psd["tap_inset"]
    parts["psd"] = [box(layers.PSD, -psd["side_overhang"], top - psd["tap_band"], WIDTH + psd["side_overhang"], top)]
    parts["ptap_left"] = [box(layers.PSD, inset, inset, 0.60, 0.60)]
    parts["ptap_right"] = [box(layers.PSD, WIDTH - 0.60, 0.70, WIDTH - inset, 1.20)]
    return parts


def moved(parts, key, dx=0.0, dy=0.0):
    shapes = []
    for layer, shape in parts[key]:
        shapes.append((layer, shape.moved(db.DVector(dx, dy))))
    return dict(parts, **{key: shapes})


def stretched(parts, key, left=0.0, bottom=0.0, right=0.0, top=0.0):
    """Move the edges of the key's boxes outward by the given amounts (negative moves inward)."""
    shapes = []
    for layer, shape in parts[key]:
        if isinstance(shape, db.DBox):
            shape = db.DBox(shape.left - left, shape.bottom - bottom, shape.right + right, shape.top + top)
        shapes.append((layer, shape))
    return dict(parts, **{key: shapes})


def only(parts, key, keep):
    return dict(parts, **{key: [(layer, shape) for layer, shape in parts[key] if keep(layer, shape)]})


def without(parts, *keys):
    return {key: shapes for key, shapes in parts.items() if key not in keys}


def draw(folder, parts, name="SKETCH"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for shapes in parts.values():
        for layer, shape in shapes:
            cell.shapes(layout.layer(*layer)).insert(shape)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return Drawn(path)


@pytest.mark.parametrize("check", ROW_CHECKS + (check_psd,), ids=lambda check: check.__name__)
def test_sketch_passes(tmp_path, check):
    assert check(draw(tmp_path, sketch()), TABLE) == []


def test_tap_sketch_passes(tmp_path):
    assert check_tap_psd(draw(tmp_path, tap_sketch()), TABLE) == []


# one limit just past each

def text_is_not(name):
    return lambda layer, shape: not (isinstance(shape, db.DText) and shape.string == name)


PAST = [
    # outline
    ("outline 5 nm wide", lambda p: stretched(p, "outline", right=0.005), check_outline, "whole number"),
    ("outline 5 nm low", lambda p: stretched(p, "outline", top=-0.005), check_outline, "not one site"),
    ("outline off the origin", lambda p: moved(p, "outline", dx=0.005), check_outline, "origin"),

    # rails
    ("VNW rail 5 nm high", lambda p: moved(p, "VNW", dy=0.005), check_rails, "rail VNW"),
    ("VSS rail 5 nm narrow", lambda p: stretched(p, "VSS", top=-0.005), check_rails, "rail VSS"),
    ("VDD rail 5 nm short of the right edge", lambda p: stretched(p, "VDD", right=-0.005), check_rails, "rail VDD"),
    ("VDD rail 5 nm short of the left edge", lambda p: stretched(p, "VDD", left=-0.005), check_rails, "rail VDD"),
    ("VNW label missing", lambda p: only(p, "VNW", text_is_not("VNW")), check_rails, "no VNW label"),
    ("VNW label off the rail", lambda p: dict(p, VNW=p["VNW"][:2] + [(layers.METAL1_TEXT, db.DText("VNW", 0.72, 3.47))]),
     check_rails, "no VNW label"),

    # NWell
    ("NWell 5 nm short at the top", lambda p: stretched(p, "nwell", top=-0.005), check_nwell, "NWell should be"),
    ("NWell 5 nm short on the left", lambda p: stretched(p, "nwell", left=-0.005), check_nwell, "NWell should be"),
    ("NWell 5 nm short on the right", lambda p: stretched(p, "nwell", right=-0.005), check_nwell, "NWell should be"),
    ("NWell 5 nm low", lambda p: stretched(p, "nwell", bottom=0.005), check_nwell, "NWell should be"),
    ("NWell label missing", lambda p: only(p, "nwell", text_is_not("VNW")), check_nwell, "no VNW label on NWell.pin"),

    # pSD
    ("pSD 5 nm short on the right", lambda p: stretched(p, "psd", right=-0.005), check_psd, "pSD should be"),
    ("pSD 5 nm high", lambda p: stretched(p, "psd", bottom=-0.005), check_psd, "pSD should be"),

    # side edges, each on both sides
    ("Activ 5 nm near the left edge", lambda p: stretched(p, "nactiv", left=0.005), check_side_edges, "Activ at"),
    ("Activ 5 nm near the right edge", lambda p: stretched(p, "pactiv", right=0.005), check_side_edges, "Activ at"),
    ("GatPoly 5 nm near the left edge", lambda p: stretched(p, "gate_left", left=0.005), check_side_edges, "GatPoly at"),
    ("GatPoly 5 nm near the right edge", lambda p: stretched(p, "gate_right", right=0.005), check_side_edges,
     "GatPoly at"),
    ("Metal1 5 nm near the left edge", lambda p: stretched(p, "wire_left", left=0.005), check_side_edges, "Metal1 at"),
    ("Metal1 5 nm near the right edge", lambda p: stretched(p, "wire_right", right=0.005), check_side_edges,
     "Metal1 at"),
    ("Metal1 widening a rail at the edge", lambda p: dict(p, stub=[box(layers.METAL1, 0, 0.13, 0.30, 0.30)]),
     check_side_edges, "Metal1 at"),

    # Activ at the top and bottom edges
    ("P+ Activ 5 nm near the top edge", lambda p: stretched(p, "pactiv", top=0.005), check_activ_ends,
     "P+ Activ at"),
    ("Activ 5 nm near the bottom edge", lambda p: stretched(p, "nactiv", bottom=0.005), check_activ_ends,
     "above the bottom edge"),

    # signal pins
    ("pin 5 nm off a vertical track", lambda p: moved(p, "A", dx=0.005), check_pins, "holds no Via1"),
    ("pin 5 nm off a horizontal track", lambda p: dict(p, A=pin("A", 0.615, 1.54, 0.825, 1.83)), check_pins,
     "holds no Via1"),
    ("pin 5 nm above the last track", lambda p: dict(p, A=pin("A", 0.615, 2.10, 0.825, 2.945)), check_pins,
     "outside tracks"),
    ("pin 5 nm below the first track", lambda p: dict(p, A=pin("A", 0.615, 0.415, 0.825, 1.00)), check_pins,
     "outside tracks"),
    ("label on no pin shape", lambda p: only(p, "A", lambda layer, shape: layer != layers.METAL1_PIN), check_pins,
     "on no Metal1.pin"),
    ("pin shape off Metal1", lambda p: only(p, "A", lambda layer, shape: layer != layers.METAL1), check_pins,
     "off Metal1"),
    ("second pin off track", lambda p: dict(p, B=pin("B", 1.10, 1.40, 1.31, 1.96)), check_pins, "pin B"),
    ("first pin off track", lambda p: dict(moved(p, "A", dx=-0.005), B=pin("B", 1.095, 1.40, 1.305, 1.96)),
     check_pins, "pin A"),

    # VNW rail
    ("Metal1 across the VNW rail", lambda p: dict(p, cross=[box(layers.METAL1, 0.615, 3.00, 0.825, 3.60)]),
     check_vnw_rail_clear, "runs into the VNW rail"),
    ("Metal1 stub on the VNW rail", lambda p: dict(p, stub=[box(layers.METAL1, 0.615, 3.00, 0.825, 3.255)]),
     check_vnw_rail_clear, "runs into the VNW rail"),
]

TAP_PAST = [
    ("ptap pSD 5 nm near the left edge", lambda p: stretched(p, "ptap_left", left=0.005), "closer than"),
    ("ptap pSD 5 nm near the right edge", lambda p: stretched(p, "ptap_right", right=0.005), "closer than"),
    ("ptap pSD 5 nm near the bottom edge", lambda p: stretched(p, "ptap_left", bottom=0.005), "closer than"),
    ("top band 5 nm short", lambda p: stretched(p, "psd", bottom=-0.005), "pSD band"),
    ("top band 5 nm short on the right", lambda p: stretched(p, "psd", right=-0.005), "pSD band"),
    ("no ptap", lambda p: without(p, "ptap_left", "ptap_right"), "no ptap"),
]


@pytest.mark.parametrize("change, check, message", [case[1:] for case in PAST], ids=[case[0] for case in PAST])
def test_just_past(tmp_path, change, check, message):
    problems = check(draw(tmp_path, change(sketch())), TABLE)
    assert any(message in problem for problem in problems), problems


@pytest.mark.parametrize("change, message", [case[1:] for case in TAP_PAST], ids=[case[0] for case in TAP_PAST])
def test_tap_just_past(tmp_path, change, message):
    problems = check_tap_psd(draw(tmp_path, change(tap_sketch())), TABLE)
    assert any(message in problem for problem in problems), problems


# still inside the limits

WITHIN = [
    ("outline of two sites", lambda p: stretched(p, "outline", right=-TABLE["site"]["width"]), check_outline),
    ("pin from the first track", lambda p: dict(p, A=pin("A", 0.615, 0.42, 0.825, 1.00)), check_pins),
    ("pin to the last track", lambda p: dict(p, A=pin("A", 0.615, 2.10, 0.825, 2.94)), check_pins),
    ("pin just holding a Via1", lambda p: dict(p, A=pin("A", 0.615, 1.535, 0.825, 1.825)), check_pins),
    ("Metal1 inside the VNW rail", lambda p: dict(p, ntap=[box(layers.METAL1, 0.20, 3.28, 1.20, 3.44)]),
     check_vnw_rail_clear),
]


@pytest.mark.parametrize("change, check", [case[1:] for case in WITHIN], ids=[case[0] for case in WITHIN])
def test_within(tmp_path, change, check):
    assert check(draw(tmp_path, change(sketch())), TABLE) == []


# missing and unreadable input

MISSING = [
    ("no NWell", lambda p: only(p, "nwell", lambda layer, shape: layer != layers.NWELL), check_nwell, "NWell (31/0)"),
    ("no pSD", lambda p: without(p, "psd"), check_psd, "pSD (14/0)"),
    ("no Metal1", lambda p: {key: [(layer, shape) for layer, shape in shapes if layer != layers.METAL1]
                             for key, shapes in p.items()}, check_rails, "Metal1 (8/0)"),
    ("no prBoundary", lambda p: without(p, "outline"), check_outline, "prBoundary (189/4)"),
    ("no NWell pin", lambda p: only(p, "nwell", lambda layer, shape: layer != layers.NWELL_PIN), check_nwell,
     "NWell.pin (31/2)"),
]


@pytest.mark.parametrize("change, check, message", [case[1:] for case in MISSING], ids=[case[0] for case in MISSING])
def test_missing_layer(tmp_path, change, check, message):
    with pytest.raises(LayoutError, match=message.replace("(", r"\(").replace(")", r"\)")):
        check(draw(tmp_path, change(sketch())), TABLE)


def test_not_gds():
    with pytest.raises(LayoutError, match="not a readable GDS"):
        Drawn(CASES / "layout" / "not_gds.txt")


def test_truncated_gds(gds, tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes(gds["INV_X1"].read_bytes()[:200])
    with pytest.raises(LayoutError, match="not a readable GDS"):
        Drawn(path)


def test_no_gds(tmp_path):
    with pytest.raises(LayoutError, match="not a readable GDS"):
        Drawn(tmp_path / "absent.gds")


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    layout.create_cell("ONE")
    layout.create_cell("TWO")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(LayoutError, match="expected one top cell, found 2"):
        Drawn(tmp_path / "two.gds")


# template.toml itself

@pytest.mark.parametrize("name, message", [
    ("garbled.toml", "not valid TOML"),
    ("no_nwell.toml", r"no \[nwell\] table"),
    ("absent.toml", "not found"),
])
def test_template_load_fails(name, message):
    with pytest.raises(SystemExit, match=message):
        template.load(CASES / "template" / name)


def test_tracks():
    assert template.horizontal_track(8) == TABLE["rails"]["VNW"]["center"]
    assert template.vertical_track(0) == TABLE["tracks"]["vertical_offset"]
    assert template.vertical_track(2) == 1.20
