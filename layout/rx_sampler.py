import klayout.db as db

import devices as dv

# FLOORPLAN
# The right half is drawn once and mirrored about x = 0, so every net of the
# inp side (inp, x, outa, resetn, qn, l2, q) meets the same wiring as its twin
# on the left. Rows from the bottom: NMOS (StrongARM), PMOS (cross pair), then
# the input pair with half of the tail at each end. Each StrongARM PMOS sits
# over the NMOS that shares its gate or drain, so those links are straight met1
# lines across the first channel. The SR latch and buffer stand beside the
# cross pair as a block of their own, its PMOS row just above its NMOS row. The
# nets that must reach the other half swap tracks in a crossing on the axis:
# x, y, inp and inn in met2, outa and outb in met3 over the PMOS row, and qn
# and qp in met3 over the NMOS row.
HALF = 8.86                 # cell from -HALF to HALF
WELL_EDGE = 7.59            # n-well from -WELL_EDGE to WELL_EDGE
VSS_TOP = 0.95              # vss rail from 0
VSS_TAP = 0.71
CLKN = 2.4                  # clock track under the NMOS row
N_TOP = 5.2
C1 = 6.1                    # first track of each channel
PITCH = 0.5
P2 = C1 + PITCH + 0.9
C2 = P2 + 4.5
P3 = C2 + PITCH + 0.9
C3 = P3 + 4
VDD_BOTTOM = C3 + 2 * PITCH + 0.65
TOP = VDD_BOTTOM + 0.48
# met3 tracks over the PMOS row for the outa and outb crossing
OVER = {"outb": P2 + 0.45, "outa": P2 + 1.2}
# met3 tracks over the NMOS row for the qp and qn crossing
UNDER = {"qp": 3.3, "qn": 4.3}
ISLAND = 1.0                # inner edge of the right input-pair island
PAIR_L = 0.4                # input pair length
REACH = 1.0                 # tracks that swap on the axis end here
MARGIN = 7.7                # clkn riser to the tail
DROP = 0.46                 # met1 under a met2 crossing from -DROP to DROP
DROP3 = 0.7                 # met2 under a met3 crossing
SPUR = {"outa": 1.4, "qn": 2.1, "y": 0.9, "inp": 0.7}   # balance for each crossing, from the extracted twins
INPUT = 1.2                 # inp and inn leave through the top edge at +-INPUT
NTAP = 7.0
LATCH = 2.7                 # left edge of the SR latch and buffer
LATCH_P = N_TOP + 0.77      # latch PMOS, with one row of gate heads between them and the NMOS
DIFF_SPACE = 0.27           # difftap.3
Q_PIN = HALF - 0.3          # q steps up to met3 at the right edge


def draw(layout):
    cell = layout.create_cell("rx_sampler")
    half = layout.create_cell("rx_sampler_half")
    second, third, buffer, x_lower = draw_half(half)
    for trans in (db.DTrans(), db.DTrans(db.DTrans.M90)):
        cell.insert(db.DCellInstArray(half.cell_index(), trans))
    draw_trim(cell, x_lower)
    cell.flatten(True)

    # The output buffer NMOS is LVT and its mirror image, the dummy on qp, is
    # not, so the lvtn marker is the one layer drawn on the right half only.
    dv.rect(cell, "lvtn", buffer.left - dv.LVTN, buffer.bottom - dv.LVTN, buffer.right + dv.LVTN, buffer.top + dv.LVTN)

    # CROSSINGS ON THE AXIS
    crossing(cell, OVER["outb"], OVER["outa"], upper="met3", spur=(SPUR["outa"], 0))
    crossing(cell, UNDER["qp"], UNDER["qn"], upper="met3", spur=(SPUR["qn"], 0))
    crossing(cell, second["x"], second["y"], spur=(0, SPUR["y"]))
    crossing(cell, third["inn"], third["inp"], spur=(0, SPUR["inp"]))

    # CLOCK TRACK
    dv.hline(cell, "met2", CLKN, -HALF, HALF, dv.TRACK)

    # RAILS AND WELL
    dv.tap_strip(cell, -HALF + 0.505, HALF - 0.505, VSS_TAP, "p")
    dv.rect(cell, "met1", -HALF, 0, HALF, VSS_TOP)
    dv.rect(cell, "met1", -HALF, VDD_BOTTOM, HALF, TOP)
    dv.rect(cell, "nwell", -WELL_EDGE, P2 - dv.WELL, WELL_EDGE, P3 + 4 + dv.WELL)

    # PORTS
    dv.label(cell, "met2", "inp", INPUT, TOP - 0.1)
    dv.label(cell, "met2", "inn", -INPUT, TOP - 0.1)
    dv.label(cell, "met2", "clkn", HALF - 0.1, CLKN)
    dv.label(cell, "met3", "q", HALF - 0.1, C1)
    dv.label(cell, "met1", "vdd", -HALF + 0.2, (VDD_BOTTOM + TOP) / 2)
    dv.label(cell, "met1", "vss", -HALF + 0.2, VSS_TOP / 2)

    dv.merge_layers(cell)
    return cell


