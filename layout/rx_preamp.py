import devices as dv

# FLOORPLAN
# The input pair is two rows of 16 fingers, AABB over BBAA, with the lower row
# one finger pitch to the right, so both devices share one centroid. A is XMp
# (gate gp, drain outn) and B is XMn (gate gn, drain outp). Both rows turn their
# gates outwards and their drains into the channel between them, which holds
# nothing but outp and outn. The tail sits above the pair, the input switches at
# the left edge, and the loads on the right edge under the output tracks.
WIDTH = 26.7
VSS_TAP = 0.71              # substrate tap centre, with its implant 0.38 inside the edge
SWITCHES = 1.2              # left edge of the switch rows
STRAPS = {"gp": 3.4, "tail": 3.9, "gn": 4.4}
VDD_LINE = 4.9              # met1 from the well tap under the pair to the top rail
PAIR = 5.4                  # left edge of the upper pair row
TAIL = 1.6                  # left edge of the tail row
LOADS = 20.8                # left edge of the first dummy load, its 1.27 um marker 0.4 from the pair's poly
LOAD_GAP = 0.48             # resistor poly spacing
LOAD_W, LOAD_L = 1.41, 9.6  # the kit's characterised 1.41 um width
DUMMY_W = 0.35              # the narrowest characterised width keeps the dummies inside the cell
LOAD_Y = 3.6                # lower end of each load's body, its head clear of the rail
FINGER = 7.5
STRIP = 0.3                 # pair strips, so a gate tap clears the columns on both sides
MARGIN = 0.35
OUTPUTS = 1.5               # output tracks either side of the axis past the pair
CAL_SHORT_X, CAL_SHORTB_X = 0.25, 0.75
PBIAS_X = 3.0               # met3 down the left side, clear of the input lines
UPPER = ["gp", "gp", "gn", "gn"] * 4
LOWER = ["gn", "gn", "gp", "gp"] * 4

# Drain strips are contacted in li over the half next to the channel, because
# full contacts add about 3 fF to each output. The uncontacted diffusion drops
# about 12 mV at the far end of a finger, against a pair margin of 230 mV or more.
DRAIN_CONTACTS = 3.75

# bottom to top
LOW_TRACKS = 1.4            # gate and tail tracks under the lower pair row
P2_BOTTOM = 2.75
WELL_TAP = dv.snap(P2_BOTTOM - 0.9)
P2_TOP = dv.snap(P2_BOTTOM + FINGER)
MIDDLE = dv.snap(P2_TOP + MARGIN)
AXIS = dv.snap(MIDDLE + 0.5)
P1_BOTTOM = dv.snap(MIDDLE + 1.0 + MARGIN)
P1_TOP = dv.snap(P1_BOTTOM + FINGER)
HIGH_TRACKS = dv.snap(P1_TOP + MARGIN)
TAIL_BOTTOM = dv.snap(HIGH_TRACKS + 1.0 + MARGIN)
VDD_TAP = dv.snap(TAIL_BOTTOM + 5.05)
TOP = dv.snap(VDD_TAP + 1.7)


def pair_row(cell, x, y, gates, drains, side):
    strips = ["tail"] + [net for drain in drains for net in (drain, "tail")]
    channel = "bottom" if side == "top" else "top"
    contacts = {"tail": None, "outp": (channel, DRAIN_CONTACTS), "outn": (channel, DRAIN_CONTACTS)}
    return dv.mos(cell, x, y, "p", FINGER, 0.5, gates, strips, lvt=True, sides={"gp": side, "gn": side},
                  dummies="poly", wide={index: STRIP for index in range(1, 16)}, end=STRIP,
                  split=("gp", "gn"), li_only=contacts)


def tie_dummies(cell, group, side):
    """Contact each end's field-poly dummy above its head and tie it in li to the outer tail strip."""
    box = group.box
    edge = box.top if side == "top" else box.bottom
    sign = 1 if side == "top" else -1
    head_y = dv.snap(edge + sign * (dv.HEAD_OFFSET + dv.CONTACT / 2))
    for dummy_x, strip_x in ((box.left - 0.33, box.left + 0.145), (box.right + 0.33, box.right - 0.145)):
        dummy_x, strip_x = dv.snap(dummy_x), dv.snap(strip_x)
        dv.rect(cell, "poly", dummy_x - 0.25, min(edge, head_y - 0.175), dummy_x + 0.25, max(edge, head_y + 0.175))
        dv.centred(cell, "licon", dummy_x, head_y, dv.CONTACT)
        dv.centred(cell, "npc", dummy_x, head_y, dv.CONTACT + 0.2)
        dv.rect(cell, "li", min(dummy_x, strip_x) - 0.085, head_y - 0.085, max(dummy_x, strip_x) + 0.085, head_y + 0.085)
        dv.centred(cell, "li", dummy_x, head_y, dv.CONTACT, 0.35)
        dv.mcon(cell, strip_x, head_y)


