"""ErvaPrimitives through the KLayout PCell library and through erva.pcells.geometry."""

import itertools

import klayout.db as db
import pytest

from erva import layers, pcells
from erva.pcells import geometry
from erva.pcells.geometry import ParameterError

# SG13G2 values, written out here so the PCell constants are checked against them
CONT = 0.16
CONT_ACTIV = 0.07
CONT_GATE = 0.11
FLARE_GATE = 0.07
CONT_SPACE = 0.18
EXTENSION = 0.23
GATE_SPACE = 0.18
ENDCAP = 0.18
METAL1_ENDCAP = 0.05
PSD_ACTIV = 0.18
PSD_GATE = 0.30
NWELL_ACTIV = 0.31
PTAP_PSD = 0.03
NTAP_NWELL = 0.24
DBU = 0.001


class Produced:
    """One PCell variant, read back in um."""

    def __init__(self, name, **params):
        pcells.register()
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name, pcells.LIBRARY, params)
        assert self.cell is not None, f"{name} is not in {pcells.LIBRARY}"

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*layer)))

    def boxes(self, layer, merged=False):
        region = self.region(layer)
        if merged:
            region = region.merged()
        return sorted(um(polygon.bbox()) for polygon in region.each())

    def empty(self):
        return all(self.cell.shapes(index).is_empty() for index in self.layout.layer_indexes()) \
            and self.cell.child_cells() == 0


def um(box):
    return tuple(round(value * DBU, 4) for value in (box.left, box.bottom, box.right, box.top))


def near(first, second):
    return abs(first - second) < 1e-6


def enlarged(box, dx, dy):
    return tuple(round(value, 4) for value in (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy))


# MosRow

def expected_letters(fingers, contacts, diffusion):
    if contacts == 0:
        return "o" * (fingers + 1)
    return diffusion or "c" * (fingers + 1)


def is_flared(w, contacts):
    return contacts > 0 and contacts * CONT + (contacts - 1) * CONT_SPACE + 2 * CONT_ACTIV > w + 1e-9


def check_mos_row(produced, kind, fingers, w, l, contacts, diffusion):
    letters = expected_letters(fingers, contacts, diffusion)
    flared = is_flared(w, contacts)
    gap = FLARE_GATE + CONT_ACTIV if flared else CONT_GATE

    # gates
    gates = produced.boxes(layers.GATPOLY)
    assert len(gates) == fingers
    for gate in gates:
        assert near(gate[2] - gate[0], l)
        assert near(gate[1], -ENDCAP) and near(gate[3], w + ENDCAP)
    activ = produced.region(layers.ACTIV).merged()
    for gate in produced.region(layers.GATPOLY).each():
        channel = um((activ & db.Region(gate)).bbox())
        assert near(channel[2] - channel[0], l) and near(channel[3] - channel[1], w)

    # Activ strip and its ends
    band = db.Region(db.Box(-10000, 0, 10000, round(w / DBU)))
    strip = um((activ & band).bbox())
    cuts = produced.boxes(layers.CONT)
    if letters[0] == "o":
        assert near(gates[0][0] - strip[0], EXTENSION)
    else:
        assert near(min(cut[0] for cut in cuts) - strip[0], CONT_ACTIV)
    if letters[-1] == "o":
        assert near(strip[2] - gates[-1][2], EXTENSION)
    else:
        assert near(strip[2] - max(cut[2] for cut in cuts), CONT_ACTIV)

    # diffusions between gates
    for index, letter in enumerate(letters[1:-1], start=1):
        left, right = gates[index - 1], gates[index]
        if letter == "o":
            assert near(right[0] - left[2], GATE_SPACE)
        else:
            column = [cut for cut in cuts if left[2] < cut[0] < right[0]]
            assert column and all(near(cut[0] - left[2], gap) and near(right[0] - cut[2], gap) for cut in column)

    # contacts
    assert len(cuts) == contacts * letters.count("c")
    for cut in cuts:
        assert near(cut[2] - cut[0], CONT) and near(cut[3] - cut[1], CONT)
        assert near(min(abs(cut[0] - gate[2]) if cut[0] > gate[2] else abs(gate[0] - cut[2]) for gate in gates), gap)
        pad = db.Region(db.Box(*(round(value / DBU) for value in enlarged(cut, CONT_ACTIV, CONT_ACTIV))))
        assert (pad - activ).is_empty(), f"cut {cut} is not enclosed by {CONT_ACTIV} um of Activ"

    # flared contact pads
    outside = activ - band
    if flared:
        for pad in outside.each():
            box = um(pad.bbox())
            assert near(min(abs(box[0] - gate[2]) if box[0] >= gate[2] else abs(gate[0] - box[2]) for gate in gates),
                        FLARE_GATE)
    else:
        assert outside.is_empty()

    # Metal1 on each contact column
    metal = produced.boxes(layers.METAL1)
    columns = sorted({cut[0] for cut in cuts})
    assert len(metal) == len(columns)
    for strap, x in zip(metal, columns):
        column = [cut for cut in cuts if cut[0] == x]
        assert near(strap[0], x) and near(strap[2], x + CONT)
        assert near(strap[1], min(cut[1] for cut in column) - METAL1_ENDCAP)
        assert near(strap[3], max(cut[3] for cut in column) + METAL1_ENDCAP)

    # implant and well
    outline = um(activ.bbox())
    if kind == "pmos":
        psd = (outline[0] - PSD_ACTIV, min(outline[1] - PSD_ACTIV, -PSD_GATE),
               outline[2] + PSD_ACTIV, max(outline[3] + PSD_ACTIV, w + PSD_GATE))
        assert produced.boxes(layers.PSD, merged=True) == [tuple(round(value, 4) for value in psd)]
        assert produced.boxes(layers.NWELL, merged=True) == [enlarged(outline, NWELL_ACTIV, NWELL_ACTIV)]
    else:
        assert produced.boxes(layers.PSD) == [] and produced.boxes(layers.NWELL) == []