def crossing(cell, low, high, upper="met2", spur=(0, 0)):
    """Swap two nets between tracks low and high at x = 0.

    The net that runs from the low track on the left to the high track on the
    right stays on the upper layer and turns on the axis. The other drops one
    layer under it, which adds a little capacitance, so the turn extends by spur
    (below low, above high) to give the first net the same.
    """
    if upper == "met2":
        lower, width, via, drop = "met1", dv.TRACK, dv.via1, DROP
    else:
        lower, width, via, drop = "met2", dv.M3_WIDTH, dv.via2, DROP3
    edge = width / 2
    dv.hline(cell, upper, low, -REACH, edge, width)
    dv.vline(cell, upper, 0, low - edge - spur[0], high + edge + spur[1], width)
    dv.hline(cell, upper, high, -edge, REACH, width)
    dv.hline(cell, upper, high, -REACH, -drop, width)
    via(cell, -drop, high)
    dv.rect(cell, lower, -drop - 0.13, low - 0.13, -drop + 0.13, high + 0.16)
    dv.rect(cell, lower, -drop - 0.13, low - 0.13, drop + 0.16, low + 0.13)
    via(cell, drop, low)
    dv.hline(cell, upper, low, drop, REACH, width)


def draw_latch(cell, left):
    """Inverter, NAND and buffer of the SR latch, with each NMOS under the PMOS that shares its gate.

    Every gate is one poly line through both rows, so no link crosses the first
    channel. The outa and qn gates are contacted in the row of heads between the
    NMOS and PMOS, the resetn and qp gates under the NMOS, where resetn comes
    round from the inverter and qp steps down from its crossing track. Returns
    where each outside net is reached.
    """
    # COLUMNS
    # The PMOS strip between the resetn and qp gates steps down from 3 um to
    # 0.5 um 0.075 um before the qp gate, which keeps that poly clear of the
    # taller diffusion.
    step = 0.075
    strip, gate = 0.29, 0.15
    invert = left
    nand = dv.snap(left + 2 * strip + gate + DIFF_SPACE)
    wide = dv.snap(strip + step)
    gates = {"outa": invert + strip, "resetn": nand + strip}
    gates["qp"] = dv.snap(gates["resetn"] + gate + wide)
    vss_width = 0.51                                    # NAND vss strip, clear of the qp tap
    buffer = dv.snap(gates["qp"] + gate + vss_width + DIFF_SPACE)
    gates["qn"] = buffer + strip
    right = dv.snap(buffer + 2 * strip + gate)
    centre = {net: dv.snap(x + gate / 2) for net, x in gates.items()}

    # DIFFUSIONS
    low = {"invert": N_TOP - 2, "nand": N_TOP - 2, "buffer": N_TOP - 1}
    high = {"invert": LATCH_P + 1, "nand": LATCH_P + 3, "buffer": LATCH_P + 2}
    n_boxes = [db.DBox(invert, low["invert"], invert + 2 * strip + gate, N_TOP),
               db.DBox(nand, low["nand"], gates["qp"] + gate + vss_width, N_TOP),
               db.DBox(buffer, low["buffer"], right, N_TOP)]
    p_boxes = [db.DBox(invert, LATCH_P, invert + 2 * strip + gate, high["invert"]),
               db.DBox(nand, LATCH_P, gates["qp"] - step, high["nand"]),
               db.DBox(nand, LATCH_P, gates["qp"] + gate + strip, LATCH_P + 0.5),
               db.DBox(buffer, LATCH_P, right, high["buffer"])]
    for implant, boxes in (("nsdm", n_boxes), ("psdm", p_boxes)):
        for box in boxes:
            dv.rect(cell, "diff", box.left, box.bottom, box.right, box.top)
            grown = box.enlarged(dv.IMPLANT, dv.IMPLANT)
            dv.rect(cell, implant, grown.left, grown.bottom, grown.right, grown.top)
    # The inverter's implant overlaps the cross pair's by a full width, because
    # the two would otherwise meet in a sliver under psdm.2. It stays 0.11 um
    # clear of the cross pair's gate licons.
    box = p_boxes[0]
    dv.rect(cell, "psdm", box.left - 0.25, box.top, box.right + dv.IMPLANT, P2 + 0.3)
    # the buffer's LVT marker is drawn in the full cell, on the q side only
    lvt = n_boxes[0] + n_boxes[1]
    dv.rect(cell, "lvtn", lvt.left - dv.LVTN, lvt.bottom - dv.LVTN, lvt.right + dv.LVTN, lvt.top + dv.LVTN)
    dv.rect(cell, "nwell", left - dv.WELL, LATCH_P - dv.WELL, right + dv.WELL, P2)

    # GATES AND HEADS
    middle = dv.snap(N_TOP + dv.HEAD_OFFSET + dv.CONTACT / 2)     # between the rows
    under = dv.snap(N_TOP - 2 - dv.HEAD_OFFSET - dv.CONTACT / 2)  # below the NMOS
    spans = {"outa": (low["invert"] - dv.ENDCAP, high["invert"] + dv.ENDCAP),
             "resetn": (under, high["nand"] + dv.ENDCAP),
             "qp": (under, LATCH_P + 0.5 + dv.ENDCAP),
             "qn": (low["buffer"] - dv.ENDCAP, high["buffer"] + dv.ENDCAP)}
    heads = {"outa": middle, "resetn": under, "qp": under, "qn": middle}
    for net, x in gates.items():
        dv.rect(cell, "poly", x, min(spans[net][0], heads[net]), x + gate, spans[net][1])
        poly_head(cell, centre[net], heads[net])

    # STRIPS
    def column(x, box, ends):
        return contacts(cell, x, box.bottom, box.top, ends)

    n_strips = {"vss": column(invert + strip / 2, n_boxes[0], "bottom"),
                "resetn": column(centre["outa"] + 0.22, n_boxes[0], "both"),
                "qn": column(nand + strip / 2, n_boxes[1], "top"),
                "nand_vss": column(dv.snap(n_boxes[1].right - strip / 2), n_boxes[1], "bottom"),
                "buffer_vss": column(buffer + strip / 2, n_boxes[2], "bottom"),
                "q": column(right - strip / 2, n_boxes[2], "top")}
    p_strips = {"vdd": column(invert + strip / 2, p_boxes[0], "top"),
                "resetn": column(centre["outa"] + 0.22, p_boxes[0], "bottom"),
                "qn": column(nand + strip / 2, p_boxes[1], "bottom"),
                "nand_vdd": column(dv.snap(gates["qp"] - step - strip / 2), p_boxes[1], "top"),
                "qn_short": column(dv.snap(gates["qp"] + gate + strip / 2), p_boxes[2], "bottom"),
                "buffer_vdd": column(buffer + strip / 2, p_boxes[3], "top"),
                "q": column(right - strip / 2, p_boxes[3], "bottom")}

    # vss down to the rail
    for net in ("vss", "nand_vss", "buffer_vss"):
        x, bottom, _ = n_strips[net]
        dv.rect(cell, "met1", x - dv.M1_WIDTH / 2, VSS_TAP - 0.16, x + dv.M1_WIDTH / 2, bottom)

    # vdd up to a bar of its own
    bar = dv.snap(max(top for _, _, top in p_strips.values()) + 0.5)
    for net in ("vdd", "nand_vdd", "buffer_vdd"):
        x, _, top = p_strips[net]
        dv.rect(cell, "met1", x - dv.M1_WIDTH / 2, top, x + dv.M1_WIDTH / 2, bar + 0.16)

    # resetn from both drains round under the NMOS to the NAND gate
    x = p_strips["resetn"][0]
    half = dv.M1_WIDTH / 2
    dv.rect(cell, "met1", x - half, under - 0.16, x + half, n_strips["resetn"][1] + 0.32)
    dv.rect(cell, "met1", x - half, n_strips["resetn"][2] - 0.32, x + half, p_strips["resetn"][1] + 0.32)
    dv.mcon(cell, centre["resetn"], under)
    dv.hline(cell, "met1", under, x - dv.M1_WIDTH / 2, centre["resetn"] + 0.13, 0.32)

    # qn joins both drain rows, the short PMOS drain and the buffer gate in met1
    x = n_strips["qn"][0]
    dv.rect(cell, "met1", x - dv.M1_WIDTH / 2, n_strips["qn"][1], x + dv.M1_WIDTH / 2, p_strips["qn"][1] + 0.32)
    tap = n_strips["buffer_vss"][0]
    dv.hline(cell, "li", middle, tap - dv.CONTACT / 2, centre["qn"], dv.CONTACT + 2 * dv.HEAD_POLY)
    dv.mcon(cell, tap, middle)
    dv.hline(cell, "met1", middle, x - dv.M1_WIDTH / 2, tap + 0.13, 0.32)
    x = p_strips["qn_short"][0]
    dv.rect(cell, "met1", x - dv.M1_WIDTH / 2, middle, x + dv.M1_WIDTH / 2, p_strips["qn_short"][1] + 0.32)

    # q from both drains
    x = n_strips["q"][0]
    dv.rect(cell, "met1", x - dv.M1_WIDTH / 2, n_strips["q"][1], x + dv.M1_WIDTH / 2, p_strips["q"][1] + 0.32)
    dv.via1(cell, x, C1)

    # outa on the inverter gate, contacted over the vss and vdd strips
    tap = n_strips["vss"][0]
    dv.hline(cell, "li", middle, tap - dv.CONTACT / 2, centre["outa"], dv.CONTACT + 2 * dv.HEAD_POLY)
    dv.mcon(cell, tap, middle)
    dv.via1(cell, tap, middle)

    # qn and qp up to their crossing tracks, whose met3 gives each via2 its area
    x = n_strips["qn"][0]
    dv.mcon(cell, x, UNDER["qn"])
    dv.via1(cell, x, UNDER["qn"])
    dv.via2(cell, x, UNDER["qn"])
    qp = centre["qp"]
    dv.mcon(cell, qp, under)
    dv.rect(cell, "met1", qp - dv.M1_WIDTH / 2, under - 0.16, qp + dv.M1_WIDTH / 2, UNDER["qp"] + 0.16)
    dv.via1(cell, qp, UNDER["qp"])
    dv.via2(cell, qp, UNDER["qp"])

    return {"outa": db.DPoint(n_strips["vss"][0], middle), "q": db.DPoint(n_strips["q"][0], C1),
            "qn": db.DPoint(n_strips["qn"][0], UNDER["qn"]), "qp": db.DPoint(qp, UNDER["qp"]), "bar": bar,
            "buffer": n_boxes[2]}


