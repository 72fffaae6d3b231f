import devices as dv
import rx_sampler as sampler

# FLOORPLAN
# As tall as rx_sampler, with the same rails and clkn on the sampler's clock
# track, so the two abut with clkn joined. No met3 is used, which leaves room to
# take the sampler's q across this cell. Each PMOS sits over the NMOS with the
# same gate and drain, and the delay stages run from clk on the right towards
# the NAND on the left.
WIDTH = 8.3
WELL = (1.27, WIDTH - 1.27)
N_TOP = 4.6
TRACKS = N_TOP + 0.9
P_BOTTOM = TRACKS + 2 * 0.5 + 0.9
NTAP = P_BOTTOM + 3.6
CLOCK = 7.5                 # clk line to the first delay stage
CHAIN = TRACKS + 0.8        # bottom of the delay-chain PMOS, below the others
DELAY = 0.45                # gate length of the first two delay stages


def draw(layout):
    cell = layout.create_cell("rx_clkbuf")

    # NMOS ROW
    nand_n = dv.mos(cell, 0.7, N_TOP - 3, "n", 3, 0.15, ["lateb", "clk", "clk", "lateb"], ["vss", "mid", "clkn", "mid", "vss"],
                    dummies=False, split={"lateb"}, wide={1: 0.65, 3: 0.65})
    last_n = dv.mos(cell, 3.74, N_TOP - 0.84, "n", 0.84, 0.15, ["d2"], ["lateb", "vss"], dummies=False)
    delay_n = dv.mos(cell, 4.74, N_TOP - 0.42, "n", 0.42, DELAY, ["d1", "clk"], ["d2", "vss", "d1"], sides={"clk": "bottom"},
                     dummies=False)
    for group in (nand_n, last_n, delay_n):
        dv.exit_net(cell, group, "vss", sampler.VSS_TAP, via=False)

    # the two halves of the NAND stack share mid
    mids = nand_n.xs("mid")
    mid_y = dv.snap(N_TOP - 1.0)
    for x in mids:
        dv.via1(cell, x, mid_y)
    dv.track(cell, mid_y, mids)

    # PMOS ROW
    bottom = {"lateb": "bottom", "clk": "bottom", "d2": "bottom", "d1": "bottom"}
    nand_p = dv.mos(cell, 1.475, P_BOTTOM, "p", 3, 0.15, ["lateb", "clk"], ["vdd", "clkn", "vdd"], sides=bottom,
                    dummies=False)
    last_p = dv.mos(cell, 3.74, CHAIN, "p", 1.68, 0.15, ["d2"], ["lateb", "vdd"], sides=bottom, dummies=False)
    delay_p = dv.mos(cell, 4.74, CHAIN, "p", 0.84, DELAY, ["d1", "clk"], ["d2", "vdd", "d1"], sides={"d1": "bottom"},
                     dummies=False)

    # LINES AND TRACKS
    channel = dv.Channel(cell, TRACKS, 3)
    lines = []
    for lower, upper, net in ((nand_n, nand_p, "clkn"), (last_n, last_p, "lateb"), (delay_n, delay_p, "d2"),
                              (delay_n, delay_p, "d1")):
        x = upper.xs(net)[0]
        assert abs(x - lower.xs(net)[0]) < 1e-6, net
        lines.append((net, x, lower.column(x)[3], upper.column(x)[2]))

    # Each delay stage takes its input on li from the drain line of the stage
    # before, and the clk gates are reached from the far sides of the rows. This
    # keeps d1 and d2 to one short line each, away from the line that drives
    # them, because their wiring lengthens the window more than anything else.
    for stage, net in ((last_n, "d2"), (last_p, "d2"), (delay_n, "d1"), (delay_p, "d1")):
        dv.gate_tap(cell, stage, net, delay_n.xs(net)[0])
    lines.append(("clk", CLOCK, dv.gate_tap(cell, delay_n, "clk", CLOCK), dv.gate_tap(cell, delay_p, "clk", CLOCK)))
    for net, x, low, high in lines:
        dv.join(cell, x, low, high)
        if net in ("clkn", "d1", "d2"):
            channel.block(net, x)
        else:
            channel.line(net, x)
    vss_left, vss_right = nand_n.xs("vss")
    channel.gate(nand_n, "lateb", vss_left)
    channel.gate(nand_n, "lateb", vss_right)
    channel.gate(nand_n, "clk", dv.snap(mids[0] + 0.1))
    left_vdd, right_vdd = nand_p.xs("vdd")
    channel.gate(nand_p, "lateb", left_vdd)
    channel.gate(nand_p, "clk", right_vdd)
    channel.reach("clk", WIDTH - 0.19)
    channel.route()

    # clkn leaves on the sampler's clock track
    clkn = nand_n.xs("clkn")[0]
    dv.via1(cell, clkn, sampler.CLKN)
    dv.hline(cell, "met2", sampler.CLKN, 0, clkn + 0.16, dv.TRACK)

    # RAILS, TAPS AND WELL
    for group in (nand_p, last_p, delay_p):
        dv.exit_net(cell, group, "vdd", NTAP, via=False)
    dv.tap_strip(cell, WELL[0] + 0.18, WELL[1] - 0.18, NTAP, "n")
    for x in (WELL[0] + 0.4, WELL[1] - 0.4):
        dv.vline(cell, "met1", x, NTAP, sampler.VDD_BOTTOM + 0.1, 0.3)
    dv.tap_strip(cell, 0.505, WIDTH - 0.505, sampler.VSS_TAP, "p")
    dv.rect(cell, "met1", 0, 0, WIDTH, sampler.VSS_TOP)
    dv.rect(cell, "met1", 0, sampler.VDD_BOTTOM, WIDTH, sampler.TOP)
    dv.rect(cell, "nwell", WELL[0], P_BOTTOM - dv.WELL, WELL[1], NTAP + dv.TAP_HEIGHT / 2 + dv.WELL)
    dv.rect(cell, "nwell", last_p.box.left - dv.WELL, CHAIN - dv.WELL, delay_p.box.right + dv.WELL, P_BOTTOM)

    # PORTS
    dv.label(cell, "met2", "clk", WIDTH - 0.1, channel.y["clk"])
    dv.label(cell, "met2", "clkn", 0.1, sampler.CLKN)
    dv.label(cell, "met1", "vdd", 0.2, (sampler.VDD_BOTTOM + sampler.TOP) / 2)
    dv.label(cell, "met1", "vss", 0.2, sampler.VSS_TOP / 2)

    dv.merge_layers(cell)
    return cell