RANGES = list(itertools.product(("nmos", "pmos"), (1, 4), (0.15, 1.0), (0.13, 0.50), (0, 1, 2)))


@pytest.mark.parametrize("kind, fingers, w, l, contacts", RANGES,
                         ids=[f"{k}-f{f}-w{w}-l{l}-c{c}" for k, f, w, l, c in RANGES])
def test_mos_row_ranges(kind, fingers, w, l, contacts):
    produced = Produced("MosRow", type=kind, fingers=fingers, w=w, l=l, contacts=contacts)
    check_mos_row(produced, kind, fingers, w, l, contacts, "")


PATTERNS = [(1, "co"), (1, "oc"), (1, "oo"), (2, "oco"), (2, "coc"), (2, "ooc"), (4, "cocoo"), (4, "ooooo")]


@pytest.mark.parametrize("kind", ("nmos", "pmos"))
@pytest.mark.parametrize("fingers, diffusion", PATTERNS, ids=[pattern for _, pattern in PATTERNS])
def test_mos_row_diffusion(kind, fingers, diffusion):
    produced = Produced("MosRow", type=kind, fingers=fingers, w=0.25, l=0.13, diffusion=diffusion)
    check_mos_row(produced, kind, fingers, 0.25, 0.13, 1, diffusion)


@pytest.mark.parametrize("w, contacts, flared", [
    (0.30, 1, False), (0.295, 1, True), (0.64, 2, False), (0.635, 2, True),
])
def test_mos_row_flare_threshold(w, contacts, flared):
    produced = Produced("MosRow", type="nmos", fingers=1, w=w, l=0.13, contacts=contacts)
    check_mos_row(produced, "nmos", 1, w, 0.13, contacts, "")
    cut = produced.boxes(layers.CONT)[-1]
    gate = produced.boxes(layers.GATPOLY)[0]
    assert near(cut[0] - gate[2], 0.14 if flared else 0.11)
    assert geometry.mos_row("nmos", 1, w, 0.13, contacts)["flared"] is flared


@pytest.mark.parametrize("contacts", (1, 2))
def test_mos_row_contact_enclosure_on_every_width(contacts):
    for steps in range(30, 201):
        w = round(steps * geometry.GRID, 3)
        row = geometry.mos_row("nmos", 1, w, 0.13, contacts)
        low, high = (row["pad_bottom"], row["pad_top"]) if row["flared"] else (0.0, w)
        for column in row["columns"]:
            first, last = column["cuts"][0][1], column["cuts"][-1][1] + CONT
            assert first - low > CONT_ACTIV - 1e-6 and high - last > CONT_ACTIV - 1e-6, \
                f"w={w}: cuts {first} to {last} in Activ {low} to {high}"


def test_mos_row_without_implant_and_well():
    produced = Produced("MosRow", type="pmos", fingers=2, w=0.30, l=0.30, implant=False, well=False)
    assert produced.boxes(layers.PSD) == [] and produced.boxes(layers.NWELL) == []
    assert len(produced.boxes(layers.GATPOLY)) == 2


@pytest.mark.parametrize("kind, fingers, w, l, contacts", RANGES,
                         ids=[f"{k}-f{f}-w{w}-l{l}-c{c}" for k, f, w, l, c in RANGES])
