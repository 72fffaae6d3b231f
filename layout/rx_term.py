import os

import klayout.db as db
import numpy as np

import devices as dv

# UNIT STRIP
# Every head holds ten rows of licon. At the kit's 145 ohm per poly contact a
# single row would add 3.6% to each strip, which no model of the strip includes.
WIDTH, LENGTH = 10.0, 58.9
ROWS = 10
HEAD = dv.snap(0.4 + (2 * ROWS - 1) * 0.17)
STRIP = dv.snap(LENGTH + 2 * HEAD)
PITCH = 10.5

# PLACEMENT
# Two tiers of 28 units, each a p strip above its switch above its n strip. The
# tiers are point-symmetric about the cell centre, so every leg has its centroid
# there. Leg 0 has no partner, and its mirror slot holds a spare with no devices.
HALF = ["base", 4, "base", 3, 4, "base", 2, "base", 4, 3, "base", 4, "base"]
UPPER = HALF + [1, 0] + HALF[::-1]
LOWER = HALF + [None, 1] + HALF[::-1]

# pin-to-array wiring resistance per side in ohm, filled by draw
WIRING = {}

# FLOORPLAN
RING = 0.8                  # ring centre from the cell edge
LINKS = ["term4", "term3", "term2", "term1", "term0", "ctap",
         "a0", "a1", "a2", "a3", "a4", "b0", "b1", "b2", "b3", "b4"]
CHANNEL, STEP = 2.4, 0.8    # met3 verticals that join the two bands
DUMMY = 15.2                # left dummy column
FIRST = DUMMY + PITCH
LAST = FIRST + 27 * PITCH   # last unit column
RIGHT = LAST + 2 * PITCH + 1.2 + RING
LOWER_Y = 2.3
BAND = 72.6
TIER = dv.snap(2 * STRIP + BAND)
GAP = 1.5
UPPER_Y = dv.snap(LOWER_Y + TIER + GAP)
TOP = dv.snap(UPPER_Y + TIER + 1.5 + RING)
CROSSING = dv.snap(LOWER_Y + TIER - HEAD)      # lower tier's p heads, where rxp crosses rxn
GAP_Y = dv.snap(LOWER_Y + TIER + GAP / 2)
CTAP = db.DBox(RIGHT - 2.0, GAP_Y - 0.5, RIGHT, GAP_Y + 0.5)

# BAND
# met2 lines, bottom to top, above the n strip's inner head
BELOW = ["b0", "b1", "b2", "b3", "b4", "ctap", "vss"]
ABOVE = ["term0", "term1", "term2", "term3", "term4", "a0", "a1", "a2", "a3", "a4"]
DIFFUSION, FINGER, FINGERS = 5.2, 60.0, 1
SWITCH_X, TAP_X, GATE_X = 2.0, 0.5, 8.3

# KIT RESISTANCE
# Nominal sheet resistance per square and resistance per cut, from the kit's
# resistor parameters.
SHEET = {"met3": 0.046, "met4": 0.046, "met5": 0.0275}
CUT = {"mcon": 9.3, "via": 4.5, "via2": 3.41, "via3": 3.41, "via4": 3.41}
CUT_SIZE = {"mcon": 0.17, "via": 0.15, "via2": 0.2, "via3": 0.2, "via4": 0.8}
METALS = ["met3", "met4", "met5"]
MESH = 1.0                  # um per cell of the resistance grid
MODEL_WIDTH = 100           # of the metal resistor in the generated netlist
M4_NARROW = 0.0125          # the kit's m4 narrowing per side at tt


def line_y(net, base):
    """Height of a band line in the tier whose n strips start at base."""
    bottom = base + STRIP
    if net in BELOW:
        return dv.snap(bottom + 0.7 + 0.6 * BELOW.index(net))
    return dv.snap(bottom + DIFFUSION + FINGER + 1.4 + 0.6 * ABOVE.index(net))


def column_x(index):
    return dv.snap(FIRST + index * PITCH)


def link_x(net):
    return dv.snap(CHANNEL + STEP * LINKS.index(net))


def dbu(box):
    return db.Box(*(int(round(value * 1000)) for value in (box.left, box.bottom, box.right, box.top)))


def region(*boxes):
    found = db.Region()
    for box in boxes:
        found.insert(dbu(box))
    return found.merged()


