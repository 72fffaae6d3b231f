import devices as dv

# FLOORPLAN
# The 31 unit sources and one spare form a grid of eight rows by four units.
# Each row holds two islands of two units that share their vdd strip, with a
# single dummy finger at either end, and a row of dummy islands closes the grid
# above and below. Every bit is placed point-symmetric about the grid centre,
# so linear gradients cancel. Bit 0 and the spare share the middle pair of
# places. Rows face each other in pairs, drains towards a channel of src
# tracks and gates towards a well tap that carries vdd and the pbias tracks.
# The steering row sits over the top right corner of the grid, where outp and
# outn leave, and the bit inverters sit to its left.
GRID = [
    "3 4 4 3",
    "4 2 2 4",
    "4 3 3 4",
    "4 1 0 4",
    "4 s 1 4",
    "4 3 3 4",
    "4 2 2 4",
    "3 4 4 3",
]

UNIT_W, UNIT_L = 0.42, 2.8
ISLAND = dv.snap(3 * dv.END_STRIP + 2 * UNIT_L)
SINGLE = dv.snap(2 * dv.END_STRIP + UNIT_L)
GAP = 0.4                   # between islands, as between every unit's drain and its neighbour
ARRAY = 8.8                 # left edge of the grid, which ends under the steering row
VDD_STRAPS = (0.8, 30.5)    # met1 from the bottom rail to the rail above the grid
INVERTERS = 16.0            # left edge of the inverter bank
BANK = [(["trim0", "trim1"], ["trimb0", "trimb1"]), (["trim2", "trim3"], ["trimb2", "trimb3"]), (["trim4"], ["trimb4"])]
PBIAS_X = 7.6               # met3 strap to the top edge, under the preamp's pbias with the right edges aligned
WIDTH = 31.3
RAIL = 0.925                # tap centre to the diffusion of the rows either side
MARGIN = 0.35


def columns_x():
    """Left edges of the end dummy, the two islands and the other end dummy."""
    lefts, cursor = [], ARRAY
    for width in (SINGLE, ISLAND, ISLAND, SINGLE):
        lefts.append(dv.snap(cursor))
        cursor += width + GAP
    return lefts


def unit_row(cell, y, units, side):
    """One row of the grid; units names each unit's drain net, None for a dummy unit or the spare."""
    lefts = columns_x()
    groups = []
    for index, left in enumerate(lefts):
        if index in (0, 3):
            group = dv.mos(cell, left, y, "p", UNIT_W, UNIT_L, ["vdd"], ["vdd", "vdd"], sides={"vdd": side},
                           dummies=False)
        else:
            pair = units[2 * index - 2: 2 * index]
            gates = ["pbias" if net else "vdd" for net in pair]
            strips = [pair[0] or "vdd", "vdd", pair[1] or "vdd"]
            group = dv.mos(cell, left, y, "p", UNIT_W, UNIT_L, gates, strips, sides={"pbias": side, "vdd": side},
                           dummies=False)
        groups.append(group)
    return groups


def tie_row(cell, groups, rail, pbias_y=None):
    """Sources and dummy gates of a row to its rail, and pbias heads to the row's pbias track."""
    taps = []
    for group in groups:
        for x in group.xs("vdd"):
            dv.exit_column(cell, group, x, rail, via=False)
        for x, net, side, head_y in group.heads:
            if net == "vdd":
                dv.gate_tap(cell, group, "vdd", x, rail, via=False)
        pbias = [x for x, net, *_ in group.heads if net == "pbias"]
        if pbias:
            dv.gate_tap(cell, group, "pbias", pbias[0])
            dv.via1(cell, pbias[0], pbias_y)
            taps.append(pbias[0])
    if taps:
        dv.track(cell, pbias_y, taps + [PBIAS_X])
        dv.via2(cell, PBIAS_X, pbias_y)