def test_mos_row_geometry_matches_drawing(kind, fingers, w, l, contacts):
    # cell scripts place their wiring from geometry.mos_row, so it must agree with what the PCell draws
    row = geometry.mos_row(kind, fingers, w, l, contacts)
    produced = Produced("MosRow", type=kind, fingers=fingers, w=w, l=l, contacts=contacts)
    assert [(round(a, 4), round(b, 4)) for a, b in row["gates"]] == [(g[0], g[2]) for g in produced.boxes(layers.GATPOLY)]
    cuts = sorted((round(x, 4), round(y, 4)) for column in row["columns"] for x, y in column["cuts"])
    assert cuts == [(cut[0], cut[1]) for cut in produced.boxes(layers.CONT)]
    strip = db.Region(db.Box(-10000, 0, 10000, round(w / DBU)))
    assert near(um((produced.region(layers.ACTIV).merged() & strip).bbox())[2], row["width"])


@pytest.mark.parametrize("given, snapped", [
    (dict(w=0.1502), dict(w=0.15)), (dict(w=0.1527), dict(w=0.155)), (dict(l=0.1302), dict(l=0.13)),
    (dict(l=0.4977), dict(l=0.50)),
])
def test_mos_row_snaps_to_grid(given, snapped):
    params = dict(type="nmos", fingers=1, w=0.25, l=0.13, contacts=1)
    produced = Produced("MosRow", **dict(params, **given))
    expected = dict(params, **snapped)
    check_mos_row(produced, "nmos", 1, expected["w"], expected["l"], 1, "")
    asked = dict(params, **given)
    row = geometry.mos_row("nmos", 1, asked["w"], asked["l"])
    assert (row["w"], row["l"]) == (expected["w"], expected["l"])


@pytest.mark.parametrize("value, snapped", [(0.1502, 0.15), (0.1527, 0.155), (0.13, 0.13), (1.0, 1.0), (0.0024, 0.0)])
def test_snap(value, snapped):
    assert geometry.snap(value) == snapped


BAD_MOS = [
    (dict(fingers=0), "fingers"),
    (dict(fingers=1.5), "fingers"),
    (dict(fingers=True), "fingers"),
    (dict(w="abc"), "w is not a number"),
    (dict(w=None), "w is missing"),
    (dict(w=float("nan")), "w is not a finite"),
    (dict(w=-0.15), "w=-0.15"),
    (dict(l=0), "l=0"),
    (dict(type="xmos"), "type"),
    (dict(fingers=2, diffusion="cc"), "diffusion"),
    (dict(fingers=2, diffusion="cxc"), "diffusion"),
    (dict(contacts=-1), "contacts"),
    (dict(contacts=1.5), "contacts"),
]


@pytest.mark.parametrize("change, message", BAD_MOS, ids=[str(change) for change, _ in BAD_MOS])
def test_mos_row_bad_parameter(change, message, capfd):
    params = dict(dict(type="nmos", fingers=1, w=0.25, l=0.13, contacts=1, diffusion=""), **change)
    with pytest.raises(ParameterError, match=message):
        geometry.mos_row(params["type"], params["fingers"], params["w"], params["l"], params["contacts"],
                         params["diffusion"])

    # KLayout catches the exception, prints it and returns an empty variant
    capfd.readouterr()
    produced = Produced("MosRow", **params)
    error = capfd.readouterr().err
    assert produced.empty()
    assert "ParameterError" in error and message in error


# ContactArray

CUT_SIZE = {"cont_activ": 0.16, "cont_poly": 0.16, "via1": 0.19, "via2": 0.19}
SPACING = {"cont_activ": (4, 0.18, 0.20), "cont_poly": (4, 0.18, 0.20), "via1": (3, 0.22, 0.29), "via2": (3, 0.22, 0.29)}


def array_cases():
    for kind, (over, space, wide) in SPACING.items():
        yield kind, 1, 1, space
        yield kind, over, over, space
        yield kind, over + 1, over + 1, wide
        yield kind, over + 1, over, space
        yield kind, over, over + 1, space


ARRAYS = list(array_cases())


@pytest.mark.parametrize("kind, rows, columns, space", ARRAYS, ids=[f"{k}-{r}x{c}" for k, r, c, _ in ARRAYS])
def test_contact_array(kind, rows, columns, space):
    rules = layers.CUTS[kind]
    produced = Produced("ContactArray", layers=kind, rows=rows, columns=columns)
    cuts = produced.boxes(rules["cut"])
    size = CUT_SIZE[kind]
    assert len(cuts) == rows * columns
    assert all(near(cut[2] - cut[0], size) and near(cut[3] - cut[1], size) for cut in cuts)
    xs, ys = sorted({cut[0] for cut in cuts}), sorted({cut[1] for cut in cuts})
    assert len(xs) == columns and len(ys) == rows
    assert all(near(b - a, size + space) for a, b in zip(xs, xs[1:]))
    assert all(near(b - a, size + space) for a, b in zip(ys, ys[1:]))

    # centred on the origin, to the grid
    outline = (xs[0], ys[0], xs[-1] + size, ys[-1] + size)
    assert abs(outline[0] + outline[2]) <= 0.0051 and abs(outline[1] + outline[3]) <= 0.0051

    for layer, (ex, ey) in ((rules["bottom"], rules["bottom_enclosure"]), (rules["top"], rules["top_enclosure"])):
        assert produced.boxes(layer, merged=True) == [enlarged(outline, ex, ey)]

    assert geometry.contact_array(kind, rows, columns, rules)["space"] == space