def poly_head(cell, x, y):
    """Poly head with its licon and li on a gate line at x."""
    size = max(0.27, dv.CONTACT + 2 * dv.HEAD_POLY)
    dv.centred(cell, "poly", x, y, 0.27, size)
    dv.centred(cell, "licon", x, y, dv.CONTACT)
    dv.centred(cell, "li", x, y, dv.CONTACT, size)
    dv.centred(cell, "npc", x, y, dv.CONTACT + 0.2)


def contacts(cell, x, bottom, top, ends="both"):
    """licon and li along a strip at x between two diffusion edges, with mcon and met1 only at the ends named.

    Only the ends that the strip is reached from get met1, which keeps the
    coupling between neighbouring strips down. Returns x and the met1 ends.
    """
    licons = dv.positions(bottom + dv.DIFF_ENCLOSURE, top - dv.DIFF_ENCLOSURE, dv.CONTACT, dv.LICON_SPACE)
    low, high = licons[0] - dv.CONTACT / 2, licons[-1] + dv.CONTACT / 2
    for y in licons:
        dv.centred(cell, "licon", x, y, dv.CONTACT)
    li_low, li_high = low - dv.LI_END, high + dv.LI_END
    if li_high - li_low < 0.35:
        li_low, li_high = dv.snap((low + high) / 2 - 0.175), dv.snap((low + high) / 2 + 0.175)
    dv.rect(cell, "li", x - dv.CONTACT / 2, li_low, x + dv.CONTACT / 2, li_high)
    places = {"bottom": [licons[0]], "top": [licons[-1]], "both": sorted({licons[0], licons[-1]})}[ends]
    for y in places:
        dv.mcon(cell, x, y)
    return x, places[0] - 0.16, places[-1] + 0.16


