import klayout.db as db

import devices as dv
import rx_clkbuf
import rx_preamp
import rx_sampler
import rx_term
import rx_trim_dac

# FLOORPLAN
# The termination sits at the far left with the preamp to its right, their
# centre taps on one line. The trim DAC hangs under the preamp with the right
# edges aligned, so the two pbias lines meet at the shared vss rail. The DAC is
# wider than the preamp, and the pocket left of the preamp and above the DAC
# holds the bias mirror and the cal_short inverter. Right of the preamp a
# channel takes the DAC outputs up to the preamp outputs and a vss strap down
# to the lower sampler. The two sampler and clock buffer pairs face each other
# across a gap on the preamp's axis, the upper pair mirrored, so outp and outn
# reach both samplers through one short met2 line each.
POCKET = 15.0               # termination to preamp
CHANNEL = 3.4               # preamp to samplers
SPLIT = 3.4                 # between the samplers' input edges
RISERS = (1.1, 2.6)         # outp and outn risers from the preamp's right edge
BALANCE = 3.5               # outp riser below the DAC line, matching outn's longer riser and hop
SPINE = 2.0                 # vdd strap right of the clock buffers
PORTS = 1.5                 # right ports beyond the vdd strap

METALS = {number: name for name, (number, _) in dv.LABELS.items()}


# LEAF CELLS

def leaf(layout, module, name):
    """The leaf cell of that name, drawn in a layout of its own and copied in unless it is there already."""
    found = layout.cell(name)
    if found:
        return found
    own = dv.new_layout()
    drawn = module.draw(own)
    cell = layout.create_cell(name)
    cell.copy_tree(drawn)
    return cell


def pins(cell):
    found = {}
    layout = cell.layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 5 or info.layer not in METALS:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (METALS[info.layer], db.DPoint(shape.text_dpos.x, shape.text_dpos.y))
    return found


def metal(cell, name):
    return db.Region(cell.begin_shapes_rec(dv.layer(cell, name))).merged()


class Placed:
    """A leaf instance with its pins and rails in the top cell's coordinates."""

    def __init__(self, top, cell, trans):
        self.cell, self.trans = cell, trans
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.pins = {name: (layer, trans * point) for name, (layer, point) in pins(cell).items()}
        self.box = cell.dbbox().transformed(trans)
        self.local = cell.dbbox()

    def at(self, name):
        return self.pins[name][1]

    def rail(self, name):
        """The met1 rail under a supply label: its full length and its height at the label."""
        layer, point = pins(self.cell)[name]
        region = metal(self.cell, layer)
        box = self.local
        across = region & db.Region(dbu(db.DBox(box.left, point.y - 0.001, box.right, point.y + 0.001)))
        along = region & db.Region(dbu(db.DBox(point.x - 0.001, box.bottom, point.x + 0.001, box.top)))
        hit = db.Region(dbu(db.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001)))
        width = across.interacting(hit).bbox().to_dtype(0.001)
        height = along.interacting(hit).bbox().to_dtype(0.001)
        return db.DBox(width.left, height.bottom, width.right, height.top).transformed(self.trans)


def dbu(box):
    return db.Box(*(int(round(value * 1000)) for value in (box.left, box.bottom, box.right, box.top)))


def box(cell, name, found):
    dv.rect(cell, name, found.left, found.bottom, found.right, found.top)


# UPPER VIAS

def cuts(cell, name, area, size, space):
    for y in dv.positions(area.bottom, area.top, size, space):
        for x in dv.positions(area.left, area.right, size, space):
            dv.centred(cell, name, x, y, size)


def up_to_met5(cell, area):
    """met3 to met5 over area, with via3 and via4 arrays inside their enclosures."""
    for name in ("met3", "met4"):
        box(cell, name, area)
    cuts(cell, "via3", area.enlarged(-0.1, -0.1), 0.2, 0.2)
    cuts(cell, "via4", area.enlarged(-0.31, -0.31), 0.8, 0.8)


# BIAS MIRROR AND CAL_SHORT INVERTER