class Wiring:
    """A signal net above the strip heads: its upper metal, cuts, pin and head stacks."""

    def __init__(self, name):
        self.name = name
        self.metal = {layer: db.Region() for layer in METALS}
        self.cuts = {"via3": [], "via4": []}
        self.pin = None
        self.heads = []         # (leg, box of the via2 array on met3, ohms of mcon, via and via2)


# CUTS

def cuts(cell, name, box, pitch=None):
    """A centred array of square cuts inside box; returns their centres."""
    size = CUT_SIZE[name]
    space = (pitch or 2 * size) - size
    xs = dv.positions(box.left, box.right, size, space)
    ys = dv.positions(box.bottom, box.top, size, space)
    index = dv.layer(cell, name)
    for y in ys:
        for x in xs:
            cell.shapes(index).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    return [(x, y) for y in ys for x in xs]


def farm(cell, wiring, name, box):
    pitch = {"via3": 0.8, "via4": 1.6}[name]
    wiring.cuts[name] += cuts(cell, name, box, pitch)


# STRIPS

def head(cell, x, y0):
    """ROWS rows of licon across the head that starts at y0; returns the met1 pad and its mcon count."""
    rows = [dv.snap(y0 + 0.285 + 0.34 * row) for row in range(ROWS)]
    columns = dv.positions(x + 0.08, x + WIDTH - 0.08, dv.CONTACT, dv.LICON_SPACE)
    for cy in rows:
        for cx in columns:
            dv.centred(cell, "licon", cx, cy, dv.CONTACT)
    dv.rect(cell, "npc", x, rows[0] - 0.185, x + WIDTH, rows[-1] + 0.185)
    low, high = rows[0] - 0.175, rows[-1] + 0.175
    dv.rect(cell, "li", x, low, x + WIDTH, high)
    xs = dv.positions(x, x + WIDTH, dv.CONTACT, dv.MCON_SPACE)
    ys = dv.positions(low, high, dv.CONTACT, dv.MCON_SPACE)
    for cy in ys:
        for cx in xs:
            dv.centred(cell, "mcon", cx, cy, dv.CONTACT)
    edge = dv.CONTACT / 2 + dv.M1_MCON_END
    pad = db.DBox(xs[0] - edge, ys[0] - edge, xs[-1] + edge, ys[-1] + edge)
    dv.rect(cell, "met1", pad.left, pad.bottom, pad.right, pad.top)
    return pad, len(xs) * len(ys)


def strip(cell, x, y, marker=True):
    """A unit strip from (x, y) upwards; returns its lower and upper heads as (pad, mcon count)."""
    dv.rect(cell, "poly", x, y, x + WIDTH, y + STRIP)
    if marker:
        dv.rect(cell, "polyres", x, y + HEAD, x + WIDTH, y + HEAD + LENGTH)
    return head(cell, x, y), head(cell, x, dv.snap(y + STRIP - HEAD))


def stack(cell, pad, landing, mcons):
    """via and via2 arrays from a head's met1 pad up to met3 over landing; returns the stack's resistance."""
    vias = cuts(cell, "via", pad.enlarged(-0.085, -0.085), 0.32)
    dv.rect(cell, "met2", pad.left, pad.bottom, pad.right, pad.top)
    via2s = cuts(cell, "via2", landing, 0.4)
    return CUT["mcon"] / mcons + CUT["via"] / len(vias) + CUT["via2"] / len(via2s)


# SWITCH

def vertical_tap(cell, x0, x1, y0, y1, ends=None):
    """Substrate tap from x0 to x1 along y, contacted to a met1 column; ends limits the contacts."""
    dv.rect(cell, "tap", x0, y0, x1, y1)
    dv.rect(cell, "psdm", x0 - dv.IMPLANT, y0 - dv.IMPLANT, x1 + dv.IMPLANT, y1 + dv.IMPLANT)
    low, high = ends or (y0, y1)
    xc = dv.snap((x0 + x1) / 2)
    licons = dv.positions(low + 0.12, high - 0.12, dv.CONTACT, dv.LICON_SPACE)
    for cy in licons:
        dv.centred(cell, "licon", xc, cy, dv.CONTACT)
    li_low, li_high = licons[0] - dv.CONTACT / 2 - dv.LI_END, licons[-1] + dv.CONTACT / 2 + dv.LI_END
    dv.rect(cell, "li", xc - dv.CONTACT / 2, li_low, xc + dv.CONTACT / 2, li_high)
    mcons = dv.positions(li_low, li_high, dv.CONTACT, dv.MCON_SPACE)
    for cy in mcons:
        dv.centred(cell, "mcon", xc, cy, dv.CONTACT)
    return xc, mcons[0] - 0.145, mcons[-1] + 0.145