def draw_half(cell):
    # NMOS ROW
    resets = dv.mos(cell, 0.2, N_TOP - 1.68, "n", 1.68, 0.15, ["clkn", "clkn"], ["outa", "vss", "x"],
                    sides={"clkn": "bottom"}, dummies=False)
    cross_n = dv.mos(cell, 1.64, N_TOP - 4, "n", 4, 0.15, ["outb"], ["outa", "vss"], lvt=True, dummies=False)
    for group in (resets, cross_n):
        dv.exit_net(cell, group, "vss", VSS_TAP, via=False)
    dv.gate_tap(cell, resets, "clkn", resets.xs("outa")[0], CLKN)

    # PMOS ROW
    bottom = {"outb": "bottom"}
    cross_p = dv.mos(cell, 1.0, P2, "p", 4, 0.35, ["outb", "outb"], ["x", "outa", "x"], lvt=True, sides=bottom,
                     dummies="poly")

    # SR LATCH AND BUFFER
    latch = draw_latch(cell, LATCH)

    # FIRST CHANNEL
    first = dv.Channel(cell, C1, 2)
    x_upper, x_lower = cross_p.xs("x")[0], resets.xs("x")[0]
    first.block("x", x_upper)
    jog = dv.snap(N_TOP + 0.3)
    dv.join(cell, x_upper, jog, cross_p.column(x_upper)[2])
    dv.rect(cell, "met1", x_lower - 0.13, jog - 0.13, x_upper + 0.13, jog + 0.13)
    dv.join(cell, x_lower, resets.column(x_lower)[3], jog)
    outa = cross_p.xs("outa")[0]
    assert abs(outa - cross_n.xs("outa")[0]) < 1e-6
    dv.join(cell, outa, cross_n.column(outa)[3], cross_p.column(outa)[2])
    first.line("outa", outa)
    outb = cross_p.xs("x")[1]
    dv.join(cell, outb, dv.gate_tap(cell, cross_n, "outb", outb), dv.gate_tap(cell, cross_p, "outb", outb))
    first.block("outb", outb)
    first.columns(resets, "outa")
    first.prefer = {"outa": 1}
    first.route()

    # outa reaches the latch inverter under the first channel
    dv.via1(cell, outa, latch["outa"].y)
    dv.hline(cell, "met2", latch["outa"].y, outa - 0.16, latch["outa"].x + 0.16, dv.TRACK)

    # q steps up to met3 at the edge, and dummy does the same on the left
    dv.hline(cell, "met2", C1, latch["q"].x - 0.16, Q_PIN + 0.185, dv.TRACK)
    dv.via2(cell, Q_PIN, C1)
    dv.rect(cell, "met3", Q_PIN - 0.25, C1 - 0.25, HALF, C1 + 0.25)

    # RISERS TO THE CROSSING TRACKS
    # outa steps up from its drain column and outb from its gate tap under the
    # PMOS row. qn and qp step up inside the latch.
    dv.via1(cell, outa, OVER["outa"])
    dv.via2(cell, outa, OVER["outa"])
    dv.hline(cell, "met3", OVER["outa"], REACH - 0.2, outa + 0.17, dv.M3_WIDTH)
    head = P2 - (dv.HEAD_OFFSET + dv.CONTACT / 2)
    dv.via1(cell, outb, head)
    dv.via2(cell, outb, head)
    dv.vline(cell, "met3", outb, head - 0.17, OVER["outb"] + 0.17, dv.M3_WIDTH)
    dv.hline(cell, "met3", OVER["outb"], REACH - 0.2, outb + 0.17, dv.M3_WIDTH)
    for net in ("qn", "qp"):
        dv.hline(cell, "met3", UNDER[net], REACH - 0.2, latch[net].x + 0.17, dv.M3_WIDTH)

    # INPUT PAIR AND TAIL
    # inn inp inp inn here and inp inn inn inp in the mirror keep the pair common-centroid
    pair = dv.mos(cell, ISLAND, P3, "p", 3, PAIR_L, ["inn", "inp", "inp", "inn"], ["y", "s", "x", "s", "y"], lvt=True,
                  dummies="poly", split={"inn"})
    tail = dv.mos(cell, 5.1, P3, "p", 4, 0.15, ["clkn"] * 3, ["s", "vdd", "s", "vdd"], sides={"clkn": "bottom"},
                  dummies=False)

    # SECOND CHANNEL
    second = dv.Channel(cell, C2, 2)
    second.columns(cross_p, "x")
    second.columns(pair, "y")
    second.columns(pair, "x")
    for net in ("x", "y"):
        second.reach(net, REACH)
    second.prefer = {"x": 0, "y": 1}
    second.route()

    # latch PMOS sources to the n-well tap
    bar = latch["bar"]
    dv.hline(cell, "met1", bar, LATCH, NTAP + 0.41, 0.32)
    dv.rect(cell, "tap", NTAP, P3 - 0.3, NTAP + 0.41, P3 + 4)
    dv.rect(cell, "nsdm", NTAP - dv.IMPLANT, P3 - 0.3 - dv.IMPLANT, NTAP + 0.41 + dv.IMPLANT, P3 + 4 + dv.IMPLANT)
    centre = NTAP + 0.205
    for y in dv.positions(P3 - 0.18, P3 + 3.88, dv.CONTACT, dv.LICON_SPACE):
        dv.centred(cell, "licon", centre, y, dv.CONTACT)
    dv.vline(cell, "li", centre, P3 - 0.3, P3 + 4, dv.CONTACT)
    for y in dv.positions(P3 - 0.2, P3 + 3.9, dv.CONTACT, dv.MCON_SPACE):
        dv.centred(cell, "mcon", centre, y, dv.CONTACT)
    dv.vline(cell, "met1", centre, bar - 0.16, TOP, 0.3)

    # tail gates from the clock track through a met3 riser at the well edge
    tap_x = tail.xs("s")[1]
    head = dv.gate_tap(cell, tail, "clkn", tap_x)
    dv.via1(cell, tap_x, head)
    dv.hline(cell, "met2", head, tap_x - 0.16, MARGIN + 0.185, dv.TRACK)
    dv.via2(cell, MARGIN, head)
    dv.via2(cell, MARGIN, CLKN)
    dv.vline(cell, "met3", MARGIN, CLKN - 0.17, head + 0.17, dv.M3_WIDTH)

    # THIRD CHANNEL
    third = dv.Channel(cell, C3, 3)
    third.columns(pair, "s")
    third.columns(tail, "s")
    third.gate(pair, "inp", pair.xs("x")[0])
    for x in pair.xs("y"):
        third.gate(pair, "inn", x)
    for x in tail.xs("vdd"):
        third.block("vdd", x)
        dv.exit_column(cell, tail, x, VDD_BOTTOM + 0.16, via=False)
    third.reach("inp", REACH)
    third.reach("inn", REACH)
    third.reach("s", 0.0)
    third.prefer = {"s": 0, "inn": 1, "inp": 2}
    third.route()
    dv.vline(cell, "met2", INPUT, third.y["inp"], TOP, dv.TRACK)
    return second.y, third.y, latch["buffer"], x_lower




