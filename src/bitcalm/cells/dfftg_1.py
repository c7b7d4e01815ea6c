from bitcalm.draw import CellLayout

NAME = "bcr_dfftg_1"
PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
SITES = 16


def draw(edges=None, rules=None):
    cell = CellLayout(NAME, SITES, PORTS, edges, rules)
    r = cell.rules
    h = cell.height
    gate_l = r.poly.width
    cut = r.licon.size
    enc = r.licon.diff_enclosure
    to_gate = r.licon.gate_spacing
    li_gap = r.li1.spacing
    li_end = r.li1.licon_enclosure_one_direction
    poly_gap = r.poly.spacing
    pad_side = r.licon.poly_enclosure
    gap = r.diff.spacing
    m1_end = r.met1.mcon_enclosure

    # rows: inverters at 0.42 um, clocked n devices at 0.36 um, the output inverter at
    # 0.65 um (n) and 1.0 um (p)
    n_bottom = r.poly.endcap + poly_gap // 2
    n_small, n_clocked, n_tall = n_bottom + 420, n_bottom + 360, n_bottom + 650
    p_top = h - n_bottom
    p_small, p_tall = p_top - 420, p_top - 1000
    low, high = n_bottom - r.poly.endcap, p_top + r.poly.endcap
    n_cut = cell.edges.li1_rail_half + li_gap + li_end
    p_cut = h - n_cut - cut

    # A clocked gate takes the pads of both its halves in its own column, so the contacts
    # beside it stand back far enough for li1 to pass. A pad flush with the gate's right edge
    # keeps poly clear of a data gate 0.21 um to the right.
    centred = li_gap + (cut - gate_l) // 2
    flush = li_gap + cut + pad_side - gate_l
    rail_column = cut + pad_side + poly_gap

    # columns, left to right:
    #   vgnd D d1 TGm m1 FBm(clk, m2) vgnd INVm m2 TGs s1 FBs(clk, s2) vgnd INVs s2 |
    #   vgnd Q-gate Q | vgnd CLK clkb
    left = gap // 2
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
    vgnd4 = chain_end + gap + enc
    q_gate = vgnd4 + cut + to_gate
    q = q_gate + gate_l + to_gate
    q_end = q + cut + r.licon.diff_enclosure_one_direction
    vgnd5 = q_end + gap + enc
    clk_gate = vgnd5 + cut + to_gate
    clkb = clk_gate + gate_l + to_gate
    right = clkb + cut + enc
    assert q_gate - r.poly.diff_extension >= vgnd4 - enc
    assert right + left <= cell.width

    # Steps of the n diffusion between 0.42 um inverters and 0.36 um clocked devices lie a
    # poly.7 extension past the inverter gate, and far enough from the clocked pad.
    steps = [(left, d_gate + gate_l + r.poly.diff_extension),
             (invm - r.poly.diff_extension, tgs - 150),
             (invs - r.poly.diff_extension, chain_end)]
    assert steps[0][1] <= tgm - 145 and steps[1][1] >= invm + gate_l + r.poly.diff_extension

    # diffusion
    cell.diff("n", left, n_bottom, chain_end, n_clocked)
    for x1, x2 in steps:
        cell.diff("n", x1, n_bottom, x2, n_small)
    cell.diff("p", left, p_small, chain_end, p_top)
    cell.diff("n", vgnd4 - enc, n_bottom, q_end, n_tall)
    cell.diff("p", vgnd4 - enc, p_tall, q_end, p_top)
    cell.diff("n", vgnd5 - enc, n_bottom, right, n_small)
    cell.diff("p", vgnd5 - enc, p_small, right, p_top)

    # gates
    for x, top in ((d_gate, n_small), (tgm, n_clocked), (fbmc, n_clocked), (fbmd, n_clocked),
                   (invm, n_small), (tgs, n_clocked), (fbsc, n_clocked), (fbsd, n_clocked),
                   (invs, n_small), (q_gate, n_tall), (clk_gate, n_small)):
        cell.gate("n", x, n_bottom, top)
        cell.poly(x, low, x + gate_l, n_bottom)
    for x in (d_gate, tgm, fbmc, fbmd, invm, tgs, fbsc, fbsd, invs, clk_gate):
        cell.gate("p", x, p_small, p_top)
        cell.poly(x, p_top, x + gate_l, high)
    cell.gate("p", q_gate, p_tall, p_top)
    cell.poly(q_gate, p_top, q_gate + gate_l, high)
    for x, top in ((d_gate, n_small), (fbmd, n_clocked), (invm, n_small), (fbsd, n_clocked),
                   (invs, n_small), (clk_gate, n_small)):
        cell.poly(x, top, x + gate_l, p_small)
    cell.poly(q_gate, n_tall, q_gate + gate_l, p_tall)

    # contacts: straps joining n and p, and the rails
    for x in (d1, m1, m2, s1, s2, clkb):
        cell.diff_contacts("n", x, [n_cut])
        cell.diff_contacts("p", x, [p_cut])
        cell.li(x, n_cut - li_end, x + cut, p_cut + cut + li_end)
    for x in (vgnd1, vgnd2, vgnd3, vgnd4, vgnd5):
        cell.contact_column("n", x, [n_cut])
        cell.li(x, 0, x + cut, n_cut)
        cell.contact_column("p", x, [p_cut])
        cell.li(x, p_cut + cut, x + cut, h)
    pitch = cut + r.licon.spacing
    q_n_cuts = [n_cut, n_cut + pitch]
    q_p_cuts = [p_tall + r.licon.diff_enclosure_one_direction + k * pitch for k in range(2)]
    cell.diff_contacts("n", q, q_n_cuts)
    cell.diff_contacts("p", q, q_p_cuts)
    q_strap = cell.li(q, n_cut - li_end, q + cut, q_p_cuts[-1] + cut + li_end)
    for name, x in (("d1", d1), ("m1", m1), ("m2", m2), ("s1", s1), ("s2", s2), ("clkb", clkb)):
        cell.tag(name, (x, 1000, x + cut, 1100))

    # met1 tracks inside the cell. clkb runs below and above CLK, so that each clocked gate
    # reaches both phases without its two risers meeting, and a fourth track carries m1 and s1
    # to the inverters they drive. The lowest track leaves the 0.51 um router track free.
    n_pad = n_clocked + r.licon.poly_diff_spacing
    p_pad = p_small - r.licon.poly_pdiff_spacing - cut
    met1_pitch = 2 * m1_end + r.met1.spacing
    clkb_low = n_pad + 10
    clk_mid = n_pad + cut + li_end + li_gap
    data = clk_mid + cut + met1_pitch
    clkb_high = data + cut + met1_pitch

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
    clocked(tgm, tgm - offset, clkb_low, clk_mid)
    clocked(fbmc, fbmc + gate_l - pad_side - cut, clk_mid, clkb_high)
    clocked(tgs, tgs - offset, clk_mid, clkb_high)
    clocked(fbsc, fbsc + gate_l - pad_side - cut, clkb_low, clk_mid)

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

    # output inverter: s2 arrives over the break
    q_pad = p_tall - r.licon.poly_pdiff_spacing - cut
    cell.pad(q_gate - cut, q_pad)
    cell.li(s2, q_pad, q_gate - cut, q_pad + cut)
    half = r.mcon.size // 2
    landing = min(x for x in cell.li1_tracks() if x + half >= q + cut)
    q_pin = cell.li(q, q_strap.y1, landing + half, 595)
    cell.pin("Q", q_pin, "output")

    # D: pad over the left rail contacts
    d_y = 1105
    poly, _ = cell.pad(vgnd1, d_y)
    cell.poly(poly.x1, poly.y1, d_gate + gate_l, poly.y2)
    d_pin = cell.li(cell.li1_tracks()[0] - half, d_y, vgnd1 + cut, d_y + cut)
    cell.pin("D", d_pin, "input")

    # CLK: pad over the rail contacts left of the clock inverter, on the CLK track
    clk_x = clk_gate - cut
    cell.pad(clk_x, clk_mid)
    landing = max(x for x in cell.li1_tracks() if x + half <= clk_x + cut)
    clk_pin = cell.li(landing - half, clk_mid - 100, clk_x + cut, clk_mid + cut)
    cell.pin("CLK", clk_pin, "input")

    # clkb leaves its inverter on both clkb tracks; the three clock tracks span the clocked gates
    first = tgm - offset
    for y, x2 in ((clkb_low, clkb), (clk_mid, clk_x), (clkb_high, clkb)):
        end = cell.mcon(x2, y)
        start = fbmc + gate_l - pad_side - cut if y == clkb_high else first
        cell.met1(start - r.met1.mcon_enclosure_one_direction, y - m1_end, end.x2, y + cut + m1_end)

    # nitride poly cut across the chain, as the kit draws it, clear of the Q contacts
    cell.hint("NPC", [(0, n_pad - 100, vgnd4 - enc - 55, p_pad + cut + 100),
                      (vgnd4 - enc - 55, q_pad - 100, q_gate + gate_l + 20, q_pad + cut + 100)])
    return cell