def li_drop(cell, group, x, y):
    """li from a drain strip's end contact to a track at y, with the mcon that the track's via lands on."""
    cx, net, low, high = group.column(x)
    end = high if y > high else low
    dv.rect(cell, "li", cx - dv.CONTACT / 2, min(end, y) - 0.165, cx + dv.CONTACT / 2, max(end, y) + 0.165)
    dv.mcon(cell, cx, y)


def draw(layout):
    cell = layout.create_cell("rx_preamp")

    # INPUT PAIR
    upper = pair_row(cell, PAIR, P1_BOTTOM, UPPER, ["outn", "outp"] * 4, "top")
    lower = pair_row(cell, dv.snap(PAIR + STRIP + 0.5), P2_BOTTOM, LOWER, ["outp", "outn"] * 4, "bottom")
    tie_dummies(cell, upper, "top")
    tie_dummies(cell, lower, "bottom")

    # TAIL
    tail = dv.mos(cell, TAIL, TAIL_BOTTOM, "p", 4, 1.0, ["pbias"] * 16, ["vdd"] + ["tail", "vdd"] * 8,
                  sides={"pbias": "top"}, exits={"vdd": "top"})

    # INPUT SWITCHES
    # One row per side, mirrored about the axis, so the calibration-short gates face each other.
    row_up = dv.mos(cell, SWITCHES, dv.snap(AXIS + 0.8), "n", 2, 0.15, ["cal_short", "cal_shortb", "cal_shortb"],
                    ["ctap", "gp", "rxp", "gp"], sides={"cal_short": "bottom", "cal_shortb": "top"}, dummies=False)
    row_down = dv.mos(cell, SWITCHES, dv.snap(AXIS - 2.8), "n", 2, 0.15, ["cal_short", "cal_shortb", "cal_shortb"],
                      ["ctap", "gn", "rxn", "gn"], sides={"cal_short": "top", "cal_shortb": "bottom"}, dummies=False)

    # OUTPUT CHANNEL
    # Drains reach their tracks in li, which couples to the neighbouring drop
    # of the other output at half the rate of met1. Past the pair the tracks
    # part to OUTPUTS either side of the axis, clear of each other's load head.
    middle = dv.Channel(cell, MIDDLE, 3)
    for group in (upper, lower):
        for net in ("outn", "outp"):
            for x in group.xs(net):
                middle.pin(net, x, middle.side(group), lambda y, group=group, x=x: li_drop(cell, group, x, y))
    jog = dv.snap(lower.box.right + 0.6)
    middle.reach("outn", jog)
    middle.reach("outp", jog)
    middle.prefer = {"outp": 0, "outn": 2}
    middle.route()
    for net, sign in (("outn", 1), ("outp", -1)):
        dv.vline(cell, "met2", jog, min(middle.y[net], AXIS + sign * OUTPUTS) - 0.15,
                 max(middle.y[net], AXIS + sign * OUTPUTS) + 0.15, dv.TRACK)
        dv.hline(cell, "met2", AXIS + sign * OUTPUTS, jog - 0.15, WIDTH, dv.TRACK)

    # GATE AND TAIL CHANNELS
    # Each pair of fingers of one gate net is joined by its poly head and tapped once.
    high = dv.Channel(cell, HIGH_TRACKS, 3)
    low = dv.Channel(cell, LOW_TRACKS, 3)
    for channel, group, gates, side in ((high, upper, UPPER, "bottom"), (low, lower, LOWER, "top")):
        channel.columns(group, "tail")
        for index in range(1, 16, 4):
            channel.gate(group, gates[index], group.gate_x[index])
            channel.gate(group, gates[index + 1], group.gate_x[index + 1])
        for net in ("gp", "gn", "tail"):
            channel.pin(net, STRAPS[net], side, lambda y: None)
        channel.block("vdd", VDD_LINE)
    high.columns(tail, "tail")
    high.route()
    low.route()

    # STRAPS
    for net in ("gp", "gn", "tail"):
        dv.join(cell, STRAPS[net], low.y[net], high.y[net])

    # SWITCH WIRING
    # Each row's drains meet on met2 and run to the gate strap of their side.
    for row, net, y in ((row_up, "gp", AXIS + 1.6), (row_down, "gn", AXIS - 1.6)):
        for x in row.xs(net):
            dv.via1(cell, x, y)
        dv.via1(cell, STRAPS[net], y)
        dv.track(cell, y, row.xs(net) + [STRAPS[net]])
    ctap_x = row_up.xs("ctap")[0]
    for y in (AXIS + 1.0, AXIS - 1.0):
        dv.stack(cell, ctap_x, y, "met1", "met3")
    dv.vline(cell, "met3", ctap_x, AXIS - 1.0, AXIS + 1.0, dv.M3_WIDTH)
    dv.hline(cell, "met3", AXIS, 0, ctap_x + 0.17, 0.5)
    for row, net, y in ((row_up, "rxp", AXIS + 2.2), (row_down, "rxn", AXIS - 2.2)):
        x = row.xs(net)[0]
        dv.stack(cell, x, y, "met1", "met3")
        dv.hline(cell, "met3", y, 0, x + 0.245, 0.8)

    # calibration controls to the bottom edge
    short_x = row_up.gate_x[0]
    dv.rect(cell, "li", short_x - 0.085, AXIS - 0.59, short_x + 0.085, AXIS + 0.59)
    dv.rect(cell, "li", CAL_SHORT_X - 0.085, AXIS - 0.085, short_x + 0.085, AXIS + 0.085)
    dv.mcon(cell, CAL_SHORT_X, AXIS)
    dv.via1(cell, CAL_SHORT_X, AXIS)
    dv.vline(cell, "met2", CAL_SHORT_X, 0, AXIS + 0.16, dv.TRACK)
    top_y = dv.gate_tap(cell, row_up, "cal_shortb", CAL_SHORTB_X)
    bottom_y = dv.gate_tap(cell, row_down, "cal_shortb", CAL_SHORTB_X)
    dv.via1(cell, CAL_SHORTB_X, top_y)
    dv.via1(cell, CAL_SHORTB_X, bottom_y)
    dv.vline(cell, "met2", CAL_SHORTB_X, 0, top_y + 0.16, dv.TRACK)

    # LOADS
    # Rn and Rp between dummies tied to vss, with their upper heads above the
    # axis and taken down in met1 to their own output track.
    x = LOADS
    for net in ["dummy", "outn", "outp", "dummy"]:
        width = DUMMY_W if net == "dummy" else LOAD_W
        bottom, top = dv.res_high_po(cell, x, LOAD_Y, width, LOAD_L)
        x = dv.snap(x + width + LOAD_GAP)
        dv.vline(cell, "met1", bottom[0], 0, bottom[1], 0.5)
        if net == "dummy":
            dv.vline(cell, "met1", bottom[0], bottom[1], top[1], 0.5)
        else:
            y = AXIS + (OUTPUTS if net == "outn" else -OUTPUTS)
            dv.vline(cell, "met1", top[0], min(top[1], y) - 0.16, max(top[1], y) + 0.16, 0.5)
            dv.via1(cell, top[0], y)

    # TAIL BIAS AND RAILS
    pbias_y = dv.gate_tap(cell, tail, "pbias", tail.xs("tail")[0])
    for x in tail.xs("tail"):
        dv.gate_tap(cell, tail, "pbias", x)
        dv.via1(cell, x, pbias_y)
    # pbias leaves through the bottom edge, towards the trim DAC under the preamp
    dv.track(cell, pbias_y, tail.xs("tail") + [PBIAS_X])
    dv.via2(cell, PBIAS_X, pbias_y)
    dv.vline(cell, "met3", PBIAS_X, 0, pbias_y + 0.17, dv.M3_WIDTH)
    dv.exit_net(cell, tail, "vdd", VDD_TAP, via=False)

    # The well tap under the lower row is li only, so the columns above it cross in met1.
    dv.tap_strip(cell, VDD_LINE - 0.2, lower.box.right, WELL_TAP, "n", metal=False)
    dv.mcon(cell, VDD_LINE, WELL_TAP)
    dv.join(cell, VDD_LINE, WELL_TAP, VDD_TAP)

    dv.tap_strip(cell, 0.6, WIDTH - 0.6, VSS_TAP, "p")
    dv.tap_strip(cell, TAIL, tail.box.right, VDD_TAP, "n")
    dv.rect(cell, "met1", 0, 0, WIDTH, VSS_TAP + 0.24)
    dv.rect(cell, "met1", 0, VDD_TAP - 0.24, WIDTH, TOP)

    # WELL
    well = dv.WELL + 0.42
    left = VDD_LINE - 0.2 - well
    dv.rect(cell, "nwell", left, WELL_TAP - 0.205 - dv.WELL - 0.1, lower.box.right + well, P1_TOP + well)
    dv.rect(cell, "nwell", left, P1_TOP, lower.box.right + well, TAIL_BOTTOM)
    dv.rect(cell, "nwell", TAIL - dv.WELL - 0.1, TAIL_BOTTOM - well, tail.box.right + dv.WELL + 0.1,
            VDD_TAP + 0.205 + dv.WELL)

    # PORTS
    dv.label(cell, "met3", "rxp", 0.2, AXIS + 2.2)
    dv.label(cell, "met3", "rxn", 0.2, AXIS - 2.2)
    dv.label(cell, "met3", "ctap", 0.2, AXIS)
    dv.label(cell, "met2", "cal_short", CAL_SHORT_X, 0.1)
    dv.label(cell, "met2", "cal_shortb", CAL_SHORTB_X, 0.1)
    dv.label(cell, "met2", "outp", WIDTH - 0.2, AXIS - OUTPUTS)
    dv.label(cell, "met2", "outn", WIDTH - 0.2, AXIS + OUTPUTS)
    dv.label(cell, "met3", "pbias", PBIAS_X, 0.2)
    dv.label(cell, "met1", "vdd", 0.3, TOP - 0.3)
    dv.label(cell, "met1", "vss", 0.3, 0.3)

    dv.merge_layers(cell)
    return cell