# OFFSET TRIM
# Under the sampler's vss rail, x's four units on the right and y's unit on the
# left, the left drawn as a mirror image. Each unit stands over the inverter
# that drives its line, so the line is one met1 column from the unit through
# the NMOS to the PMOS, and the inverter's NMOS and PMOS share a gate head
# between the rows. x and y drop to a met2 bus along the unit heads, the two
# buses alike. The bit inputs leave downwards in met3 to pins on the bottom
# edge.
UNIT_BOTTOM = -5.45         # units stand on this line, heads below it
COLUMNS = [1.0, 2.4, 3.8, 5.2]
NODE = 2.0                  # x and y drop to the buses in met4
DROP_START = 5.0            # top of the drop on the reset drain
VSS_STRAP = 7.8             # met4 straps down each side
VDD_STRAP = 8.55
X_UNITS = [0.69, 1.33, 2.39, 4.4]      # bits 0 to 3 at x
X_DRIVERS = [0.69, 1.14, 2.05, 3.79]
Y_UNIT = 4.37               # bit 4 at y, two fingers
Y_DRIVER = 3.6              # two fingers
FIRST_N, FIRST_P = 0.42, 0.84           # bit 4's first inverter
BALANCE = 1.45              # height of y's met2 plate over vss


def up_to_met4(cell, x, y, bottom):
    """Via stack from bottom (li, met1, met2 or met3) to a met4 pad."""
    if bottom != "met3":
        dv.stack(cell, x, y, bottom, "met3")
    dv.centred(cell, "via3", x, y, 0.2)
    dv.centred(cell, "met3", x, y, 0.49, 0.49)
    dv.centred(cell, "met4", x, y, 0.4, 0.4)