def switch(cell, xc, base, leg):
    """The unit switch of leg between the inner heads of one column, with its tap and links."""
    bottom = base + STRIP
    top = bottom + BAND
    a, b, term = f"a{leg}", f"b{leg}", f"term{leg}"
    strips = [a if index % 2 == 0 else b for index in range(FINGERS + 1)]
    group = dv.mos(cell, xc + SWITCH_X, bottom + DIFFUSION, "n", FINGER, 0.15, [term] * FINGERS, strips, dummies="poly")

    # drains up, sources down, each to a met1 plate on its head; the plates keep
    # the wide-metal spacing from the columns of the other net
    drains, sources = [c for c in group.columns if c[1] == a], [c for c in group.columns if c[1] == b]
    plate_low = max(c[3] for c in sources) + 0.55
    plate_high = min(c[2] for c in drains) - 0.55
    for x, _, low, _ in drains:
        dv.rect(cell, "met1", x - dv.M1_WIDTH / 2, low, x + dv.M1_WIDTH / 2, plate_low + 0.1)
    for x, _, _, high in sources:
        dv.rect(cell, "met1", x - dv.M1_WIDTH / 2, plate_high - 0.1, x + dv.M1_WIDTH / 2, high)
    a_left, a_right = drains[0][0] - dv.M1_WIDTH / 2, drains[-1][0] + dv.M1_WIDTH / 2
    b_left, b_right = sources[0][0] - dv.M1_WIDTH / 2, sources[-1][0] + dv.M1_WIDTH / 2
    dv.rect(cell, "met1", a_left, plate_low, a_right, top + 0.4)
    dv.rect(cell, "met1", b_left, bottom - 0.4, b_right, plate_high)
    dv.via1(cell, dv.snap((a_left + a_right) / 2), line_y(a, base))
    dv.via1(cell, dv.snap((b_left + b_right) / 2), line_y(b, base))

    # gate stub up to the highest term line, so that every unit's stub is alike
    gate_x = dv.snap(xc + GATE_X)
    head_y = dv.gate_tap(cell, group, term, gate_x)
    dv.vline(cell, "met1", gate_x, head_y - 0.16, line_y("term4", base) + 0.16, dv.M1_WIDTH)
    dv.via1(cell, gate_x, line_y(term, base))

    # body tap
    tap_x, _, tap_high = vertical_tap(cell, xc + TAP_X, xc + TAP_X + dv.TAP_HEIGHT, bottom + DIFFUSION,
                                            bottom + DIFFUSION + FINGER)
    vss = line_y("vss", base)
    dv.vline(cell, "met1", tap_x, vss - 0.16, tap_high, dv.M1_WIDTH)
    dv.via1(cell, tap_x, vss)


def plate(cell, xc, base, net):
    """A met1 plate joining both inner heads of a column, with a via to the band line of net."""
    bottom = base + STRIP
    dv.rect(cell, "met1", xc + 0.5, bottom - 0.4, xc + WIDTH - 0.5, bottom + BAND + 0.4)
    dv.via1(cell, dv.snap(xc + WIDTH / 2), line_y(net, base))


# TIERS

def island(xc):
    """rxp's met3 over a lower-tier p head, narrower than the head so that rxn's met3 passes beside it."""
    return db.DBox(xc + 2.5, CROSSING + 0.1, xc + 7.5, CROSSING + HEAD - 0.1)


