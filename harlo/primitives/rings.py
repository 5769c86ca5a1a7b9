"""Tap guard rings: a p+ ring in the substrate or an n+ ring in an n-well.

The origin is the lower-left inner corner of the ring. The tap, li and met1
are each drawn as four sides, contacted along the straight parts. Thick oxide
covers the ring and everything inside it, and an n+ ring brings the n-well of
the devices it guards.
"""

from ..tech.rules import GENERATOR, RULES
from ..templates.names import length_name

KINDS = {"p": "psdm", "n": "nsdm"}
# implant enclosure of a tap, by ring kind
IMPLANT_RULE = {"p": "psd.5b", "n": "nsd.5b"}


def cell_name(kind, inner_w, inner_h):
    if kind not in KINDS:
        raise ValueError(f"unknown ring kind '{kind}', expected p or n")
    return f"harlo_{kind}tapring_{length_name(inner_w / 1000)}x{length_name(inner_h / 1000)}"


def min_inner(kind):
    """Smallest inner side: room to contact, and an implant hole of at least the implant spacing."""
    implant = {"p": "psd", "n": "nsd"}[kind]
    return max(2 * RULES["licon.1"], RULES[f"{implant}.2"] + 2 * RULES[IMPLANT_RULE[kind]])


def sides(x0, y0, x1, y1, width):
    """The four sides of a ring whose inner box is (x0, y0, x1, y1)."""
    return [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0, x0, y1),
        (x1, y0, x1 + width, y1),
    ]


def cuts(lo, hi, size, space):
    """Contact positions along one straight side, centred in [lo, hi].

    The run keeps one contact spacing clear of each corner, because the
    contacts of the two sides meeting there would otherwise sit diagonally
    closer than the spacing rule.
    """
    lo, hi = lo + space, hi - space
    count = max(0, (hi - lo - size) // (size + space) + 1)
    span = count * size + (count - 1) * space
    start = lo + (hi - lo - span) // 2
    start -= start % 5
    return [start + k * (size + space) for k in range(count)]


def contact_sides(cell, layer, size, space, hole, width):
    """A row of contacts along the centre line of each side of a ring around hole."""
    x0, y0, x1, y1 = hole
    offset = width // 2 - size // 2
    for x in cuts(x0, x1, size, space):
        for y in (y0 - width + offset, y1 + offset):
            cell.rect(layer, (x, y, x + size, y + size))
    for y in cuts(y0, y1, size, space):
        for x in (x0 - width + offset, x1 + offset):
            cell.rect(layer, (x, y, x + size, y + size))


def wiring(cell, kind, hole, width, net):
    """li, met1, contacts and implant of a tap loop around hole; the port on its lower met1 side."""
    for side in sides(*hole, width):
        cell.rect("li", side)
    met1 = sides(*hole, width)
    for side in met1[1:]:
        cell.rect("met1", side)
    cell.pin(net, "met1", met1[0])

    # contacts on the straight parts of each side, none in the corners
    contact_sides(cell, "licon", RULES["licon.1"], RULES["licon.2"], hole, width)
    contact_sides(cell, "mcon", RULES["ct.1"], RULES["ct.2"], hole, width)

    # implant over the tap, inside and out
    enc = RULES[IMPLANT_RULE[kind]]
    x0, y0, x1, y1 = hole
    for side in sides(x0 + enc, y0 + enc, x1 - enc, y1 - enc, width + 2 * enc):
        cell.rect(KINDS[kind], side)


def draw(layout, kind, inner_w, inner_h, name=None):
    """A tap ring around an inner box of inner_w x inner_h nanometres."""
    if kind not in KINDS:
        raise ValueError(f"unknown ring kind '{kind}', expected p or n")
    if min(inner_w, inner_h) < min_inner(kind):
        raise ValueError(f"ring inner box {inner_w} x {inner_h} nm is below the {min_inner(kind)} nm "
                         "that the ring's contacts and its implant hole need")
    if inner_w % 5 or inner_h % 5:
        raise ValueError("ring inner box is off the 5 nm grid")
    cell = layout.cell(name or cell_name(kind, inner_w, inner_h))
    width = GENERATOR["ring_width"]
    box = (0, 0, inner_w, inner_h)

    for side in sides(*box, width):
        cell.rect("tap", side)
    wiring(cell, kind, box, width, "B")

    outer = (-width, -width, inner_w + width, inner_h + width)
    if kind == "n":
        enc = RULES["hvdifftap.19"]
        outer = (outer[0] - enc, outer[1] - enc, outer[2] + enc, outer[3] + enc)
        cell.rect("nwell", outer)
    else:
        enc = GENERATOR["hvi_enclosure"]
        outer = (outer[0] - enc, outer[1] - enc, outer[2] + enc, outer[3] + enc)
    cell.rect("hvi", outer)
    return cell