def rows():
    """Heights shared by both sides: node bus, driver rows, taps and pins."""
    bus = dv.snap(UNIT_BOTTOM - dv.HEAD_OFFSET - dv.CONTACT / 2)
    n_bottom = dv.snap(bus - 0.7 - max(max(X_DRIVERS), Y_DRIVER))
    head = dv.snap(n_bottom - dv.HEAD_OFFSET - dv.CONTACT / 2)
    p_top = dv.snap(head - dv.HEAD_OFFSET - dv.CONTACT / 2)
    p_bottom = dv.snap(p_top - FIRST_P)
    ntap = dv.snap(p_bottom - 0.4 - dv.TAP_HEIGHT / 2)
    ptap = dv.snap(ntap - 0.95)
    return {"bus": bus, "n_bottom": n_bottom, "head": head, "p_top": p_top, "ntap": ntap, "ptap": ptap,
            "vss": dv.snap(n_bottom + 0.31), "pin": dv.snap(ptap - 0.6)}


def column(cell, x, unit, fingers, driver, p_width, bit, row):
    """A unit over its inverter, the line joining them in met1. Returns the unit, NMOS and PMOS."""
    line = f"line{bit}"
    gates = ["node"] * fingers
    units = dv.mos(cell, x, UNIT_BOTTOM, "n", unit, 0.15, gates, [line] * (fingers + 1), sides={"node": "bottom"},
                   dummies=False)
    n_strips = ["vss", line, "vss"] if fingers == 2 else ["vss", line]
    nmos = dv.mos(cell, x, row["n_bottom"], "n", driver, 0.15, [f"in{bit}"] * fingers, n_strips,
                  sides={f"in{bit}": "bottom"}, dummies=False)
    pmos = dv.mos(cell, x, dv.snap(row["p_top"] - p_width), "p", p_width, 0.15, [f"in{bit}"], ["vdd", line],
                  dummies=False)
    middle = units.xs(line)[1]
    assert abs(middle - nmos.xs(line)[0]) < 1e-6 and abs(middle - pmos.xs(line)[0]) < 1e-6

    # unit strips joined over the unit, and the line down to both drains
    top = dv.snap(UNIT_BOTTOM + unit + 0.3)
    strips = units.xs(line)
    for strip in strips:
        dv.join(cell, strip, units.column(strip)[3], top)
    dv.hline(cell, "met1", top, strips[0] - dv.M1_WIDTH / 2, strips[-1] + dv.M1_WIDTH / 2, 0.32)
    dv.join(cell, middle, nmos.column(middle)[3], units.column(middle)[2])
    dv.join(cell, middle, pmos.column(middle)[3], nmos.column(middle)[2])

    # unit gates to the node bus, NMOS sources to the vss bus, PMOS sources to the n-tap
    dv.gate_tap(cell, units, "node", strips[0], row["bus"])
    for strip in nmos.xs("vss"):
        dv.exit_column(cell, nmos, strip, row["vss"])
    dv.exit_net(cell, pmos, "vdd", row["ntap"], via=False)
    return units, nmos, pmos