def draw(layout):
    cell = layout.create_cell("rx_trim_dac")
    grid = [[None if name == "s" else f"src{name}" for name in row.split()] for row in GRID]
    lefts = columns_x()
    right = dv.snap(lefts[3] + SINGLE)

    # VERTICAL PLAN
    # Q0 and Q9 are dummy rows; grid row r is Q(r + 1), and Q(2k + 1) and
    # Q(2k + 2) share a src channel.
    src_channel = dv.snap(2 * MARGIN + 3 * 0.5)
    bottom = {0: 1.6}
    rails = {0: dv.snap(bottom[0] + UNIT_W + RAIL)}
    y = dv.snap(rails[0] + RAIL)
    channels = {}
    for pair in range(4):
        bottom[2 * pair + 1] = y
        channels[pair] = dv.snap(y + UNIT_W + MARGIN)
        bottom[2 * pair + 2] = dv.snap(y + UNIT_W + src_channel)
        rails[pair + 1] = dv.snap(bottom[2 * pair + 2] + UNIT_W + RAIL)
        y = dv.snap(rails[pair + 1] + RAIL)
    bottom[9] = y
    above = dv.snap(bottom[9] + UNIT_W + 0.6)      # rail under the steering row and inverters

    # INVERTERS AND STEERING ROW
    # Inverter PMOS under the gate channel, inverter NMOS and the steering row
    # over it, so every gate is reached from one channel. The steering row sits
    # in the top right corner with the output tracks between it and the top rail.
    p_level = dv.snap(above + RAIL)
    g_first = dv.snap(p_level + 0.84 + MARGIN)
    n_level = dv.snap(g_first + 9 * 0.5 + MARGIN)
    # Bits 3 and 4 carry 8 and 16 units, so their switches are wider and sit in
    # islands of their own.
    islands = [(0.42, ["trimb0", "trim0", "trim1", "trimb1", "trimb2", "trim2"],
                ["outp", "src0", "outn", "src1", "outp", "src2", "outn"]),
               (0.84, ["trim3", "trimb3"], ["outn", "src3", "outp"]),
               (1.68, ["trimb4", "trim4"], ["outp", "src4", "outn"])]
    widths = [dv.snap(2 * dv.END_STRIP + (len(gates) - 1) * 0.34 + len(gates) * 0.15) for _, gates, _ in islands]
    x = dv.snap(right - sum(widths) - GAP * (len(islands) - 1))
    steer = []
    for (width, gates, strips), span in zip(islands, widths):
        steer.append(dv.mos(cell, x, n_level, "p", width, 0.15, gates, strips,
                            sides={net: "bottom" for net in gates}, dummies=False))
        x = dv.snap(x + span + GAP)
    steer_top = dv.snap(n_level + max(width for width, _, _ in islands))

    def first(net):
        return min(x for group in steer for x in group.xs(net))

    straps = {net: first(net) for net in ("src0", "src1", "src2", "src3", "src4")}

    # Wide outer strips keep each drain column 0.4 from the gate tap beside it.
    x = INVERTERS
    p_groups, n_groups = [], []
    for gates, drains in BANK:
        p_groups.append(dv.mos(cell, x, p_level, "p", 0.84, 0.15, gates, drains[:1] + ["vdd"] + drains[1:],
                               sides={net: "top" for net in gates}, dummies=False, end=0.5))
        n_groups.append(dv.mos(cell, x, n_level, "n", 0.42, 0.15, gates, drains[:1] + ["vss"] + drains[1:],
                               sides={net: "bottom" for net in gates}, dummies=False, end=0.5))
        x = dv.snap(p_groups[-1].box.right + 0.6)

    # UNIT GRID
    rows = {}
    rows[0] = unit_row(cell, bottom[0], [None] * 4, "top")
    for index in range(8):
        side = "bottom" if index % 2 == 0 else "top"
        rows[index + 1] = unit_row(cell, bottom[index + 1], grid[index], side)
    rows[9] = unit_row(cell, bottom[9], [None] * 4, "bottom")

    # RAILS BETWEEN ROW PAIRS
    tie_row(cell, rows[0], rails[0])
    for index in range(1, 9):
        rail = rails[(index - 1) // 2] if index % 2 == 1 else rails[index // 2]
        head_y = rows[index][1].heads[0][3]
        tie_row(cell, rows[index], rail, head_y)
    tie_row(cell, rows[9], rails[4])
    for rail in rails.values():
        dv.tap_strip(cell, ARRAY, right, rail, "n")
        dv.hline(cell, "met1", rail, VDD_STRAPS[0] - 0.13, VDD_STRAPS[1] + 0.13, 0.48)

    # SRC CHANNELS
    for pair in range(4):
        channel = dv.Channel(cell, channels[pair], 4)
        present = set()
        for index in (2 * pair + 1, 2 * pair + 2):
            for group in rows[index][1:3]:
                for x, net, *_ in group.columns:
                    if net.startswith("src"):
                        channel.column(group, x)
                        present.add(net)
        for net in sorted(present):
            channel.up(net, straps[net])
        channel.route()
    low_src = channels[0]
    for net, x in straps.items():
        dv.vline(cell, "met3", x, low_src - 0.25, n_level + 0.21, dv.M3_WIDTH)
        dv.stack(cell, x, n_level + 0.21, "met1", "met3")

    # VDD AND PBIAS STRAPS
    dv.tap_strip(cell, ARRAY, right, above, "n")
    dv.hline(cell, "met1", above, VDD_STRAPS[0] - 0.13, VDD_STRAPS[1] + 0.13, 0.48)
    for x in VDD_STRAPS:
        dv.vline(cell, "met1", x, 0, above + 0.24, 0.26)
    dv.rect(cell, "met1", 0, 0, WIDTH, 0.48)
    for group in p_groups:
        dv.exit_net(cell, group, "vdd", above, via=False)

    # OUTPUT CHANNEL
    # Both tracks start at the first drain and run to the right edge, a track apart.
    outputs = dv.Channel(cell, dv.snap(steer_top + MARGIN), 3)
    for group in steer:
        outputs.columns(group, "outp")
        outputs.columns(group, "outn")
    for net in ("outp", "outn"):
        outputs.reach(net, first("outp"))
        outputs.reach(net, WIDTH - 0.19)
    outputs.prefer = {"outp": 0, "outn": 2}
    outputs.route()

    # GATE CHANNEL
    gates = dv.Channel(cell, g_first, 10)
    for group, (_, nets, _) in zip(steer, islands):
        for net, gx in zip(nets, group.gate_x):
            gates.gate(group, net, gx)
    for group in p_groups + n_groups:
        for x, net, *_ in group.columns:
            if net.startswith("trimb"):
                gates.column(group, x)
        for x, net, side, head_y in group.heads:
            gates.gate(group, net, x)
    for bit in range(5):
        gates.reach(f"trim{bit}", 0.19)
    gates.route()

    # TOP RAIL
    top_tap = dv.snap(outputs.last + 0.85)
    top = dv.snap(top_tap + 0.205 + dv.IMPLANT + 0.4)
    for group in n_groups:
        dv.exit_net(cell, group, "vss", top_tap, via=False)
    dv.tap_strip(cell, n_groups[0].box.left, n_groups[-1].box.right, top_tap, "p")
    dv.rect(cell, "met1", 0, top_tap - 0.24, WIDTH, top)
    dv.vline(cell, "met3", PBIAS_X, rails[0], top, dv.M3_WIDTH)

    # WELL
    well = dv.WELL + 0.1
    dv.rect(cell, "nwell", ARRAY - well, bottom[0] - well, right + well, p_level + 0.84 + well)
    dv.rect(cell, "nwell", steer[0].box.left - well, p_level, right + well, steer_top + well)

    # PORTS
    for bit in range(5):
        dv.label(cell, "met2", f"trim{bit}", 0.1, gates.y[f"trim{bit}"])
    dv.label(cell, "met2", "outp", WIDTH - 0.1, outputs.y["outp"])
    dv.label(cell, "met2", "outn", WIDTH - 0.1, outputs.y["outn"])
    dv.label(cell, "met3", "pbias", PBIAS_X, top - 0.2)
    dv.label(cell, "met1", "vdd", 0.3, 0.24)
    dv.label(cell, "met1", "vss", 0.3, top - 0.2)

    dv.merge_layers(cell)
    return cell
