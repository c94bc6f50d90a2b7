"""Shape arithmetic of the Erva PCells, kept apart from KLayout so cell scripts can place wires."""

import math

GRID = 0.005

# SG13G2 rules used by the primitives (um)
CONT = 0.16
CONT_SPACE = 0.18
CONT_ACTIV = 0.07          # Cnt.c
CONT_GATE = 0.11           # Cnt.f
FLARE_GATE = 0.07          # Gat.d: a widened contact pad keeps this from the gate
ACTIV_EXTENSION = 0.23     # Act.c
GATE_SPACE = 0.18          # Gat.b
ENDCAP = 0.18              # Gat.c
METAL1_ENDCAP = 0.05       # M1.c1
PSD_ACTIV = 0.18           # pSD.c
PSD_GATE = 0.30            # pSD.i
NWELL_ACTIV = 0.31         # NW.c
PTAP_PSD = 0.03            # pSD.c1
STRAP = 0.16               # a diffusion strap to a rail contact, Act.a rounded up to the contact width
NTAP_NWELL = 0.24          # NW.e


class ParameterError(ValueError):
    pass


def snap(value):
    """Round to the 5 nm manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def _number(name, value):
    if isinstance(value, bool) or value is None:
        raise ParameterError(f"{name} is missing or not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not a number: {value!r}")
    if not math.isfinite(number):
        raise ParameterError(f"{name} is not a finite number: {value!r}")
    return number


def _count(name, value, least):
    if isinstance(value, bool) or value is None:
        raise ParameterError(f"{name} is missing or not a whole number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not a whole number: {value!r}")
    if not number.is_integer() or number < least:
        raise ParameterError(f"{name} must be a whole number of at least {least}, got {value!r}")
    return int(number)


def mos_row(kind, fingers, w, l, contacts=1, diffusion=None):
    """Gate and diffusion positions of a MosRow, origin at the lower left of the gate strip.

    diffusion has one letter for each diffusion region, left to right: 'c' contacted, 'o' open at the
    least length, 's' open and long enough for a diffusion strap between two gates.
    """
    if kind not in ("nmos", "pmos"):
        raise ParameterError(f"type must be nmos or pmos, got {kind!r}")
    fingers = _count("fingers", fingers, 1)
    contacts = _count("contacts", contacts, 0)
    w = snap(_number("w", w))
    l = snap(_number("l", l))
    if w <= 0 or l <= 0:
        raise ParameterError(f"w and l must be positive, got w={w} l={l}")
    if diffusion in (None, ""):
        diffusion = "c" * (fingers + 1)
    if not isinstance(diffusion, str) or len(diffusion) != fingers + 1 or set(diffusion) - {"c", "o", "s"}:
        raise ParameterError(f"diffusion must be {fingers + 1} letters of c, o and s, got {diffusion!r}")
    if contacts == 0:
        diffusion = "o" * (fingers + 1)

    pad_height = snap(contacts * CONT + (contacts - 1) * CONT_SPACE + 2 * CONT_ACTIV) if contacts else 0.0
    flared = pad_height > w + 1e-9
    gap = FLARE_GATE + CONT_ACTIV if flared else CONT_GATE
    pad_bottom = snap((w - pad_height) / 2) if flared else 0.0
    pad_top = snap(pad_bottom + pad_height) if flared else w
    # Place flared cuts from the snapped pad and not from w, because on a w of an odd number of
    # grid steps the two halves round apart and the pad would enclose the cuts by only 0.065 on one side.
    if flared:
        cut_bottom = snap(pad_bottom + CONT_ACTIV)
    else:
        cut_bottom = snap((w - (contacts * CONT + (contacts - 1) * CONT_SPACE)) / 2)

    columns, gates = [], []
    x = 0.0
    for index, letter in enumerate(diffusion):
        end = index in (0, fingers)
        if letter == "c":
            cut_left = snap(x + (CONT_ACTIV if index == 0 else gap))
            right_edge = snap(cut_left + CONT + (CONT_ACTIV if index == fingers else gap))
            column = dict(letter="c", x0=x, x1=right_edge, cut_x0=cut_left, cut_x1=snap(cut_left + CONT),
                          pad=flared, pad_x0=snap(cut_left - CONT_ACTIV), pad_x1=snap(cut_left + CONT + CONT_ACTIV),
                          cuts=[(cut_left, snap(cut_bottom + k * (CONT + CONT_SPACE))) for k in range(contacts)])
        else:
            if letter == "s" and not end:
                span = snap(2 * FLARE_GATE + STRAP)
            else:
                span = ACTIV_EXTENSION if end else GATE_SPACE
            column = dict(letter=letter, x0=x, x1=snap(x + span), cuts=[], pad=False)
        columns.append(column)
        x = column["x1"]
        if index < fingers:
            gates.append((x, snap(x + l)))
            x = snap(x + l)
    return dict(kind=kind, fingers=fingers, w=w, l=l, contacts=contacts, diffusion=diffusion,
                width=x, flared=flared, pad_bottom=pad_bottom, pad_top=pad_top,
                columns=columns, gates=gates,
                poly_bottom=-ENDCAP, poly_top=snap(w + ENDCAP))


def contact_array(kind, rows, columns, rules):
    rows = _count("rows", rows, 1)
    columns = _count("columns", columns, 1)
    size = rules["size"]
    space = rules["space_array"] if rows > rules["array_over"] and columns > rules["array_over"] else rules["space"]
    width = snap(columns * size + (columns - 1) * space)
    height = snap(rows * size + (rows - 1) * space)
    x0, y0 = snap(-width / 2), snap(-height / 2)
    cuts = [(snap(x0 + i * (size + space)), snap(y0 + j * (size + space)))
            for i in range(columns) for j in range(rows)]
    return dict(kind=kind, rows=rows, columns=columns, size=size, space=space,
                box=(x0, y0, snap(x0 + width), snap(y0 + height)), cuts=cuts)


def tap_strip(kind, length, contacts, width=0.30):
    if kind not in ("ntap", "ptap"):
        raise ParameterError(f"type must be ntap or ptap, got {kind!r}")
    length = snap(_number("length", length))
    width = snap(_number("width", width))
    contacts = _count("contacts", contacts, 0)
    if length <= 0 or width <= 0:
        raise ParameterError(f"length and width must be positive, got length={length} width={width}")
    span = contacts * CONT + max(contacts - 1, 0) * CONT_SPACE
    x0 = snap((length - span) / 2)
    y0 = snap((width - CONT) / 2)
    cuts = [(snap(x0 + k * (CONT + CONT_SPACE)), y0) for k in range(contacts)]
    return dict(kind=kind, length=length, width=width, contacts=contacts, cuts=cuts)