def tier(cell, base, legs, rxp, rxn):
    """One row of units from height base with a dummy column at each end; registers the outer heads."""
    for index, leg in enumerate(legs):
        xc = column_x(index)
        (n_outer, n_count), _ = strip(cell, xc, base, marker=leg is not None)
        _, (p_outer, p_count) = strip(cell, xc, dv.snap(base + STRIP + BAND), marker=leg is not None)
        p_landing = island(xc) if base == LOWER_Y else p_outer
        for net, pad, count, landing in ((rxn, n_outer, n_count, n_outer), (rxp, p_outer, p_count, p_landing)):
            landing = landing.enlarged(-0.1, -0.1) & pad.enlarged(-0.1, -0.1)
            ohms = stack(cell, pad, landing, count)
            if leg is not None:
                net.heads.append((leg, landing, ohms))
        if leg == "base":
            plate(cell, xc, base, "ctap")
        elif leg is not None:
            switch(cell, xc, base, leg)

    # dummy columns, tied to the ring
    for xc, ring_x in ((DUMMY, RING), (dv.snap(LAST + PITCH), RIGHT - RING)):
        (n_outer, _), _ = strip(cell, xc, base, marker=False)
        _, (p_outer, _) = strip(cell, xc, dv.snap(base + STRIP + BAND), marker=False)
        plate(cell, xc, base, "vss")
        for pad in (n_outer, p_outer):
            dv.rect(cell, "met1", min(pad.left, ring_x), pad.bottom, max(pad.right, ring_x), pad.top)

    # band lines
    for net in BELOW + ABOVE:
        y = line_y(net, base)
        if net == "vss":
            dv.hline(cell, "met2", y, RING - 0.2, RIGHT - RING + 0.2, dv.TRACK)
            dv.via1(cell, RING, y)
            dv.via1(cell, RIGHT - RING, y)
            continue
        x = link_x(net)
        dv.hline(cell, "met2", y, x - 0.2, LAST + WIDTH + 0.3, dv.TRACK)
        dv.via2(cell, x, y)


def ring(cell):
    """Substrate tap ring on met1 around the cell."""
    for y in (RING, TOP - RING):
        dv.tap_strip(cell, RING - dv.TAP_HEIGHT / 2, RIGHT - RING + dv.TAP_HEIGHT / 2, y, "p", met1_width=0.8)
    for x in (RING, RIGHT - RING):
        vertical_tap(cell, x - dv.TAP_HEIGHT / 2, x + dv.TAP_HEIGHT / 2, RING, TOP - RING, ends=(RING + 0.6, TOP - RING - 0.6))
        dv.vline(cell, "met1", x, RING, TOP - RING, 0.8)


# UPPER METAL
# rxp owns met3 to met5 over the upper tier and rxn over the lower one, and
# each pin is the right edge of its own region. Between the tiers the two nets
# cross: rxp reaches the lower tier's p heads in met5 and met4, and rxn reaches
# the upper tier's n heads in met3 between rxp's islands. The regions overlap
# nowhere else, because met5 over met4 would put 0.07 fF/um2 across the line.

def upper_metal(cell, rxp, rxn):
    left, end = FIRST - 0.25, LAST + WIDTH + 0.25
    low, high = UPPER_Y + HEAD + 0.4, UPPER_Y + TIER + 0.2
    islands = [island(column_x(index)) for index in range(len(LOWER))]
    crossing = db.DBox(left, CROSSING - 0.8, end, CROSSING + HEAD + 0.45)
    boxes = {
        "rxp": {"met3": [db.DBox(left, low, RIGHT, high)] + islands,
                "met4": [db.DBox(left, low, RIGHT, high), crossing],
                "met5": [db.DBox(left, CROSSING - 0.8, RIGHT, high)]},
        "rxn": {"met3": [db.DBox(left, LOWER_Y, RIGHT, UPPER_Y + HEAD)],
                "met4": [db.DBox(left, LOWER_Y, RIGHT, CROSSING - 1.2)],
                "met5": [db.DBox(left, LOWER_Y, RIGHT, CROSSING - 2.4)]},
    }
    # via farms along the pin edge and along both head rows of each region
    farms = {
        "rxp": [db.DBox(end, low, RIGHT, high), db.DBox(left, high - 15, end, high), db.DBox(left, low, end, low + 15)],
        "rxn": [db.DBox(end, LOWER_Y, RIGHT, CROSSING - 2.4), db.DBox(left, LOWER_Y, end, LOWER_Y + 15),
                db.DBox(left, CROSSING - 15, end, CROSSING - 1.2)],
    }
    for wiring in (rxp, rxn):
        for layer in METALS:
            wiring.metal[layer] = region(*boxes[wiring.name][layer])
        top = wiring.metal["met5"].bbox().to_dtype(0.001)
        wiring.pin = db.DBox(RIGHT - 2.0, top.bottom, RIGHT, top.top)
    rxn.metal["met3"] -= region(*[box.enlarged(0.4, 0.4) for box in islands + [CTAP]])

    for wiring in (rxp, rxn):
        for box in farms[wiring.name]:
            three = dbu(box) & wiring.metal["met3"].bbox() & wiring.metal["met4"].bbox()
            four = dbu(box) & wiring.metal["met4"].bbox() & wiring.metal["met5"].bbox()
            farm(cell, wiring, "via3", three.to_dtype(0.001).enlarged(-0.1, -0.1))
            farm(cell, wiring, "via4", four.to_dtype(0.001).enlarged(-0.31, -0.31))
    farm(cell, rxp, "via4", crossing.enlarged(-0.31, -0.31))
    for box in islands:
        rxp.cuts["via3"] += cuts(cell, "via3", box.enlarged(-0.1, -0.1), 0.4)

    for wiring in (rxp, rxn):
        for layer in METALS:
            cell.shapes(dv.layer(cell, layer)).insert(wiring.metal[layer])


