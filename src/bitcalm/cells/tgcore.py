"""The transmission-gate master-slave core that both flip-flops share."""

from dataclasses import dataclass


@dataclass
class Rows:
    """Device, contact and pad rows and the inner met1 tracks (bottoms of their mcons), in nm
    from the cell's bottom edge."""
    n_bottom: int
    n_small: int
    n_clocked: int
    n_tall: int
    p_top: int
    p_small: int
    p_tall: int
    low: int
    high: int
    n_cut: int
    p_cut: int
    n_pad: int
    p_pad: int
    phase_low: int
    phase_mid: int
    data: int
    phase_high: int


@dataclass
class Core(Rows):
    """Positions of the drawn core, in nm, with its rows and tracks."""
    left: int
    vgnd1: int
    s2: int
    chain_end: int
    first_pad: int
    fbmc_pad: int
    tgs_pad: int
    fbsc_pad: int


# Tracks of the clocked gates' n and p halves, for the master TG, master feedback, slave TG and
# slave feedback in that order. Each n pad's li1 runs to a lower track than the p pad's in the
# same column, so one phase reaches every gate on the middle track and the other takes the
# tracks below and above it. bcr_dfftg_1 gives the outer tracks to the phase on the n half of
# the master TG (CLKB), joined at the clock inverter's output; bcr_dffcg_1 gives the middle
# track to that phase (ckg), so that ckg needs a single track from the clock gate and ckgb's two
# tracks meet at the ckgb inverter's output strap.
OUTER_N_MASTER = (("low", "mid"), ("mid", "high"), ("mid", "high"), ("low", "mid"))
MIDDLE_N_MASTER = (("mid", "high"), ("low", "mid"), ("low", "mid"), ("mid", "high"))


def rows(cell):
    """Rows shared by the core and the devices drawn beside it: inverters at 0.42 um, clocked n
    devices at 0.36 um, the output inverter at 0.65 um (n) and 1.0 um (p)."""
    r = cell.rules
    h = cell.height
    cut = r.licon.size
    li_gap, li_end = r.li1.spacing, r.li1.licon_enclosure_one_direction
    n_bottom = r.poly.endcap + r.poly.spacing // 2
    n_clocked = n_bottom + 360
    p_top = h - n_bottom
    p_small = p_top - 420
    n_cut = cell.edges.li1_rail_half + li_gap + li_end
    n_pad = n_clocked + r.licon.poly_diff_spacing
    met1_pitch = 2 * r.met1.mcon_enclosure + r.met1.spacing
    phase_mid = n_pad + cut + li_end + li_gap
    data = phase_mid + cut + met1_pitch
    return Rows(n_bottom=n_bottom, n_small=n_bottom + 420, n_clocked=n_clocked,
                n_tall=n_bottom + 650, p_top=p_top, p_small=p_small, p_tall=p_top - 1000,
                low=n_bottom - r.poly.endcap, high=p_top + r.poly.endcap, n_cut=n_cut,
                p_cut=h - n_cut - cut, n_pad=n_pad,
                p_pad=p_small - r.licon.poly_pdiff_spacing - cut, phase_low=n_pad + 10,
                phase_mid=phase_mid, data=data, phase_high=data + cut + met1_pitch)