@pytest.mark.parametrize("params, message", [
    (dict(rows=0), "rows"), (dict(columns=1.5), "columns"), (dict(rows=None), "rows"),
])
def test_contact_array_bad_count(params, message, capfd):
    counts = dict(dict(rows=1, columns=1), **params)
    with pytest.raises(ParameterError, match=message):
        geometry.contact_array("via1", counts["rows"], counts["columns"], layers.CUTS["via1"])
    capfd.readouterr()
    produced = Produced("ContactArray", layers="via1", **counts)
    assert produced.empty() and message in capfd.readouterr().err


def test_contact_array_bad_layers(capfd):
    capfd.readouterr()
    produced = Produced("ContactArray", layers="via9", rows=1, columns=1)
    error = capfd.readouterr().err
    assert produced.empty()
    assert "ParameterError" in error and "layers" in error and "via9" in error


# WellTapStrip

TAPS = list(itertools.product(("ntap", "ptap"), (0, 1, 3)))


@pytest.mark.parametrize("kind, contacts", TAPS, ids=[f"{k}-{c}" for k, c in TAPS])
def test_tap_strip(kind, contacts):
    length, width = 1.0, 0.30
    produced = Produced("WellTapStrip", type=kind, length=length, width=width, contacts=contacts)
    assert produced.boxes(layers.ACTIV, merged=True) == [(0.0, 0.0, length, width)]
    cuts = produced.boxes(layers.CONT)
    assert len(cuts) == contacts
    assert all(near(cut[2] - cut[0], CONT) and near(cut[3] - cut[1], CONT) for cut in cuts)
    assert all(near(b[0] - a[2], CONT_SPACE) for a, b in zip(cuts, cuts[1:]))
    metal = produced.boxes(layers.METAL1, merged=True)
    if cuts:
        assert abs(cuts[0][0] - (length - cuts[-1][2])) <= 0.0051
        assert all(near(cut[1], (width - CONT) / 2) for cut in cuts)
        assert metal == [(round(cuts[0][0] - METAL1_ENDCAP, 4), cuts[0][1], round(cuts[-1][2] + METAL1_ENDCAP, 4), cuts[0][3])]
    else:
        assert metal == []
    if kind == "ptap":
        assert produced.boxes(layers.PSD, merged=True) == [enlarged((0, 0, length, width), PTAP_PSD, PTAP_PSD)]
        assert produced.boxes(layers.NWELL) == []
    else:
        assert produced.boxes(layers.NWELL, merged=True) == [enlarged((0, 0, length, width), NTAP_NWELL, NTAP_NWELL)]
        assert produced.boxes(layers.PSD) == []
    strip = geometry.tap_strip(kind, length, contacts, width)
    assert [(round(x, 4), round(y, 4)) for x, y in strip["cuts"]] == [(cut[0], cut[1]) for cut in cuts]


def test_ntap_without_well():
    produced = Produced("WellTapStrip", type="ntap", length=0.75, width=0.30, contacts=2, well=False)
    assert produced.boxes(layers.NWELL) == [] and produced.boxes(layers.PSD) == []
    assert len(produced.boxes(layers.CONT)) == 2


BAD_TAP = [
    (dict(type="xtap"), "type"),
    (dict(length="abc"), "length is not a number"),
    (dict(length=None), "length is missing"),
    (dict(contacts=-1), "contacts"),
    (dict(width=0), "width=0"),
]


@pytest.mark.parametrize("change, message", BAD_TAP, ids=[str(change) for change, _ in BAD_TAP])
def test_tap_strip_bad_parameter(change, message, capfd):
    params = dict(dict(type="ptap", length=1.0, width=0.30, contacts=1), **change)
    with pytest.raises(ParameterError, match=message):
        geometry.tap_strip(params["type"], params["length"], params["contacts"], params["width"])
    capfd.readouterr()
    produced = Produced("WellTapStrip", **params)
    error = capfd.readouterr().err
    assert produced.empty()
    assert "ParameterError" in error and message in error


def test_cell_place_refuses_an_empty_variant():
    from erva.cell import Cell

    cell = Cell("PROBE", 1)
    with pytest.raises(ValueError, match="drew nothing"):
        cell.place("ContactArray", 0, 0, layers="cont_activ", rows=0, columns=1)