def ctap_pin(cell):
    """ctap runs along the gap between the tiers in met2 to a met3 pin on the right edge."""
    y = CTAP.center().y
    dv.hline(cell, "met2", y, link_x("ctap") - 0.2, RIGHT - 0.3, dv.TRACK)
    dv.via2(cell, link_x("ctap"), y)
    dv.via2(cell, RIGHT - 1.0, y)
    dv.rect(cell, "met3", CTAP.left, CTAP.bottom, CTAP.right, CTAP.top)


def channel(cell):
    """met3 verticals that join each link net's lines in both bands; term lines run on to the bottom edge."""
    for net in LINKS:
        x, upper, lower = link_x(net), line_y(net, UPPER_Y), line_y(net, LOWER_Y)
        dv.vline(cell, "met3", x, 0 if net.startswith("term") else lower - 0.2, upper + 0.2, 0.4)
    dv.via2(cell, link_x("ctap"), CTAP.center().y)


# WIRING RESISTANCE
# The series resistance from a pin to the strip heads is solved on a grid of
# the net's met3 to met5, with its via3 and via4 counted per grid cell and the
# outer 2 um of its met5 held at one potential along the whole right edge, so
# the line must land on the full height of the pin. Each conducting strip draws
# an equal share of the side current, which holds at the full code where the
# lowest resistance is set, and the head's own mcon, via and via2 stack is
# added in series. The poly contacts belong to the strip. The figure at the
# full code goes into the netlist; at code 0 the wiring is higher, which only
# raises the highest resistance.

def coverage(metal, origin, shape):
    found = np.zeros(shape)
    ys = origin[1] + MESH * np.arange(shape[0])
    xs = origin[0] + MESH * np.arange(shape[1])
    for polygon in metal.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox().to_dtype(0.001)
            over_x = np.clip(np.minimum(box.right, xs + MESH) - np.maximum(box.left, xs), 0, None) / MESH
            over_y = np.clip(np.minimum(box.top, ys + MESH) - np.maximum(box.bottom, ys), 0, None) / MESH
            found += np.outer(over_y, over_x)
    return np.clip(found, 0, 1)


def cell_index(value, origin, upper=False):
    """Grid index of a coordinate; upper rounds an end up to include its last cell."""
    place = (value - origin) / MESH
    return max(0, int(np.ceil(place - 1e-6) if upper else np.floor(place + 1e-6)))


def counts(points, origin, shape):
    found = np.zeros(shape)
    for x, y in points:
        found[min(cell_index(y, origin[1]), shape[0] - 1), min(cell_index(x, origin[0]), shape[1] - 1)] += 1
    return found


