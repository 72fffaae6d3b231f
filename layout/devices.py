import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "rpm": (86, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

MODELS = {
    ("n", False): "sky130_fd_pr__nfet_01v8",
    ("n", True): "sky130_fd_pr__nfet_01v8_lvt",
    ("p", False): "sky130_fd_pr__pfet_01v8",
    ("p", True): "sky130_fd_pr__pfet_01v8_lvt",
}

# RULES
CONTACT = 0.17             # licon and mcon
LICON_SPACE = 0.17
MCON_SPACE = 0.19
VIA = 0.15
VIA_SPACE = 0.17
VIA2 = 0.2
VIA2_SPACE = 0.2
DIFF_ENCLOSURE = 0.06      # diffusion around licon, the larger of licon.5a and 5c
GATE_SPACE = 0.055         # licon.11
END_STRIP = 0.29           # outer source or drain, diffusion edge to gate
STRIP = 0.29               # between two gates
ENDCAP = 0.13              # poly.8
POLY_SPACE = 0.21
HEAD_OFFSET = 0.30         # diffusion edge to gate licon, above licon.9 + psdm.5a
HEAD_POLY = 0.09           # poly around the gate licon along the finger
LI_END = 0.08              # li.5
M1_WIDTH = 0.26            # source and drain columns, wide enough for via1
M1_MCON_END = 0.06
IMPLANT = 0.125
WELL = 0.18
LVTN = 0.18
TAP_HEIGHT = 0.41          # licon plus licon.7 on both sides
TRACK = 0.3                # met2 track, wide enough for via2
M3_WIDTH = 0.34


def snap(value):
    return round(value / GRID) * GRID


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(cell, name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def centred(cell, name, x, y, width, height=None):
    height = width if height is None else height
    rect(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, metal, text, x, y):
    cell.shapes(cell.layout().layer(*LABELS[metal])).insert(db.DText(text, x, y))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def positions(start, stop, size, space):
    """Centres of as many cuts as fit between start and stop, the group centred."""
    count = max(1, int((stop - start - size) / (size + space) + 1e-9) + 1)
    first = snap((start + stop) / 2 - (count - 1) * (size + space) / 2)
    return [snap(first + index * (size + space)) for index in range(count)]


# CONTACTS AND VIAS

def mcon(cell, x, y):
    """mcon with its met1 pad, on li that the caller draws."""
    centred(cell, "mcon", x, y, CONTACT)
    centred(cell, "met1", x, y, M1_WIDTH, 0.32)


def via1(cell, x, y):
    centred(cell, "via", x, y, VIA)
    centred(cell, "met1", x, y, M1_WIDTH, 0.32)
    centred(cell, "met2", x, y, 0.32, M1_WIDTH)


def via2(cell, x, y):
    centred(cell, "via2", x, y, VIA2)
    centred(cell, "met2", x, y, 0.37, 0.37)
    centred(cell, "met3", x, y, M3_WIDTH, M3_WIDTH)


def stack(cell, x, y, bottom, top):
    """Via stack between two of li, met1, met2 and met3, with pads that meet every enclosure and area rule."""
    order = ["li", "met1", "met2", "met3"]
    low, high = order.index(bottom), order.index(top)
    if low <= 0 < high:
        centred(cell, "li", x, y, CONTACT, 0.35)
        centred(cell, "mcon", x, y, CONTACT)
        centred(cell, "met1", x, y, 0.29, 0.29)
    if low <= 1 < high:
        via1(cell, x, y)
        centred(cell, "met1", x, y, 0.32, 0.32)
    if low <= 2 < high:
        via2(cell, x, y)
        centred(cell, "met3", x, y, 0.49, 0.49)


def hline(cell, name, y, x0, x1, width):
    rect(cell, name, x0, y - width / 2, x1, y + width / 2)


def vline(cell, name, x, y0, y1, width):
    rect(cell, name, x - width / 2, y0, x + width / 2, y1)


# TRANSISTORS

class Group:
    """Where a drawn row of fingers can be reached: columns per net and gate heads."""

    def __init__(self, polarity, box):
        self.polarity = polarity
        self.box = box                  # the diffusion
        self.columns = []               # (x, net, bottom, top) of every contacted strip's met1
        self.heads = []                 # (x, net, side, y of the licon centre)
        self.buses = {}                 # (net, side): li box of the gate heads
        self.bars = []                  # (net, side, left, right, bottom, top) of a dummy's tie in met1
        self.bare = set()               # x of strips contacted in li only, whose column spans licon centres

    def xs(self, net):
        return [x for x, name, *_ in self.columns if name == net]

    def column(self, x):
        return next(column for column in self.columns if abs(column[0] - x) < 1e-6)


def mos(cell, x, y, polarity, w, l, gates, strips, lvt=False, sides=None, exits=None, dummies=True, wide=None, end=END_STRIP,
        split=(), li_only=None):
    """Fingers left to right from the diffusion's lower left corner (x, y); w is per finger.

    gates names each finger's gate net and strips the nets between and around them. sides gives a gate net's
    head side ("top" or "bottom", default top), exits a strip net's side, where a dummy beside it is tied (default
    bottom). A dummy's gate and both diffusions are on the strip net next to it, so LVS drops it. dummies="poly"
    draws the end gates on field oxide instead, which keeps dummy junctions off the nets beside them. wide maps
    strip indices to widths of their own; end is the width of the outer strips. Gate nets in split keep one li head
    per finger instead of a common bus, for fingers of one net that have other gates between them.

    Strip nets in li_only get li but no met1, which keeps their coupling down; exit_column lands them from their
    end contact. A net mapped to (side, length) is contacted only within length of that diffusion edge.
    """
    sides, exits, wide = sides or {}, exits or {}, wide or {}
    assert len(strips) == len(gates) + 1
    fingers = [(net, False) for net in gates]
    nets = list(strips)
    if dummies is True:
        fingers = [(strips[0], True)] + fingers + [(strips[-1], True)]
        nets = [strips[0]] + nets + [strips[-1]]
    side_of = [exits.get(net, "bottom") if dummy else sides.get(net, "top") for net, dummy in fingers]
    head = max(l, 0.27)
    apart = snap(max(STRIP, head + POLY_SPACE - l + 0.01))

    # strip widths and gate positions
    widths = []
    for index in range(len(nets)):
        if index in (0, len(nets) - 1):
            widths.append(end)
            continue
        left, right = fingers[index - 1], fingers[index]
        merged = left[0] == right[0] and side_of[index - 1] == side_of[index] and not left[1] and not right[1]
        inner = index - 1 if dummies is True else index
        separate = side_of[index - 1] == side_of[index] and not merged
        widths.append(wide.get(inner, apart if separate else STRIP))
    cursor, centres, gate_x = x, [], []
    for index, width in enumerate(widths):
        if index == 0:
            centres.append(snap(cursor + DIFF_ENCLOSURE + CONTACT / 2))
        elif index == len(widths) - 1:
            centres.append(snap(cursor + width - DIFF_ENCLOSURE - CONTACT / 2))
        else:
            centres.append(snap(cursor + width / 2))
        cursor = snap(cursor + width)
        if index < len(fingers):
            gate_x.append(snap(cursor + l / 2))
            cursor = snap(cursor + l)
    x1 = cursor
    top = snap(y + w)
    group = Group(polarity, db.DBox(x, y, x1, top))

    # diffusion, implant, threshold
    rect(cell, "diff", x, y, x1, top)
    rect(cell, "nsdm" if polarity == "n" else "psdm", x - IMPLANT, y - IMPLANT, x1 + IMPLANT, top + IMPLANT)
    if lvt:
        rect(cell, "lvtn", x - LVTN, y - LVTN, x1 + LVTN, top + LVTN)

    # field poly in place of dummy transistors
    if dummies == "poly":
        for left in (snap(x - 0.08 - l), snap(x1 + 0.08)):
            rect(cell, "poly", left, y - ENDCAP, left + l, top + ENDCAP)

    # contacted strips
    licons = positions(y + DIFF_ENCLOSURE, top - DIFF_ENCLOSURE, CONTACT, LICON_SPACE)
    low, high = licons[0] - CONTACT / 2, licons[-1] + CONTACT / 2
    mcons = positions(low, high, CONTACT, MCON_SPACE)
    li_low, li_high = low - LI_END, high + LI_END
    if li_high - li_low < 0.35:
        li_low, li_high = snap((low + high) / 2 - 0.175), snap((low + high) / 2 + 0.175)
    m1_low, m1_high = mcons[0] - CONTACT / 2 - M1_MCON_END, mcons[-1] + CONTACT / 2 + M1_MCON_END
    if m1_high - m1_low < 0.33:
        m1_low, m1_high = snap((m1_low + m1_high) / 2 - 0.165), snap((m1_low + m1_high) / 2 + 0.165)
    li_only = li_only or {}
    for index, (centre, net) in enumerate(zip(centres, nets)):
        if net in li_only:
            reach = li_only[net]
            ys = licons
            if reach:
                side, length = reach
                ys = [cy for cy in licons if (top - cy if side == "top" else cy - y) < length]
            for cy in ys:
                centred(cell, "licon", centre, cy, CONTACT)
            span = max(ys[-1] - ys[0] + CONTACT + 2 * LI_END, 0.35)
            middle = (ys[0] + ys[-1]) / 2
            rect(cell, "li", centre - CONTACT / 2, snap(middle - span / 2), centre + CONTACT / 2, snap(middle + span / 2))
            if not (dummies is True and index in (0, len(nets) - 1)):
                group.columns.append((centre, net, ys[0], ys[-1]))
                group.bare.add(centre)
            continue
        for cy in licons:
            centred(cell, "licon", centre, cy, CONTACT)
        rect(cell, "li", centre - CONTACT / 2, li_low, centre + CONTACT / 2, li_high)
        for cy in mcons:
            centred(cell, "mcon", centre, cy, CONTACT)
        rect(cell, "met1", centre - M1_WIDTH / 2, m1_low, centre + M1_WIDTH / 2, m1_high)
        outer = dummies is True and index in (0, len(nets) - 1)
        if not outer:
            group.columns.append((centre, net, m1_low, m1_high))

    # gates and heads
    head_low = snap(top + HEAD_OFFSET - HEAD_POLY)
    head_high = snap(top + HEAD_OFFSET + CONTACT + HEAD_POLY)
    heads = {"top": (head_low, head_high), "bottom": (snap(y - (head_high - top)), snap(y - (head_low - top)))}
    npc = {}
    for index, ((net, dummy), gx, side) in enumerate(zip(fingers, gate_x, side_of)):
        hy0, hy1 = heads[side]
        licon_y = snap((hy0 + hy1) / 2)
        rect(cell, "poly", gx - l / 2, min(y - ENDCAP, hy0), gx + l / 2, max(top + ENDCAP, hy1))
        rect(cell, "poly", gx - head / 2, hy0, gx + head / 2, hy1)
        centred(cell, "licon", gx, licon_y, CONTACT)
        rect(cell, "li", gx - CONTACT / 2, hy0, gx + CONTACT / 2, hy1)
        low_x, high_x = npc.get(side, (gx, gx))
        npc[side] = (min(low_x, gx), max(high_x, gx))
        if dummy:
            # tie the dummy gate to both diffusions beside it
            outer, inner = (centres[0], centres[1]) if index == 0 else (centres[-1], centres[-2])
            mcon(cell, gx, licon_y)
            bar_low, bar_high = licon_y - 0.16, licon_y + 0.16
            rect(cell, "met1", min(outer, inner) - M1_WIDTH / 2, bar_low, max(outer, inner) + M1_WIDTH / 2, bar_high)
            group.bars.append((net, side, min(outer, inner) - M1_WIDTH / 2, max(outer, inner) + M1_WIDTH / 2, bar_low, bar_high))
            for cx in (outer, inner):
                rect(cell, "met1", cx - M1_WIDTH / 2, min(m1_low, bar_low), cx + M1_WIDTH / 2, max(m1_high, bar_high))
            continue
        group.heads.append((gx, net, side, licon_y))
        key = (net, side, gx) if net in split else (net, side)
        bus = group.buses.get(key)
        box = db.DBox(gx - CONTACT / 2, hy0, gx + CONTACT / 2, hy1)
        group.buses[key] = box if bus is None else bus + box
    for (net, side, *_), box in group.buses.items():
        rect(cell, "li", box.left, box.bottom, box.right, box.top)
        others = [gx for gx, name, where, _ in group.heads if where == side and name != net]
        assert not any(box.left < gx < box.right for gx in others), f"gate bus of {net} crosses another gate head"

    # poly straps over neighbouring heads of one net
    for index in range(len(fingers) - 1):
        (left, left_dummy), (right, right_dummy) = fingers[index], fingers[index + 1]
        if left == right and not left_dummy and not right_dummy and side_of[index] == side_of[index + 1]:
            hy0, hy1 = heads[side_of[index]]
            rect(cell, "poly", gate_x[index] - l / 2, hy0, gate_x[index + 1] + l / 2, hy1)

    for side, (low_x, high_x) in npc.items():
        hy0, hy1 = heads[side]
        licon_y = (hy0 + hy1) / 2
        rect(cell, "npc", low_x - CONTACT / 2 - 0.1, licon_y - CONTACT / 2 - 0.1, high_x + CONTACT / 2 + 0.1, licon_y + CONTACT / 2 + 0.1)

    group.gate_x = [gx for gx, (net, dummy) in zip(gate_x, fingers) if not dummy]
    return group


def exit_column(cell, group, x, y, via=True):
    """Run the met1 column at x to height y and land it on met2 there."""
    cx, net, low, high = group.column(x)
    if cx in group.bare:
        end = high if y > high else low
        mcon(cell, cx, end)
        rect(cell, "met1", cx - M1_WIDTH / 2, min(end, y) - 0.16, cx + M1_WIDTH / 2, max(end, y) + 0.16)
        if via:
            via1(cell, cx, y)
        return
    rect(cell, "met1", cx - M1_WIDTH / 2, min(low, y - 0.16), cx + M1_WIDTH / 2, max(high, y + 0.16))
    if via:
        via1(cell, cx, y)


def exit_net(cell, group, net, y, via=True):
    for cx in group.xs(net):
        exit_column(cell, group, cx, y, via)


def gate_tap(cell, group, net, x, y=None, side=None, via=True):
    """mcon on the gate bus of net at x, the li run out to x if needed, and met1 to a via1 at height y."""
    heads = [head for head in group.heads if head[1] == net and (side is None or head[2] == side)]
    licon_y = heads[0][3]
    nearest = min((head[0] for head in heads), key=lambda hx: abs(hx - x))
    if abs(nearest - x) > 1e-6:
        half = CONTACT / 2 + HEAD_POLY
        rect(cell, "li", min(nearest, x) - CONTACT / 2, licon_y - half, max(nearest, x) + CONTACT / 2, licon_y + half)
    mcon(cell, x, licon_y)
    if y is not None:
        join(cell, x, licon_y, y)
        if via:
            via1(cell, x, y)
    return licon_y


def join(cell, x, y0, y1, width=M1_WIDTH):
    """Vertical met1 between two heights, ending as a via1 landing would."""
    rect(cell, "met1", x - width / 2, min(y0, y1) - 0.16, x + width / 2, max(y0, y1) + 0.16)


def track(cell, y, xs, name="met2"):
    """Horizontal met2 through every x, reaching past the outer vias."""
    hline(cell, name, y, min(xs) - 0.16, max(xs) + 0.16, TRACK)


# CHANNELS

class Channel:
    """Horizontal met2 tracks between two rows, each net on one track, reached by met1 from below and above.

    A pin below and a pin above that are closer than a met1 pitch must be on different nets or else the lower
    one's track must lie lower, and the tracks are assigned in that order.
    """
    PITCH = 0.5
    CLEAR = 0.4             # met1 centre to centre, for 0.26 wide lines

    def __init__(self, cell, first, count):
        self.cell, self.first, self.count = cell, first, count
        self.pins = []          # (net, x, side, draw)
        self.ends = {}          # net: x that its track must reach
        self.blocks = []        # (net, x) of met1 lines that cross without a via
        self.obstacles = []     # (net, x, side, bar) of a row's met1 that reaches no track
        self.y = {}
        self.prefer = {}        # net: lowest track to try first

    @property
    def last(self):
        return self.first + (self.count - 1) * self.PITCH

    def side(self, group):
        return "bottom" if group.box.top < self.first else "top"

    def column(self, group, x):
        net = group.column(x)[1]
        self.pins.append((net, x, self.side(group), lambda y: exit_column(self.cell, group, x, y, via=False)))

    def columns(self, group, net):
        for x in group.xs(net):
            self.column(group, x)

    def gate(self, group, net, x):
        self.pins.append((net, x, self.side(group), lambda y: gate_tap(self.cell, group, net, x, y, via=False)))

    def line(self, net, x):
        """A met1 line that the caller draws across the channel; it gets a via1 on its net's track."""
        self.pins.append((net, x, "line", lambda y: None))

    def block(self, net, x):
        """A met1 line of the caller's that crosses the channel with no via."""
        self.blocks.append((net, x))

    def pin(self, net, x, side, draw):
        """A pin whose met1 the caller draws up or down to the track height it is given."""
        self.pins.append((net, x, side, draw))

    def up(self, net, x):
        """via2 to a met3 line that the caller draws."""
        self.pins.append((net, x, "via2", lambda y: via2(self.cell, x, y)))

    def bars(self, group):
        """Keep the tracks of nets that pass a dummy's tie clear of it."""
        for net, side, *bar in group.bars:
            if (side == "top") == (self.side(group) == "bottom"):
                for x in (bar[0] + M1_WIDTH / 2, bar[1] - M1_WIDTH / 2):
                    self.obstacles.append((net, x, self.side(group), bar))

    def reach(self, net, x):
        self.ends.setdefault(net, []).append(x)

    def route(self):
        spans = {}
        for net, x, *_ in self.pins:
            spans.setdefault(net, []).append(x)
        for net, xs in self.ends.items():
            spans.setdefault(net, []).extend(xs)
        below = {net: set() for net in spans}
        metal1 = [pin for pin in self.pins if pin[2] != "via2"] + [(net, x, "line", None) for net, x in self.blocks]
        metal1 += [(net, x, side, "obstacle") for net, x, side, _ in self.obstacles]
        for net, x, side, draw in metal1:
            for other, ox, other_side, other_draw in metal1:
                if other == net or abs(x - ox) >= self.CLEAR - 1e-6:
                    continue
                if "obstacle" in (draw, other_draw) and side == other_side:
                    continue
                assert "line" not in (side, other_side) and side != other_side, \
                    f"{net} at {x:.3f} and {other} at {ox:.3f} are too close ({side}, {other_side})"
                if side == "bottom" and other_side == "top":
                    assert net in below and other in below, f"{net} or {other} has no track to order"
                    below[other].add(net)
        stacks = [pin for pin in self.pins if pin[2] == "via2"]
        assert not any(one[0] != other[0] and abs(one[1] - other[1]) < 0.7 for one in stacks for other in stacks)
        tracks, left = {}, dict(below)
        while left:
            ready = sorted((net for net, under in left.items() if not under - tracks.keys()), key=lambda n: min(spans[n]))
            assert ready, f"tracks in a cycle: {sorted(left)}"
            for net in ready:
                track = max([tracks[n] + 1 for n in below[net]] + [self.prefer.get(net, 0)])
                while any(tracks[other] == track and self._overlap(spans[net], spans[other]) for other in tracks):
                    track += 1
                tracks[net] = track
                del left[net]
        assert max(tracks.values()) < self.count, f"{max(tracks.values()) + 1} tracks needed, {self.count} given"
        self.y = {net: snap(self.first + track * self.PITCH) for net, track in tracks.items()}
        for net, xs in spans.items():
            hline(self.cell, "met2", self.y[net], min(xs) - 0.19, max(xs) + 0.19, TRACK)
        landed = {}
        for net, x, side, draw in sorted(self.pins, key=lambda pin: pin[1]):
            y = self.y[net]
            draw(y)
            if side == "via2":
                continue
            near = [other for other in landed.get(net, []) if abs(other - x) < self.CLEAR]
            for other in near:
                rect(self.cell, "met1", other, y - 0.16, x, y + 0.16)
            if not any(abs(other - x) < VIA + VIA_SPACE + 0.01 for other in near):
                via1(self.cell, x, y)
                landed.setdefault(net, []).append(x)

        # a pin from the far row that passes a dummy's tie of its own net is joined to it
        for net, x, side, draw in self.pins:
            for other, ox, other_side, (left, right, low, high) in self.obstacles:
                if other == net and side in ("bottom", "top") and side != other_side and abs(x - ox) < self.CLEAR:
                    y = self.y[net]
                    rect(self.cell, "met1", min(x - M1_WIDTH / 2, left), min(y - 0.16, low),
                         max(x + M1_WIDTH / 2, right), max(y + 0.16, high))
        return self.y

    @staticmethod
    def _overlap(one, other):
        return min(one) - 0.19 < max(other) + 0.19 + 0.2 and min(other) - 0.19 < max(one) + 0.19 + 0.2


# TAPS

def tap_strip(cell, x0, x1, yc, polarity, met1_width=0.48, metal=True):
    """Horizontal substrate (p) or n-well (n) tap, contacted to a met1 rail of its own width.

    With metal=False it stops at li, so met1 can cross it; the caller ties the li to its rail.
    """
    rect(cell, "tap", x0, yc - TAP_HEIGHT / 2, x1, yc + TAP_HEIGHT / 2)
    rect(cell, "psdm" if polarity == "p" else "nsdm", x0 - IMPLANT, yc - TAP_HEIGHT / 2 - IMPLANT,
         x1 + IMPLANT, yc + TAP_HEIGHT / 2 + IMPLANT)
    for cx in positions(x0 + 0.12, x1 - 0.12, CONTACT, LICON_SPACE):
        centred(cell, "licon", cx, yc, CONTACT)
    rect(cell, "li", x0, yc - CONTACT / 2 - LI_END, x1, yc + CONTACT / 2 + LI_END)
    if not metal:
        return
    for cx in positions(x0 + 0.06, x1 - 0.06, CONTACT, MCON_SPACE):
        centred(cell, "mcon", cx, yc, CONTACT)
    rect(cell, "met1", x0, yc - met1_width / 2, x1, yc + met1_width / 2)


# RESISTORS

def res_generic_po(cell, x, y, w, l, contacts=True):
    """Poly resistor along y from (x, y), the lower left corner of its body; returns the two met1 head centres."""
    head = 0.2 + CONTACT + 0.2
    rect(cell, "poly", x, y - head, x + w, y + l + head)
    rect(cell, "polyres", x, y, x + w, y + l)
    return _heads(cell, x, w, [(y - head, y), (y + l, y + l + head)], contacts)


def _heads(cell, x, w, spans, contacts):
    ends = []
    for low, high in spans:
        cy = snap((low + high) / 2)
        xs = positions(x + 0.08, x + w - 0.08, CONTACT, LICON_SPACE)
        for cx in xs:
            centred(cell, "licon", cx, cy, CONTACT)
        rect(cell, "npc", min(x, xs[0] - 0.185), cy - 0.185, max(x + w, xs[-1] + 0.185), cy + 0.185)
        li_x0, li_x1 = min(x, xs[0] - CONTACT / 2 - LI_END), max(x + w, xs[-1] + CONTACT / 2 + LI_END)
        rect(cell, "li", li_x0, cy - 0.175, li_x1, cy + 0.175)
        if contacts:
            mx = positions(li_x0, li_x1, CONTACT, MCON_SPACE)
            for cx in mx:
                centred(cell, "mcon", cx, cy, CONTACT)
            rect(cell, "met1", mx[0] - CONTACT / 2 - M1_MCON_END, cy - 0.145, mx[-1] + CONTACT / 2 + M1_MCON_END, cy + 0.145)
        ends.append((snap(x + w / 2), cy))
    return ends


def res_high_po(cell, x, y, w, l):
    """P+ poly resistor (Magic's xhrpoly) along y; the 66/13 marker spans l, and each head is 2 um of slotted contact."""
    head = 2.08
    rect(cell, "poly", x, y - head, x + w, y + l + head)
    rect(cell, "polyres", x, y, x + w, y + l)
    grown = db.DBox(x, y - head, x + w, y + l + head)
    rect(cell, "psdm", grown.left - 0.11, grown.bottom - 0.11, grown.right + 0.11, grown.top + 0.11)
    rect(cell, "npc", grown.left - 0.095, grown.bottom - 0.095, grown.right + 0.095, grown.top + 0.095)
    rpm = grown.enlarged(0.2, 0.2)
    if rpm.width() < 1.27:
        rpm = db.DBox(rpm.center().x - 0.635, rpm.bottom, rpm.center().x + 0.635, rpm.top)
    rect(cell, "rpm", rpm.left, rpm.bottom, rpm.right, rpm.top)
    ends = []
    for slot_low, slot_high in ((snap(y - head + 0.08), y), (snap(y + l), snap(y + l + head - 0.08))):
        for cx in positions(x + 0.08, x + w - 0.08, 0.19, 0.52):
            rect(cell, "licon", cx - 0.095, slot_low, cx + 0.095, slot_high)
        rect(cell, "li", x, slot_low - 0.08, x + w, slot_high + 0.08)
        mys = positions(slot_low, slot_high, CONTACT, MCON_SPACE)
        mxs = positions(x, x + w, CONTACT, MCON_SPACE)
        for my in mys:
            for mx in mxs:
                centred(cell, "mcon", mx, my, CONTACT)
        rect(cell, "met1", mxs[0] - CONTACT / 2 - 0.03, mys[0] - CONTACT / 2 - M1_MCON_END,
             mxs[-1] + CONTACT / 2 + 0.03, mys[-1] + CONTACT / 2 + M1_MCON_END)
        ends.append((snap(x + w / 2), snap((slot_low + slot_high) / 2)))
    return ends


# CLEAN-UP

def merge_layers(cell, gaps=None):
    """Merge each implant, well and marker layer, closing gaps under its own spacing rule."""
    gaps = gaps or {"nsdm": 0.38, "psdm": 0.38, "npc": 0.27, "lvtn": 0.38, "nwell": 1.27, "rpm": 0.84}
    layout = cell.layout()
    for name, gap in gaps.items():
        index = layer(cell, name)
        region = db.Region(cell.begin_shapes_rec(index))
        if region.is_empty():
            continue
        half = int(round(gap / 2 / layout.dbu)) - 1
        region = region.sized(half).sized(-half).merged()
        for below in [cell.cell_index(), *cell.called_cells()]:
            layout.cell(below).shapes(index).clear()
        cell.shapes(index).insert(region)