def pocket(cell, left, bottom, preamp, cal_short, cal_shortb, pbias, vdd_rail):
    """Devices in a row above the vss band at bottom, their nets on a channel above them.

    Returns the channel's track heights; ibias and cal_short run to the left end as ports.
    """
    row = dv.snap(bottom + 1.3)
    mirror_n = dv.mos(cell, left + 0.4, row, "n", 2, 1.0, ["ibias"] * 4, ["vss", "ibias", "vss", "pbias", "vss"],
                      dummies=False)
    x = dv.snap(mirror_n.box.right + 0.5)
    invert_n = dv.mos(cell, x, row, "n", 0.42, 0.15, ["cal_short"], ["vss", "cal_shortb"], dummies=False)
    well_left = dv.snap(invert_n.box.right + 0.4)
    x = dv.snap(well_left + dv.WELL + 0.3)
    invert_p = dv.mos(cell, x, row, "p", 0.84, 0.15, ["cal_short"], ["cal_shortb", "vdd"], dummies=False)
    x = dv.snap(invert_p.box.right + 0.5)
    mirror_p = dv.mos(cell, x, row, "p", 2, 1.0, ["pbias"] * 2, ["vdd", "pbias", "vdd"], dummies=False)
    strap = dv.snap(preamp - 1.0)
    assert mirror_p.box.right + 0.6 < strap - 0.25, "pocket too narrow"

    # vss to the band, vdd to a bar over an n-tap
    for group in (mirror_n, invert_n):
        dv.exit_net(cell, group, "vss", bottom - 0.3, via=False)
    dv.tap_strip(cell, left + 0.2, invert_n.box.right, dv.snap(bottom - 0.45), "p", met1_width=0.3)
    bar = dv.snap(bottom + 0.45)
    for group in (invert_p, mirror_p):
        dv.exit_net(cell, group, "vdd", bar, via=False)
    dv.tap_strip(cell, dv.snap(well_left + dv.WELL + 0.1), strap + 0.25, bar, "n", met1_width=0.48)
    top_of_row = dv.snap(row + 2 + 0.6)
    dv.rect(cell, "nwell", well_left, dv.snap(bar - 0.205 - dv.WELL), strap + 0.25 + dv.WELL,
            dv.snap(row + 2 + dv.WELL))

    # CHANNEL
    channel = dv.Channel(cell, dv.snap(top_of_row + 0.4), 4)
    channel.columns(mirror_n, "ibias")
    channel.gate(mirror_n, "ibias", mirror_n.xs("vss")[0])
    channel.columns(mirror_n, "pbias")
    channel.columns(mirror_p, "pbias")
    channel.gate(mirror_p, "pbias", mirror_p.xs("vdd")[0])
    channel.gate(invert_n, "cal_short", invert_n.xs("vss")[0])
    channel.gate(invert_p, "cal_short", invert_p.xs("vdd")[0])
    channel.columns(invert_n, "cal_shortb")
    channel.columns(invert_p, "cal_shortb")
    channel.block("vdd", strap)
    hop = dv.snap(preamp - 0.3)
    channel.reach("ibias", left + 0.2)
    channel.reach("cal_short", left + 0.2)
    channel.reach("cal_short", cal_short)
    channel.reach("cal_shortb", hop)
    channel.up("pbias", hop)
    channel.route()

    # cal_shortb hops under the preamp's cal_short line in met1
    y = channel.y["cal_shortb"]
    dv.via1(cell, hop, y)
    dv.hline(cell, "met1", y, hop - 0.13, cal_shortb + 0.13, 0.26)
    dv.via1(cell, cal_shortb, y)

    # pbias joins the preamp's pbias line in met3
    dv.hline(cell, "met3", channel.y["pbias"], hop - 0.17, pbias + 0.17, dv.M3_WIDTH)

    # vdd strap from the preamp's rail
    dv.rect(cell, "met1", strap - 0.25, bar - 0.24, strap + 0.25, vdd_rail.top)
    dv.rect(cell, "met1", strap - 0.25, vdd_rail.bottom, vdd_rail.left, vdd_rail.top)
    return channel.y


# TOP CELL