def solve(wiring, legs):
    """Pin-to-heads resistance when the strips of legs carry the side current, and the heads' own share."""
    box = wiring.metal["met5"].bbox() + wiring.metal["met3"].bbox() + wiring.metal["met4"].bbox()
    box = box.to_dtype(0.001)
    origin = (box.left, box.bottom)
    shape = (int(np.ceil(box.height() / MESH)), int(np.ceil(box.width() / MESH)))
    cover = np.stack([coverage(wiring.metal[layer], origin, shape) for layer in METALS])
    sheet = np.array([SHEET[layer] for layer in METALS])[:, None, None]
    pair_x = cover[:, :, 1:] + cover[:, :, :-1]
    pair_y = cover[:, 1:, :] + cover[:, :-1, :]
    across = np.divide(2 * cover[:, :, 1:] * cover[:, :, :-1], sheet * pair_x, out=np.zeros_like(pair_x), where=pair_x > 0)
    along = np.divide(2 * cover[:, 1:, :] * cover[:, :-1, :], sheet * pair_y, out=np.zeros_like(pair_y), where=pair_y > 0)
    through = np.stack([counts(wiring.cuts[name], origin, shape) / CUT[name] for name in ("via3", "via4")])

    fixed = np.zeros(cover.shape, bool)
    pin = wiring.pin
    low, high = cell_index(pin.bottom, origin[1]), cell_index(pin.top, origin[1], upper=True)
    fixed[2, low:high, cell_index(pin.left, origin[0]):] = True
    free = (cover > 0) & ~fixed
    diagonal = np.zeros(cover.shape)
    diagonal[:, :, 1:] += across
    diagonal[:, :, :-1] += across
    diagonal[:, 1:, :] += along
    diagonal[:, :-1, :] += along
    diagonal[1:] += through
    diagonal[:-1] += through

    def apply(u):
        out = diagonal * u
        out[:, :, 1:] -= across * u[:, :, :-1]
        out[:, :, :-1] -= across * u[:, :, 1:]
        out[:, 1:, :] -= along * u[:, :-1, :]
        out[:, :-1, :] -= along * u[:, 1:, :]
        out[1:] -= through * u[:-1]
        out[:-1] -= through * u[1:]
        return np.where(free, out, 0)

    # one ampere drawn from met3 under the via2 arrays of the conducting heads
    heads = [(landing, ohms) for leg, landing, ohms in wiring.heads if leg in legs]
    load = np.zeros(cover.shape)
    for landing, _ in heads:
        area = coverage(region(landing), origin, shape) * cover[0]
        load[0] += area / area.sum() / len(heads)
    load = np.where(free, load, 0)

    # conjugate gradients with a Jacobi preconditioner
    scale = np.where(free, 1 / np.where(diagonal > 0, diagonal, 1), 0)
    potential = np.zeros(cover.shape)
    residual = load.copy()
    step = scale * residual
    product = np.sum(residual * step)
    limit = 1e-9 * np.sqrt(np.sum(load ** 2))
    for _ in range(20000):
        image = apply(step)
        alpha = product / np.sum(step * image)
        potential += alpha * step
        residual -= alpha * image
        if np.sqrt(np.sum(residual ** 2)) < limit:
            break
        guess = scale * residual
        following = np.sum(residual * guess)
        step = guess + following / product * step
        product = following
    else:
        raise RuntimeError(f"wiring of {wiring.name} did not converge")
    own = sum(ohms for _, ohms in heads) / len(heads) ** 2
    return float(np.sum(load * potential)), own


def wiring_netlist(path):
    """Write one kit m4 resistor per side of the computed pin wiring resistance."""
    lines = ["* Generated by layout/receiver.py from the drawn rx_term; do not edit.",
             ".subckt rx_term_wiring rxp_pin rxn_pin rxp rxn"]
    for side, (name, ohms) in zip("pn", WIRING.items()):
        length = ohms * (MODEL_WIDTH - 2 * M4_NARROW) / SHEET["met4"]
        lines.append(f"R{side} {name}_pin {name} sky130_fd_pr__res_generic_m4 w={MODEL_WIDTH} l={length:.4f}")
    lines.append(".ends rx_term_wiring")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def draw(layout):
    cell = layout.create_cell("rx_term")
    rxp, rxn = Wiring("rxp"), Wiring("rxn")
    tier(cell, UPPER_Y, UPPER, rxp, rxn)
    tier(cell, LOWER_Y, LOWER, rxp, rxn)
    channel(cell)
    ring(cell)
    upper_metal(cell, rxp, rxn)
    ctap_pin(cell)

    # PORTS
    for wiring in (rxp, rxn):
        dv.label(cell, "met5", wiring.name, RIGHT - 1.0, wiring.pin.center().y)
    dv.label(cell, "met3", "ctap", RIGHT - 0.5, CTAP.center().y)
    for net in ("term4", "term3", "term2", "term1", "term0"):
        dv.label(cell, "met3", net, link_x(net), 0.3)
    dv.label(cell, "met1", "vss", RING, TOP / 2)
    dv.rect(cell, "boundary", 0, 0, RIGHT, TOP)

    dv.merge_layers(cell)

    # SERIES WIRING
    # The solve takes seconds, and rx_top draws this cell again, so it runs once.
    for wiring in (rxp, rxn):
        if wiring.name in WIRING:
            continue
        grid, own = solve(wiring, {"base", 0, 1, 2, 3, 4})
        WIRING[wiring.name] = grid + own
        low_code = sum(solve(wiring, {"base"}))
        print(f"rx_term {wiring.name} wiring: {1e3 * (grid + own):.2f} mOhm with every leg on "
              f"({1e3 * grid:.2f} in met3 to met5, {1e3 * own:.2f} in head stacks), {1e3 * low_code:.2f} mOhm at code 0")
    return cell