def draw(cell, x0=0, tracks=OUTER_N_MASTER):
    """Draws input inverter, master, slave and their inverters, from the left edge to s2.

    The core starts x0 from the cell's left edge. The clocked gates reach the three phase tracks
    as tracks gives; the caller draws the tracks and their sources."""
    r = cell.rules
    gate_l = r.poly.width
    cut = r.licon.size
    enc = r.licon.diff_enclosure
    to_gate = r.licon.gate_spacing
    li_gap = r.li1.spacing
    poly_gap = r.poly.spacing
    pad_side = r.licon.poly_enclosure
    gap = r.diff.spacing
    rw = rows(cell)
    n_bottom, n_small, n_clocked = rw.n_bottom, rw.n_small, rw.n_clocked
    p_top, p_small, low, high = rw.p_top, rw.p_small, rw.low, rw.high
    n_cut, p_cut, n_pad, p_pad, data = rw.n_cut, rw.p_cut, rw.n_pad, rw.p_pad, rw.data
    track = {"low": rw.phase_low, "mid": rw.phase_mid, "high": rw.phase_high}

    # A clocked gate takes the pads of both its halves in its own column, so the contacts
    # beside it stand back far enough for li1 to pass. A pad flush with the gate's right edge
    # keeps poly clear of a data gate 0.21 um to the right.
    centred = li_gap + (cut - gate_l) // 2
    flush = li_gap + cut + pad_side - gate_l
    rail_column = cut + pad_side + poly_gap

    # columns, left to right:
    #   vgnd D d1 TGm m1 FBm(clk, m2) vgnd INVm m2 TGs s1 FBs(clk, s2) vgnd INVs s2
    left = x0 + gap // 2
    vgnd1 = left + enc
    d_gate = vgnd1 + cut + to_gate
    d1 = d_gate + gate_l + to_gate
    tgm = d1 + cut + centred
    m1 = tgm + gate_l + centred
    fbmc = m1 + cut + flush
    fbmd = fbmc + gate_l + poly_gap
    vgnd2 = fbmd + gate_l + to_gate
    invm = fbmd + gate_l + rail_column
    m2 = invm + gate_l + to_gate
    tgs = m2 + cut + centred
    s1 = tgs + gate_l + centred
    fbsc = s1 + cut + flush
    fbsd = fbsc + gate_l + poly_gap
    vgnd3 = fbsd + gate_l + to_gate
    invs = fbsd + gate_l + rail_column
    s2 = invs + gate_l + to_gate
    chain_end = s2 + cut + enc

    # Steps of the n diffusion between 0.42 um inverters and 0.36 um clocked devices lie a
    # poly.7 extension past the inverter gate, and far enough from the clocked pad.
    steps = [(left, d_gate + gate_l + r.poly.diff_extension),
             (invm - r.poly.diff_extension, tgs - 150),
             (invs - r.poly.diff_extension, chain_end)]
    assert steps[0][1] <= tgm - 145 and steps[1][1] >= invm + gate_l + r.poly.diff_extension

    cell.diff("n", left, n_bottom, chain_end, n_clocked)
    for x1, x2 in steps:
        cell.diff("n", x1, n_bottom, x2, n_small)
    cell.diff("p", left, p_small, chain_end, p_top)

    for x, top in ((d_gate, n_small), (tgm, n_clocked), (fbmc, n_clocked), (fbmd, n_clocked),
                   (invm, n_small), (tgs, n_clocked), (fbsc, n_clocked), (fbsd, n_clocked),
                   (invs, n_small)):
        cell.gate("n", x, n_bottom, top)
        cell.poly(x, low, x + gate_l, n_bottom)
        cell.gate("p", x, p_small, p_top)
        cell.poly(x, p_top, x + gate_l, high)
    for x, top in ((d_gate, n_small), (fbmd, n_clocked), (invm, n_small), (fbsd, n_clocked),
                   (invs, n_small)):
        cell.poly(x, top, x + gate_l, p_small)

    for x in (d1, m1, m2, s1, s2):
        strap(cell, x, n_cut, p_cut)
    for x in (vgnd1, vgnd2, vgnd3):
        rails(cell, x, n_cut, p_cut)
    for name, x in (("d1", d1), ("m1", m1), ("m2", m2), ("s1", s1), ("s2", s2)):
        cell.tag(name, (x, 1000, x + cut, 1100))

    # clocked gates: the n half reaches its pad from below, the p half from above, and each
    # pad's li1 runs to the track of its phase
    def clocked(x, pad_x, n_track, p_track):
        cell.poly(x, n_clocked, x + gate_l, n_pad)
        poly, n_li = cell.pad(pad_x, n_pad)
        cell.li(pad_x, n_li.y1, pad_x + cut, max(n_li.y2, n_track + cut))
        cell.mcon(pad_x, n_track)
        poly, p_li = cell.pad(pad_x, p_pad)
        cell.poly(x, poly.y2, x + gate_l, p_small)
        cell.li(pad_x, min(p_li.y1, p_track), pad_x + cut, max(p_li.y2, p_track + cut))
        cell.mcon(pad_x, p_track)

    offset = (cut - gate_l) // 2
    fbmc_pad = fbmc + gate_l - pad_side - cut
    fbsc_pad = fbsc + gate_l - pad_side - cut
    pads = ((tgm, tgm - offset), (fbmc, fbmc_pad), (tgs, tgs - offset), (fbsc, fbsc_pad))
    for (x, pad_x), (n_track, p_track) in zip(pads, tracks):
        clocked(x, pad_x, track[n_track], track[p_track])

    # data gates: m2 and s2 come from the right in li1 under the pads of m1 and s1, which
    # arrive on the data track
    low_pad = n_small + r.licon.poly_diff_spacing
    for gate, pad_x, node in ((fbmd, fbmd + gate_l, m2), (fbsd, fbsd + gate_l, s2)):
        cell.pad(pad_x, low_pad)
        cell.li(pad_x, low_pad, node + cut, low_pad + cut)
    for gate, node in ((invm, m1), (invs, s1)):
        pad_x = gate - cut
        cell.pad(pad_x, data)
        link = [cell.mcon(pad_x, data), cell.mcon(node, data)]
        cell.met1(link[1].x1, link[1].y1, link[0].x2, link[0].y2)

    # D: pad over the left rail contacts
    d_y = 1105
    half = r.mcon.size // 2
    poly, _ = cell.pad(vgnd1, d_y)
    cell.poly(poly.x1, poly.y1, d_gate + gate_l, poly.y2)
    landing = max(x for x in cell.li1_tracks() if x + half <= vgnd1 + cut)
    d_pin = cell.li(landing - half, d_y, vgnd1 + cut, d_y + cut)
    cell.pin("D", d_pin, "input")

    return Core(**vars(rw), left=left, vgnd1=vgnd1, s2=s2, chain_end=chain_end,
                first_pad=tgm - offset, fbmc_pad=fbmc_pad, tgs_pad=tgs - offset, fbsc_pad=fbsc_pad)