def node_drop(cell, drain, row, far):
    """met4 from the top of x's reset drain to the node bus, and the bus out to far."""
    dv.via1(cell, drain, DROP_START)
    dv.via2(cell, drain, DROP_START)
    dv.centred(cell, "met3", drain, DROP_START, 0.75, dv.M3_WIDTH)
    dv.centred(cell, "via3", drain, DROP_START, 0.2)
    dv.centred(cell, "met4", drain, DROP_START, 0.4, 0.4)
    turn = dv.snap(VSS_TOP / 3)
    dv.vline(cell, "met4", drain, turn - 0.15, DROP_START + 0.2, 0.3)
    dv.hline(cell, "met4", turn, drain - 0.15, NODE + 0.15, 0.3)
    dv.vline(cell, "met4", NODE, row["bus"] - 0.2, turn + 0.15, 0.3)
    up_to_met4(cell, NODE, row["bus"], "met2")
    near = COLUMNS[0] + 0.145
    dv.hline(cell, "met2", row["bus"], near - 0.16, far + 0.16, dv.TRACK)


def vss_bus(cell, row, start):
    """NMOS sources' met2 bus out to the vss strap, which it joins in met4."""
    dv.hline(cell, "met2", row["vss"], start - 0.16, VSS_STRAP + 0.2, dv.TRACK)
    up_to_met4(cell, VSS_STRAP, row["vss"], "met2")


def pin(cell, x, row, name):
    """Bit input from its gate head down to a met3 pin on the bottom edge."""
    dv.stack(cell, x, row["head"], "met1", "met3")
    dv.vline(cell, "met3", x, row["pin"], row["head"] + 0.17, dv.M3_WIDTH)
    dv.label(cell, "met3", name, x, row["pin"] + 0.2)


def draw_trim_x(layout, drain, row):
    """Bits 0 to 3: units on x and their line inverters, right of the axis."""
    cell = layout.create_cell("rx_sampler_trim_x")
    far = 0
    for bit, x in enumerate(COLUMNS):
        units, nmos, pmos = column(cell, x, X_UNITS[bit], 1, X_DRIVERS[bit], 0.42, bit, row)
        strip = nmos.xs("vss")[0]
        dv.gate_tap(cell, nmos, f"in{bit}", strip)
        pin(cell, strip, row, f"strim{bit}")
        far = max(far, strip)
    node_drop(cell, drain, row, far)
    vss_bus(cell, row, COLUMNS[0] + 0.145)
    return cell, far