def draw(layout):
    term = leaf(layout, rx_term, "rx_term")
    preamp = leaf(layout, rx_preamp, "rx_preamp")
    dac = leaf(layout, rx_trim_dac, "rx_trim_dac")
    sampler = leaf(layout, rx_sampler, "rx_sampler")
    clkbuf = leaf(layout, rx_clkbuf, "rx_clkbuf")
    cell = layout.create_cell("rx_top")

    # PLACEMENT
    term_at = Placed(cell, term, db.DTrans())
    axis = term_at.at("ctap").y
    pre_local = pins(preamp)
    pre_x = dv.snap(term_at.box.right + POCKET)
    pre_y = dv.snap(axis - pre_local["ctap"][1].y)
    pre = Placed(cell, preamp, db.DTrans(db.DVector(pre_x, pre_y)))
    dac_box = dac.dbbox()
    dac_at = Placed(cell, dac, db.DTrans(db.DVector(pre.box.right - dac_box.right, pre.box.bottom - dac_box.top)))
    assert abs(dac_at.at("pbias").x - pre.at("pbias").x) < 1e-6, "pbias lines do not meet"
    right = pre.box.right

    sam_box, buf_box = sampler.dbbox(), clkbuf.dbbox()
    sam_pins, buf_pins = pins(sampler), pins(clkbuf)
    assert abs(sam_pins["inp"][1].y - sam_box.top) < 0.2, "sampler inputs are not on its top edge"
    assert abs(sam_pins["clkn"][1].y - buf_pins["clkn"][1].y) < 1e-6, "clkn tracks do not meet"
    centre = dv.snap(right + CHANNEL - sam_box.left)
    buf_x = dv.snap(centre + sam_box.right - buf_box.left)
    low = dv.snap(axis - SPLIT / 2 - sam_box.top)
    high = dv.snap(axis + SPLIT / 2 + sam_box.top)
    lower = Placed(cell, sampler, db.DTrans(db.DVector(centre, low)))
    upper = Placed(cell, sampler, db.DTrans(db.DVector(centre, high)) * db.DTrans.M0)
    lower_buf = Placed(cell, clkbuf, db.DTrans(db.DVector(buf_x, low)))
    upper_buf = Placed(cell, clkbuf, db.DTrans(db.DVector(buf_x, high)) * db.DTrans.M0)

    # TERMINATION TO PREAMP
    # rxn and ctap run straight into the termination's met3 at its edge. That
    # edge is rxn's met3 around the ctap pin, so rxp climbs to met5 in the gap
    # and lands on the termination's rxp plate.
    edge = term_at.box.right
    for net, start, below, above, pin in (("rxn", edge, 1.1, 0.4, 0.4), ("ctap", edge, 0.25, 0.25, 0.25),
                                          ("rxp", edge + 0.5, 0.4, 1.2, 0.4)):
        y = pre.at(net).y
        dv.rect(cell, "met3", start, y - below, pre_x, y + above)
        dv.rect(cell, "met3", pre_x - 0.5, y - pin, pre_x + 0.2, y + pin)
    rxp = pre.at("rxp").y
    stack = db.DBox(edge + 0.5, rxp - 0.4, edge + 3.7, rxp + 1.2)
    up_to_met5(cell, stack)
    dv.rect(cell, "met5", edge - 1.5, rxp - 1.2, stack.right, rxp + 2.0)

    # BIAS MIRROR AND CAL_SHORT INVERTER
    vss_band = db.DBox(edge - 0.6, dac_at.rail("vss").bottom, pre_x, pre.rail("vss").top)
    box(cell, "met1", vss_band)
    tracks = pocket(cell, dv.snap(edge + 0.8), pre.rail("vss").top, pre_x, pre.at("cal_short").x,
                    pre.at("cal_shortb").x, pre.at("pbias").x, pre.rail("vdd"))

    # OUTPUTS
    # Both risers are met2, as far from the samplers' clock risers as the
    # channel allows, because met3 there picks up clkn0. DAC outn hops over
    # the outp riser in met3, and the feeds to the samplers are met3 over the
    # outn riser and the inn line.
    outp_x, outn_x = dv.snap(right + RISERS[0]), dv.snap(right + RISERS[1])
    inp_x, inn_x = lower.at("inp").x, lower.at("inn").x
    assert inn_x < inp_x
    dac_p, dac_n = dac_at.at("outp").y, dac_at.at("outn").y
    pre_p, pre_n = pre.at("outp").y, pre.at("outn").y
    dv.hline(cell, "met2", dac_p, right - 0.1, outp_x + 0.15, dv.TRACK)
    dv.hline(cell, "met2", pre_p, right - 0.1, outp_x + 0.185, dv.TRACK)
    dv.vline(cell, "met2", outp_x, dac_p - BALANCE, pre_p + 0.15, dv.TRACK)
    dv.via2(cell, outp_x, pre_p)
    dv.hline(cell, "met3", pre_p, outp_x - 0.17, inp_x + 0.17, dv.M3_WIDTH)
    dv.via2(cell, inp_x, pre_p)

    hop = dv.snap(right + 0.35)
    dv.hline(cell, "met2", dac_n, right - 0.1, hop + 0.185, dv.TRACK)
    dv.via2(cell, hop, dac_n)
    dv.hline(cell, "met3", dac_n, hop - 0.17, outn_x + 0.17, dv.M3_WIDTH)
    dv.via2(cell, outn_x, dac_n)
    dv.hline(cell, "met2", pre_n, right - 0.1, outn_x + 0.15, dv.TRACK)
    dv.vline(cell, "met2", outn_x, dac_n - 0.185, pre_n + 0.15, dv.TRACK)
    dv.via2(cell, outn_x, pre_n)
    dv.hline(cell, "met3", pre_n, outn_x - 0.17, inn_x + 0.17, dv.M3_WIDTH)
    dv.via2(cell, inn_x, pre_n)

    # one met2 line joins each input of the two samplers
    for x in (inp_x, inn_x):
        dv.vline(cell, "met2", x, lower.at("inp").y - 0.1, upper.at("inp").y + 0.1, dv.TRACK)

    # CLOCKS AND DATA
    ports = {}
    spine = dv.snap(upper_buf.box.right + 0.5 + SPINE / 2)
    end = dv.snap(spine + SPINE / 2 + PORTS)
    assert sam_pins["q"][0] == "met3", "q must cross the clock buffer above its met2"
    for buf, sam, clock, data in ((lower_buf, lower, "clk", "d0"), (upper_buf, upper, "clkb", "d1")):
        layer, point = buf.pins["clk"]
        dv.hline(cell, layer, point.y, point.x - 0.1, end, dv.TRACK)
        ports[clock] = (layer, end - 0.2, point.y)
        point = sam.at("q")
        dv.hline(cell, "met3", point.y, point.x - 0.1, end, 0.5)
        ports[data] = ("met3", end - 0.2, point.y)

    # VDD
    # The samplers' vdd rails face each other across the gap, which is filled
    # right of the inputs. The fill, the DAC's bottom rail and a strap beyond
    # the clock buffers form one net, and a strap in the channel joins the
    # upper sampler's rail to the preamp's.
    lower_vdd, upper_vdd = lower.rail("vdd"), upper.rail("vdd")
    fill = db.DBox(inp_x + 1.0, lower_vdd.bottom, spine + SPINE / 2, upper_vdd.top)
    box(cell, "met1", fill)
    dac_vdd = dac_at.rail("vdd")
    dv.rect(cell, "met1", dac_vdd.right - 0.1, dac_vdd.bottom, spine + SPINE / 2, dac_vdd.top)
    lower_vss, upper_vss = lower.rail("vss"), upper.rail("vss")
    # The strap runs past the upper pair as far as past the lower one, so clk and clkb, d0 and d1 cross it alike.
    dv.rect(cell, "met1", spine - SPINE / 2, dac_vdd.bottom, spine + SPINE / 2, upper_vss.top + 1.0)
    pre_vdd = pre.rail("vdd")
    dv.rect(cell, "met1", right, upper_vdd.bottom, right + 1.0, pre_vdd.top)
    dv.rect(cell, "met1", right, upper_vdd.bottom, upper.box.left + 0.3, upper_vdd.top)

    # VSS
    # The lower pair's rail reaches the preamp's through a strap along the
    # preamp's edge, the upper pair's runs over the preamp to the termination's ring.
    pre_vss = pre.rail("vss")
    dv.rect(cell, "met1", right, lower_vss.bottom, right + 0.5, pre_vss.top)
    dv.rect(cell, "met1", right, lower_vss.bottom, lower.box.left + 0.1, lower_vss.top)
    dv.rect(cell, "met1", edge - 0.6, upper_vss.bottom, upper.box.left + 0.1, upper_vss.top + 1.0)

    # PORTS
    tab(cell, term_at, "rxp", "rxp", 2.0)
    tab(cell, term_at, "rxn", "rxn", 2.0)
    for bit in range(5):
        tab(cell, term_at, f"term{bit}", f"term{bit}", 0.4)
        tab(cell, dac_at, f"trim{bit}", f"trim{bit}", 0.3)
        tab(cell, lower, f"strim{bit}", f"strim0_{bit}", 0.3)
        tab(cell, upper, f"strim{bit}", f"strim1_{bit}", 0.3)
    for name, (layer, x, y) in ports.items():
        dv.label(cell, layer, name, x, y)
    pocket_left = dv.snap(edge + 1.0)
    dv.label(cell, "met2", "ibias", pocket_left, tracks["ibias"])
    dv.label(cell, "met2", "cal_short", pocket_left, tracks["cal_short"])
    dv.label(cell, "met1", "vdd", spine, axis)
    dv.label(cell, "met1", "vss", (vss_band.left + vss_band.right) / 2, (vss_band.bottom + vss_band.top) / 2)

    implants(cell)
    return cell


def tab(cell, placed, pin, name, size):
    """A piece of a leaf's pin metal copied into the top cell, labelled as a port there."""
    layer, point = placed.pins[pin]
    region = metal(placed.cell, layer).transformed(placed.trans.to_itype(0.001))
    hit = region & db.Region(dbu(db.DBox(point.x - size / 2, point.y - size / 2, point.x + size / 2, point.y + size / 2)))
    cell.shapes(dv.layer(cell, layer)).insert(hit)
    dv.label(cell, layer, name, point.x, point.y)


def implants(cell):
    """Merge the top cell's own implant and well shapes, leaving the leaves alone."""
    layout = cell.layout()
    for name, gap in {"nsdm": 0.38, "psdm": 0.38, "npc": 0.27, "nwell": 1.27}.items():
        index = dv.layer(cell, name)
        region = db.Region(cell.shapes(index))
        if region.is_empty():
            continue
        half = int(round(gap / 2 / layout.dbu)) - 1
        cell.shapes(index).clear()
        cell.shapes(index).insert(region.sized(half).sized(-half).merged())