def strap(cell, x, n_cut, p_cut):
    """Contacts on the n and p rows at x, joined by one li1 strap."""
    cut, li_end = cell.rules.licon.size, cell.rules.li1.licon_enclosure_one_direction
    cell.diff_contacts("n", x, [n_cut])
    cell.diff_contacts("p", x, [p_cut])
    return cell.li(x, n_cut - li_end, x + cut, p_cut + cut + li_end)


def gate_column(cell, core, x, n_top, p_bottom):
    """A gate at x across the n row (up to n_top) and the p row (from p_bottom), with its poly
    past both rows and joined between them."""
    gate_l = cell.rules.poly.width
    cell.gate("n", x, core.n_bottom, n_top)
    cell.poly(x, core.low, x + gate_l, core.n_bottom)
    cell.gate("p", x, p_bottom, core.p_top)
    cell.poly(x, core.p_top, x + gate_l, core.high)
    cell.poly(x, n_top, x + gate_l, p_bottom)


def rails(cell, x, n_cut, p_cut):
    """Contacts on the n and p rows at x, tied to VGND and VPWR."""
    cut = cell.rules.licon.size
    cell.contact_column("n", x, [n_cut])
    cell.li(x, 0, x + cut, n_cut)
    cell.contact_column("p", x, [p_cut])
    cell.li(x, p_cut + cut, x + cut, cell.height)


def output(cell, core, vgnd):
    """The output inverter from s2 to Q, its rail contacts at vgnd; returns its right end."""
    r = cell.rules
    gate_l, cut, to_gate = r.poly.width, r.licon.size, r.licon.gate_spacing
    enc, li_end = r.licon.diff_enclosure, r.li1.licon_enclosure_one_direction
    q_gate = vgnd + cut + to_gate
    q = q_gate + gate_l + to_gate
    q_end = q + cut + r.licon.diff_enclosure_one_direction
    assert q_gate - r.poly.diff_extension >= vgnd - enc

    cell.diff("n", vgnd - enc, core.n_bottom, q_end, core.n_tall)
    cell.diff("p", vgnd - enc, core.p_tall, q_end, core.p_top)
    gate_column(cell, core, q_gate, core.n_tall, core.p_tall)
    rails(cell, vgnd, core.n_cut, core.p_cut)

    pitch = cut + r.licon.spacing
    q_n_cuts = [core.n_cut, core.n_cut + pitch]
    q_p_cuts = [core.p_tall + r.licon.diff_enclosure_one_direction + k * pitch for k in range(2)]
    cell.diff_contacts("n", q, q_n_cuts)
    cell.diff_contacts("p", q, q_p_cuts)
    q_strap = cell.li(q, core.n_cut - li_end, q + cut, q_p_cuts[-1] + cut + li_end)

    # s2 arrives from the left over the break
    q_pad = core.p_tall - r.licon.poly_pdiff_spacing - cut
    cell.pad(q_gate - cut, q_pad)
    cell.li(core.s2, q_pad, q_gate - cut, q_pad + cut)
    half = r.mcon.size // 2
    landing = min(x for x in cell.li1_tracks() if x + half >= q + cut)
    q_pin = cell.li(q, q_strap.y1, landing + half, 595)
    cell.pin("Q", q_pin, "output")
    return q_end, q_gate, q_pad