def draw_trim_y(layout, drain, row, far):
    """Bit 4: y's unit and two inverters, drawn right of the axis and placed as the mirror image.

    The unit is on while strim4 is low, so the bit passes two inverters. The
    first one's output crosses to the second one's gate head in met1.
    """
    cell = layout.create_cell("rx_sampler_trim_y")
    first_x, second_x = COLUMNS[0], COLUMNS[1]
    units, nmos, pmos = column(cell, second_x, Y_UNIT, 2, Y_DRIVER, FIRST_P, 4, row)

    # first inverter, strim4 to the second one's gate
    n_first = dv.mos(cell, first_x, row["n_bottom"], "n", FIRST_N, 0.15, ["bit"], ["vss", "inverse"],
                     sides={"bit": "bottom"}, dummies=False)
    p_first = dv.mos(cell, first_x, dv.snap(row["p_top"] - FIRST_P), "p", FIRST_P, 0.15, ["bit"], ["vdd", "inverse"],
                     dummies=False)
    out = n_first.xs("inverse")[0]
    dv.join(cell, out, p_first.column(out)[3], n_first.column(out)[2])
    dv.exit_column(cell, n_first, n_first.xs("vss")[0], row["vss"])
    dv.exit_net(cell, p_first, "vdd", row["ntap"], via=False)
    strip = n_first.xs("vss")[0]
    dv.gate_tap(cell, n_first, "bit", strip)
    pin(cell, strip, row, "strim4")
    tap = nmos.xs("vss")[0]
    dv.gate_tap(cell, nmos, "in4", tap)
    dv.hline(cell, "met1", row["head"], out - dv.M1_WIDTH / 2, tap + 0.13, 0.32)

    # DUMMIES
    # x carries four gate taps and four lines across its bus, y one of each. y
    # gets the other three as metal alone (without them x was 0.4 fF heavier,
    # 8 mV of offset at ff_hot). The first inverter's output rises to cross the
    # bus where x's bit 0 line does, and vss stubs stand in for bits 2 and 3.
    for bit in (0, 2, 3):
        x = dv.snap(COLUMNS[bit] + 0.145)
        dv.centred(cell, "li", x, row["bus"], dv.CONTACT, 0.35)
        dv.mcon(cell, x, row["bus"])
        dv.via1(cell, x, row["bus"])
    reach = dv.snap(UNIT_BOTTOM + 0.2)
    dv.join(cell, out, n_first.column(out)[3], reach)
    for bit in (2, 3):
        x = dv.snap(COLUMNS[bit] + 0.585)
        dv.join(cell, x, dv.snap(row["n_bottom"] + X_DRIVERS[bit]), reach)
        dv.join(cell, x, row["vss"], dv.snap(row["n_bottom"] + X_DRIVERS[bit]))
        dv.via1(cell, x, row["vss"])

    # BALANCE
    # A met2 plate on y over a vss plate in met1 evens out the rest of the two
    # nodes' loads. The sampler's threshold at code 16 moves by about 20 mV at
    # ff_hot and 11 mV at ss_cold for each fF between x and y, so the plate is
    # sized from the extracted threshold at code 16 at both corners.
    left, right = dv.snap(COLUMNS[2] + 0.2), dv.snap(COLUMNS[3] + 0.9)
    bottom = dv.snap(UNIT_BOTTOM + 0.2)
    dv.rect(cell, "met1", left, bottom, right, dv.snap(bottom + BALANCE + 0.1))
    dv.rect(cell, "met2", left + 0.05, bottom + 0.05, right - 0.05, dv.snap(bottom + BALANCE + 0.05))
    riser = dv.snap((COLUMNS[2] + COLUMNS[3]) / 2 + 0.4)
    dv.vline(cell, "met2", riser, row["bus"], bottom + 0.1, dv.TRACK)

    node_drop(cell, drain, row, far)
    vss_bus(cell, row, strip)
    return cell


def draw_trim(cell, drain):
    """Both sides' trim under the sampler, with the taps, straps and pins."""
    layout = cell.layout()
    row = rows()
    right, far = draw_trim_x(layout, drain, row)
    left = draw_trim_y(layout, drain, row, far)
    cell.insert(db.DCellInstArray(right.cell_index(), db.DTrans()))
    cell.insert(db.DCellInstArray(left.cell_index(), db.DTrans(db.DTrans.M90)))

    # TAPS AND WELL
    dv.tap_strip(cell, -HALF + 0.505, HALF - 0.505, row["ntap"], "n")
    dv.tap_strip(cell, -HALF + 0.505, HALF - 0.505, row["ptap"], "p")
    well_top = dv.snap(row["p_top"] + dv.WELL)
    well_bottom = dv.snap(row["ntap"] - dv.TAP_HEIGHT / 2 - dv.WELL)
    dv.rect(cell, "nwell", -HALF + 0.505 - dv.WELL, well_bottom, HALF - 0.505 + dv.WELL, well_top)

    # STRAPS
    # vdd reaches the sampler's rail on the right only, because the preamp
    # outputs cross the left corner of that rail in met3 in the receiver.
    for sign in (1, -1):
        up_to_met4(cell, sign * VSS_STRAP, row["ptap"], "met1")
        up_to_met4(cell, sign * VSS_STRAP, VSS_TOP / 2, "met1")
        dv.vline(cell, "met4", sign * VSS_STRAP, row["ptap"] - 0.2, VSS_TOP / 2 + 0.2, 0.4)
    dv.hline(cell, "met1", row["ntap"], HALF - 0.6, VDD_STRAP + 0.25, 0.48)
    up_to_met4(cell, VDD_STRAP, row["ntap"], "met1")
    up_to_met4(cell, VDD_STRAP, (VDD_BOTTOM + TOP) / 2, "met1")
    dv.vline(cell, "met4", VDD_STRAP, row["ntap"] - 0.2, (VDD_BOTTOM + TOP) / 2 + 0.2, 0.4)
    return row["pin"]
